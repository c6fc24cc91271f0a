# ------------------------------------------------------------------------------
# long_record.tcl: every code of a 10-bit SAR ramp on the model
# ------------------------------------------------------------------------------

package require Tcl 8.6

# the model bench's file and number readers
source [file join [file dirname [file dirname [file normalize [info script]]]] benches model.tcl]

namespace eval record {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable iverilog iverilog
    variable vvp      vvp
    variable codes    1024
    variable trials   10

    # figures of the model bench that set the model and the kick
    variable model_names {
        a0_db a2_db gbw_mhz p2_mhz zero_mhz cc_pf cl_pf slew_up_vus slew_down_vus
        i6_ua vq_v vos_mv bias_wake_us
    }
    variable kick_names {kick_cap_pf switch_0v_ohm switch_12v_ohm}
}

# Figures `name = number` of a model bench run and its supply from the run's header
proc record::bench_figures {folder} {
    variable model_names
    variable kick_names
    set figures [dict create]
    foreach line [split [model::read_text [file join $folder command.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name [model::number $value $name]
        }
    }
    set result [dict create]
    foreach name [concat $model_names $kick_names] {
        if {![dict exists $figures $name]} {
            error "the model bench's log in $folder has no $name"
        }
        dict set result $name [dict get $figures $name]
    }
    if {![regexp -line {^\.param vdd=(\S+)$} [model::read_text [file join $folder header.spice]] -> vdd]} {
        error "the header in $folder sets no vdd"
    }
    dict set result vdd_v [model::number $vdd vdd]
    return $result
}

# Runs the ramp in folder; returns its decisions as {code trial decision ideal error settle}
proc record::run {folder figures} {
    variable root
    variable iverilog
    variable vvp
    variable model_names
    variable codes
    set overrides {}
    set settings {}
    if {$figures ne {}} {
        foreach name $model_names {
            lappend overrides ".$name\([format %.10g [dict get $figures $name]]\)"
        }
        lappend settings -Plong_record_tb.vdd_v=[dict get $figures vdd_v] \
            -Plong_record_tb.cap_pf=[dict get $figures kick_cap_pf] \
            -Plong_record_tb.g0_s=[expr {1.0 / [dict get $figures switch_0v_ohm]}] \
            -Plong_record_tb.g12_s=[expr {1.0 / [dict get $figures switch_12v_ohm]}]
    }
    set binary [file join $folder record.vvp]
    exec $iverilog -g2012 -o $binary "-DREFBUF_RNM_PARAMETERS=[join $overrides ,]" \
        {*}$settings -Plong_record_tb.last_code=[expr {$codes - 1}] \
        [file join $root model refbuf_rnm.sv] [file join $root model long_record_tb.sv] 2>@1
    set here [pwd]
    cd $folder
    set failed [catch {exec $vvp -n $binary 2>@1} log]
    cd $here
    if {$failed || ![regexp "long_record: $codes conversions" $log]} {
        error "the ramp did not finish:\n$log"
    }

    set decisions {}
    foreach line [split [model::read_text [file join $folder decisions.txt]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\d+) (\d) ([01]) ([01]) (\S+) (\S+)$} $line -> code trial decision ideal \
                 error settle]} {
            error "decisions.txt: '$line' cannot be read"
        }
        lappend decisions [list $code $trial $decision $ideal [model::number $error error] \
                               [model::number $settle settle]]
    }
    return $decisions
}

# Statistics by trial, codes against the ramp, and the table
proc record::table {decisions source seconds} {
    variable codes
    variable trials
    if {[llength $decisions] != $codes * $trials} {
        error "[llength $decisions] decisions, not [expr {$codes * $trials}]"
    }
    for {set trial 0} {$trial < $trials} {incr trial} {
        set worst($trial) 0.0
        set where($trial) 0
        set square($trial) 0.0
        set flips($trial) 0
        set slowest($trial) 0.0
        set slow_code($trial) 0
        set settled($trial) 0.0
    }
    set wrong 0
    set seen [dict create]
    set index 0
    for {set code 0} {$code < $codes} {incr code} {
        set result 0
        for {set trial 0} {$trial < $trials} {incr trial} {
            lassign [lindex $decisions $index] c t decision ideal error settle
            incr index
            if {$c != $code || $t != $trial} {
                error "decision $index is code $c trial $t, not code $code trial $trial"
            }
            set result [expr {$result | ($decision << (9 - $trial))}]
            if {abs($error) > abs($worst($trial))} {
                set worst($trial) $error
                set where($trial) $code
            }
            set square($trial) [expr {$square($trial) + $error * $error}]
            if {$decision != $ideal} {
                incr flips($trial)
            }
            if {$settle > $slowest($trial)} {
                set slowest($trial) $settle
                set slow_code($trial) $code
            }
            set settled($trial) [expr {$settled($trial) + $settle}]
        }
        if {$result != $code} {
            incr wrong
        }
        dict incr seen $result
    }
    set missing [expr {$codes - [dict size $seen]}]

    set lines [list \
        "10-bit SAR ramp on the real-number model ($source): $codes conversions, one at each" \
        "mid-code input, ten 400 ns trials each with a 1 pF kick (2.4 V or AVSS by the code's bit)." \
        "The reference error is VOUT 1 ns before each decision less VOUT 1 ns before the first trial." \
        "Settling runs from the connecting edge to the last exit from +-0.6 mV of that value." \
        "A flipped decision differs from the one taken against the settled VOUT." \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - Trial (bit)" \
        "     - Decisions" \
        "     - Worst error, V (code)" \
        "     - RMS error, V" \
        "     - Slowest settling, ns (code)" \
        "     - Mean settling, ns" \
        "     - Flipped"]
    for {set trial 0} {$trial < $trials} {incr trial} {
        lappend lines \
            [format "   * - %d (b%d)" $trial [expr {9 - $trial}]] \
            [format "     - %d" $codes] \
            [format "     - %.3g (%d)" $worst($trial) $where($trial)] \
            [format "     - %.3g" [expr {sqrt($square($trial) / $codes)}]] \
            [format "     - %.1f (%d)" $slowest($trial) $slow_code($trial)] \
            [format "     - %.1f" [expr {$settled($trial) / $codes}]] \
            [format "     - %d" $flips($trial)]
    }
    set all 0.0
    for {set trial 0} {$trial < $trials} {incr trial} {
        set all [expr {max($all, abs($worst($trial)))}]
    }
    lappend lines "" \
        [format "Worst reference error at a decision: %.3g V (0.6 mV is half an LSB)." $all] \
        "Codes out of the ramp: $wrong wrong, $missing missing; run time [format %.0f $seconds] s."
    return [join $lines \n]
}

proc record::main {arguments} {
    if {[llength $arguments] == 1} {
        lassign $arguments out
        set figures {}
        set source "model defaults, tt"
    } elseif {[llength $arguments] == 2} {
        lassign $arguments run out
        set figures [bench_figures $run]
        set source "fitted in [file tail [file normalize $run]], $run"
    } else {
        error "usage: tclsh model/long_record.tcl ?MODEL_BENCH_RUN_FOLDER? OUT_FOLDER"
    }
    file mkdir $out
    set start [clock seconds]
    set decisions [run [file normalize $out] $figures]
    set text [table $decisions $source [expr {[clock seconds] - $start}]]
    set channel [open [file join $out results.rst] w]
    puts $channel $text
    close $channel
    puts $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {record::main $::argv} message]} {
        puts stderr "long_record: $message"
        exit 1
    }
}
