# ------------------------------------------------------------------------------
# model.tcl: real-number model fitted and compared on the kick
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval model {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable ngspice  ngspice
    variable iverilog iverilog
    variable vvp      vvp

    # kick, as benches/kick.sp: connecting edges t1 and t2, the capacitor precharged to
    # 2.4 V from recharge on; bands in mV, 0.6 the row's
    variable t1       2e-6
    variable t2       5e-6
    variable window   1.5e-6
    variable recharge 3.6e-6
    variable kick_end 6.6e-6
    variable bands    {0.3 0.6 1.2}

    # VIN step for the slew rate: down at step_down, up at step_up, 2 ns edges
    variable vin_high  1.2
    variable vin_low   0.7
    variable step_down 1e-6
    variable step_up   2e-6
    variable step_end  3e-6
    variable slew_from 0.3
    variable slew_to   0.5

    # first kick's recharge, between these fractions of its droop
    variable recharge_from 0.7
    variable recharge_to   0.3

    # wake, as benches/wake.sp
    variable tpd        2e-6
    variable wake_run   40e-6
    variable wake_final 2e-6
    variable wake_quiet 10e-6

    # per mode (0 normal, 1 LP): IREF window in A, as the benches' irlo and irhi, and M7's
    # units of IREF (twelve, half of them opened in LP)
    variable iref_low  {0 5e-6  1 3e-6}
    variable iref_high {0 20e-6 1 12e-6}
    variable m7_units  {0 12    1 6}

    # The fit places no zero: a zero this far up leaves Rz = 1/gm6 within 1e-9.
    variable no_zero_mhz 1e9

    variable step_ns 0.1
}

# ---- files ----

proc model::read_text {path} {
    if {![file isfile $path]} {
        error "no file at '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A finite decimal number, or an error naming what it was. scan reads it, since expr would
# read 010 as octal.
proc model::number {text what} {
    if {![regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $text]} {
        error "$what: '$text' is no number"
    }
    set value [scan $text %g]
    if {!(abs($value) <= 1.7976931348623157e308)} {
        error "$what: '$text' is out of range"
    }
    return $value
}

# Columns of a table written by wrdata or by the model's testbench: rows of `count` numbers,
# the first column rising. wrdata repeats the abscissa before every vector, so a column of
# `repeats` lists those positions, which must equal the first column.
proc model::read_table {path count {repeats {}}} {
    set text [read_text $path]
    set rows {}
    set previous {}
    set index 0
    foreach line [split $text \n] {
        incr index
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {}} {
            continue
        }
        if {[llength $words] != $count} {
            error "$path line $index has [llength $words] columns, not $count"
        }
        set row {}
        foreach word $words {
            lappend row [number $word "$path line $index"]
        }
        foreach column $repeats {
            if {[lindex $row $column] != [lindex $row 0]} {
                error "$path line $index: column $column is not the abscissa"
            }
        }
        if {$previous ne {} && [lindex $row 0] <= $previous} {
            error "$path line $index: the abscissa does not rise"
        }
        set previous [lindex $row 0]
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path holds no table"
    }
    return $rows
}

proc model::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# ---- waveforms ----

# Value at time t, linear between samples
proc model::value_at {times values t} {
    set count [llength $times]
    set slack [expr {1e-9 * ([lindex $times end] - [lindex $times 0])}]
    if {$t < [lindex $times 0] - $slack || $t > [lindex $times end] + $slack} {
        error "time $t lies outside the waveform"
    }
    set t [expr {min(max($t, [lindex $times 0]), [lindex $times end])}]
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ta [lindex $times $low]
    set tb [lindex $times $high]
    set va [lindex $values $low]
    set vb [lindex $values $high]
    if {$tb == $ta} {
        return $va
    }
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# Time-weighted mean over [from, to]
proc model::mean {times values from to} {
    set area 0.0
    set tp $from
    set vp [value_at $times $values $from]
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $vp) * ($t - $tp)}]
        set tp $t
        set vp $v
    }
    set v [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($v + $vp) * ($to - $tp)}]
    return [expr {$area / ($to - $from)}]
}

# Last time in (from, to) at which |value - centre| leaves `band`, taken where the
# waveform crosses back into the band; `to` if no sample inside the band follows, an empty
# string if it never leaves
proc model::last_exit {times values from to centre band} {
    set outside ""
    set inside ""
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        if {abs($v - $centre) > $band} {
            set outside [list $t $v]
            set inside ""
        } elseif {$outside ne "" && $inside eq ""} {
            set inside [list $t $v]
        }
    }
    if {$outside eq ""} {
        return ""
    }
    if {$inside eq ""} {
        return $to
    }
    lassign $outside tp vp
    lassign $inside t v
    set edge [expr {$vp > $centre ? $centre + $band : $centre - $band}]
    return [expr {$tp + ($edge - $vp) * ($t - $tp) / ($v - $vp)}]
}

# Settling of one kick: time from the connecting edge to the last exit from +-band (V)
# of the value 1 ns before the edge, within the window; no figure for a kick that never
# leaves the band or is still outside it 10 ns before the window ends
proc model::kick_settle {times values edge window band} {
    set centre [value_at $times $values [expr {$edge - 1e-9}]]
    set end [expr {$edge + $window}]
    set last [last_exit $times $values $edge $end $centre $band]
    if {$last eq ""} {
        error "the kick at [format %.3g $edge] s never leaves the +-[format %g [expr {$band * 1e3}]] mV band"
    }
    if {$last >= $end - 10e-9} {
        error "the kick at [format %.3g $edge] s does not settle within its window"
    }
    return [expr {$last - $edge}]
}

# Settling of each kick at one band (V), the model's against the transistors': a dict of the
# times in s and the errors in %, down (the first kick, into the discharged capacitor) and up
# (the second, from the capacitor precharged to 2.4 V), and error, the larger of the two
proc model::kick_errors {transistor_times transistor_values model_times model_values band} {
    variable t1
    variable t2
    variable window
    set result [dict create]
    set worst 0.0
    foreach kick {down up} edge [list $t1 $t2] {
        set transistor [kick_settle $transistor_times $transistor_values $edge $window $band]
        set modelled [kick_settle $model_times $model_values $edge $window $band]
        set error [expr {abs($modelled - $transistor) / $transistor * 100}]
        dict set result transistor_$kick $transistor
        dict set result model_$kick $modelled
        dict set result error_$kick $error
        set worst [expr {max($worst, $error)}]
    }
    dict set result error $worst
    return $result
}

# First time in (from, until) at which the waveform reaches level, moving the way of sense
# (+1 up, -1 down); an empty string if it never does
proc model::reach {times values from until level sense} {
    set tp ""
    foreach t $times v $values {
        if {$t >= $until} {
            break
        }
        if {$t > $from && $tp ne "" && ($v - $level) * $sense >= 0} {
            return [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
        }
        set tp $t
        set vp $v
    }
    return ""
}

# Mean slope (V/us) of a move from start towards final between the fractions from and to,
# searched in (after, until); what names the move in errors
proc model::mean_slope {times values after until start final from to what} {
    set height [expr {$final - $start}]
    set sense [expr {$height > 0 ? 1 : -1}]
    set crossings {}
    foreach fraction [list $from $to] {
        set found [reach $times $values $after $until [expr {$start + $fraction * $height}] $sense]
        if {$found eq ""} {
            error "$what never reaches [expr {round($fraction * 100)}]%"
        }
        lappend crossings $found
    }
    lassign $crossings ta tb
    if {$tb <= $ta} {
        error "$what crosses its levels out of order"
    }
    return [expr {abs($height) * ($to - $from) / ($tb - $ta) * 1e-6}]
}

# Mean slope between slew_from and slew_to of a step (V/us), the step taken from 1 ns
# before the edge to 1 ns before `until`
proc model::slew_rate {times values edge until} {
    variable slew_from
    variable slew_to
    set start [value_at $times $values [expr {$edge - 1e-9}]]
    set final [value_at $times $values [expr {$until - 1e-9}]]
    if {abs($final - $start) < 0.05} {
        error "the step at [format %.3g $edge] s moves VOUT by [format %.3g [expr {$final - $start}]] V only"
    }
    return [mean_slope $times $values $edge $until $start $final $slew_from $slew_to \
                "the step at [format %.3g $edge] s"]
}

# Recharge rate after the first kick's droop (V/us): the mean slope of the way back from
# recharge_from to recharge_to of the droop, past its lowest point in 100 ns. M6 is off
# there, so M7's current sets it.
proc model::recharge_rate {times values} {
    variable t1
    variable recharge_from
    variable recharge_to
    set before [value_at $times $values [expr {$t1 - 1e-9}]]
    set end [expr {$t1 + 100e-9}]
    set lowest [list $t1 $before]
    foreach t $times v $values {
        if {$t > $t1 && $t < $end && $v < [lindex $lowest 1]} {
            set lowest [list $t $v]
        }
    }
    lassign $lowest bottom low
    if {$low > $before - 0.05} {
        error "the first kick droops by less than 50 mV"
    }
    if {[catch {mean_slope $times $values $bottom $end $low $before \
                    [expr {1 - $recharge_from}] [expr {1 - $recharge_to}] "the first kick"} rate]} {
        error "$rate: it does not recover within 100 ns"
    }
    return $rate
}

# Wake: time from the PD edge to the last exit of every signal from its band around its
# mean over the last wake_final; each band is {absolute V} or {relative fraction}
proc model::wake_time {times signals} {
    variable tpd
    variable wake_run
    variable wake_final
    variable wake_quiet
    set tend [expr {$tpd + $wake_run}]
    if {[lindex $times end] < $tend * (1 - 1e-9)} {
        error "the wake run ends at [lindex $times end] s, before [format %g $tend] s"
    }
    set latest ""
    foreach {values kind size} $signals {
        set final [mean $times $values [expr {$tend - $wake_final}] $tend]
        set band [expr {$kind eq "relative" ? $size * abs($final) : $size}]
        set last [last_exit $times $values $tpd $tend $final $band]
        if {$last eq ""} {
            continue
        }
        if {$latest eq "" || $last > $latest} {
            set latest $last
        }
    }
    if {$latest eq ""} {
        error "nothing left its band after the PD edge, so the edge was not seen"
    }
    if {$latest > $tend - $wake_quiet} {
        error "the output still moves within [format %g [expr {$wake_quiet * 1e6}]] us of the run's end"
    }
    return [expr {$latest - $tpd}]
}

# ---- the model's loop in closed form ----

# Elements of the two-stage Miller amplifier, as in model/refbuf_rnm.sv
proc model::elements {parameters} {
    set pi [expr {acos(-1)}]
    foreach name {a0_db a2_db gbw_mhz p2_mhz zero_mhz cc_pf cl_pf} {
        set $name [dict get $parameters $name]
    }
    set cc [expr {$cc_pf * 1e-12}]
    set cl [expr {$cl_pf * 1e-12}]
    set gm1 [expr {2 * $pi * $gbw_mhz * 1e6 * $cc}]
    set gm6 [expr {2 * $pi * $p2_mhz * 1e6 * $cl}]
    set rz [expr {1 / $gm6 + 1 / (2 * $pi * $zero_mhz * 1e6 * $cc)}]
    set go [expr {$gm6 / 10 ** ($a2_db / 20.0)}]
    set g1 [expr {$gm1 * $gm6 / $go / 10 ** ($a0_db / 20.0)}]
    return [dict create cc $cc cl $cl gm1 $gm1 gm6 $gm6 rz $rz go $go g1 $g1]
}

# Loop gain of the elements, broken at the pair's input:
#   T(s) = gm1 gm6 (1 + s tz) / (a s^2 + b s + c), tz = Cc (Rz - 1/gm6)
#   a = Cc CL (1 + g1 Rz), b = g1 go Rz Cc + g1 CL + Cc (g1 + go + gm6), c = g1 go
proc model::loop_terms {parameters} {
    set e [elements $parameters]
    dict with e {}
    return [dict create k [expr {$gm1 * $gm6}] tz [expr {$cc * ($rz - 1 / $gm6)}] \
                a [expr {$cc * $cl * (1 + $g1 * $rz)}] \
                b [expr {$g1 * $go * $rz * $cc + $g1 * $cl + $cc * ($g1 + $go + $gm6)}] \
                c [expr {$g1 * $go}]]
}

# The model's crossing (Hz) and phase margin (deg). |T| = 1 is a quadratic in w^2:
#   a^2 x^2 + (b^2 - 2 a c - k^2 tz^2) x + c^2 - k^2 = 0
proc model::model_loop {parameters} {
    set terms [loop_terms $parameters]
    dict with terms {}
    set p [expr {$b * $b - 2 * $a * $c - $k * $k * $tz * $tz}]
    set q [expr {$c * $c - $k * $k}]
    if {!($q < 0)} {
        error "the model's DC loop gain is below 1"
    }
    set x [expr {(-$p + sqrt($p * $p - 4 * $a * $a * $q)) / (2 * $a * $a)}]
    set w [expr {sqrt($x)}]
    set phase [expr {atan($w * $tz) - atan2($b * $w, $c - $a * $x)}]
    return [list [expr {$w / (2 * acos(-1))}] [expr {180 + $phase * 180 / acos(-1)}]]
}

# Model parameters from the transistors' loop: DC gain A0 and A2 (dB), crossing (Hz), phase
# margin (deg), Cc and CL (pF), and the zero (MHz). The loop is A0 (1 + s tz) / (alpha s^2 +
# beta s + 1), tz = Cc d with d = Rz - 1/gm6, and T(j wu) = -exp(j pm) gives
#   alpha = (1 + A0 (cos pm + wu tz sin pm)) / wu^2, beta = A0 (sin pm - wu tz cos pm) / wu
# With go = gm6 / A2 and g1 = gm1 A2 / A0, beta - tz = P / gm6 + Q / gm1 and
#   alpha gm6^2 - (R (beta - tz) + A2 Cc CL d) gm6 + A2^2 CL^2 / (A2 + 1) = 0
# where P = Cc (A2 + 1) + A2 CL, Q = A0 Cc (1 + 1/A2) and R = CL A2 / (A2 + 1). The larger
# root is the output pole's gm6.
proc model::fit_loop {a0_db a2_db ugf_hz pm_deg cc_pf cl_pf zero_mhz} {
    set pi [expr {acos(-1)}]
    set a0 [expr {10 ** ($a0_db / 20.0)}]
    set a2 [expr {10 ** ($a2_db / 20.0)}]
    set cc [expr {$cc_pf * 1e-12}]
    set cl [expr {$cl_pf * 1e-12}]
    set wu [expr {2 * $pi * $ugf_hz}]
    set pm [expr {$pm_deg * $pi / 180}]
    if {!($a0 > 1 && $a2 > 1 && $wu > 0 && $cc > 0 && $cl > 0 && $zero_mhz != 0)} {
        error "no loop to fit (A0 $a0_db dB, A2 $a2_db dB, crossing $ugf_hz Hz, Cc $cc_pf pF, CL $cl_pf pF, zero $zero_mhz MHz)"
    }
    set tz [expr {1 / (2 * $pi * $zero_mhz * 1e6)}]
    set d [expr {$tz / $cc}]
    set alpha [expr {(1 + $a0 * (cos($pm) + $wu * $tz * sin($pm))) / ($wu * $wu)}]
    set beta [expr {$a0 * (sin($pm) - $wu * $tz * cos($pm)) / $wu}]
    if {!($alpha > 0 && $beta > 0)} {
        error "a phase margin of [format %.4g $pm_deg] deg is beyond a loop of two poles and this zero"
    }
    set p [expr {$cc * ($a2 + 1) + $a2 * $cl}]
    set q [expr {$a0 * $cc * (1 + 1 / $a2)}]
    set r [expr {$cl * $a2 / ($a2 + 1)}]
    set middle [expr {$r * ($beta - $tz) + $a2 * $cc * $cl * $d}]
    set discriminant [expr {$middle * $middle - 4 * $alpha * $a2 * $a2 * $cl * $cl / ($a2 + 1)}]
    if {$discriminant < 0} {
        error "the loop's poles are complex: no second stage of this A2 and CL gives them"
    }
    set gm6 [expr {($middle + sqrt($discriminant)) / (2 * $alpha)}]
    if {!($beta - $tz > $p / $gm6)} {
        error "the loop's poles leave no first stage: gm1 would be negative"
    }
    set gm1 [expr {$q / ($beta - $tz - $p / $gm6)}]
    if {1 / $gm6 + $d <= 0} {
        error "the zero at [format %.4g $zero_mhz] MHz needs a negative Rz"
    }
    return [dict create a0_db $a0_db a2_db $a2_db \
                gbw_mhz [expr {$gm1 / (2 * $pi * $cc) / 1e6}] \
                p2_mhz [expr {$gm6 / (2 * $pi * $cl) / 1e6}] \
                zero_mhz $zero_mhz cc_pf $cc_pf cl_pf $cl_pf]
}

# Slew limit S (V/us) whose pair gives the measured mean slope m over slew_from..slew_to of
# a step of height H. The pair steers I tanh(gm1 vd / I), I = S Cc, and VOUT follows at
# I/Cc tanh(u) with u = gm1 (H - v) / I, so the time over the window is
# ln(sinh(u_from) / sinh(u_to)) / (S u_per_volt): one equation in S, solved by bisection.
proc model::fit_slew {slope height gbw_mhz} {
    variable slew_from
    variable slew_to
    set h [expr {abs($height)}]
    set rate [expr {2 * acos(-1) * $gbw_mhz}]
    set span [expr {($slew_to - $slew_from) * $h}]
    if {!($slope > 0 && $h > 0 && $rate > 0)} {
        error "no slew to fit (slope $slope V/us, step $height V)"
    }
    set low $slope
    set high [expr {1e3 * $slope}]
    if {[slope_of $high $h $rate] < $slope} {
        error "no slew limit gives [format %.4g $slope] V/us with a GBW of [format %.4g $gbw_mhz] MHz"
    }
    for {set round 0} {$round < 100} {incr round} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[slope_of $middle $h $rate] < $slope} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Mean slope (V/us) of the tanh pair at slew limit S (V/us), step h (V), GBW in rad/us
proc model::slope_of {limit h rate} {
    variable slew_from
    variable slew_to
    set per_volt [expr {$rate / $limit}]
    set from [expr {$per_volt * (1 - $slew_from) * $h}]
    set to [expr {$per_volt * (1 - $slew_to) * $h}]
    # ln sinh(u), written to stay finite for large u
    set lnsinh {{u} {expr {$u + log((1 - exp(-2 * $u)) / 2)}}}
    set time [expr {([apply $lnsinh $from] - [apply $lnsinh $to]) / ($limit * $per_volt)}]
    return [expr {($slew_to - $slew_from) * $h / $time}]
}

# ---- ngspice ----

# Values printed by ngspice as `name = value`, or the first line that voids the run
proc model::read_log {text {allowed {}}} {
    set faults {^\s*(error|fatal)\y|aborted|not available|no such|singular|too small|transient op|cannot|unable}
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase $faults $line]} {
            set excused 0
            foreach pattern $allowed {
                if {[regexp -nocase $pattern $line]} {
                    set excused 1
                }
            }
            if {!$excused} {
                error "ngspice: [string trim $line]"
            }
        }
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc model::simulate {folder name deck {allowed {}}} {
    variable ngspice
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    write_text $path $deck
    set here [pwd]
    cd $folder
    set failed [catch {exec $ngspice -b $path >& $log} message]
    cd $here
    set values [read_log [expr {[file isfile $log] ? [read_text $log] : ""}] $allowed]
    if {$failed} {
        error "ngspice failed on $name ($message), see $log"
    }
    return $values
}

proc model::read_value {values name} {
    if {![dict exists $values $name]} {
        error "ngspice printed no $name"
    }
    return [number [dict get $values $name] $name]
}

# ---- decks ----

# Times in ns for a deck or a testbench
proc model::ns {seconds} {
    return [format %.6g [expr {$seconds * 1e9}]]
}

proc model::deck {title header netlist mode body} {
    variable root
    return [join [list \
        "* $title" \
        "" \
        "*---- Include ----" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"[file join $root spice refbuf.sp]\"" \
        "" \
        "*---- Parameters ----" \
        ".param mode=$mode         \$ 0 normal, 1 low power" \
        ".param rs_l=77u          \$ 10 kOhm rppd source resistance (2 um wide, 38.5 squares)" \
        "" \
        [string trim $body \n] \
        ".end" ""] \n]
}

# The top level of spice/refbuf.sp with the core's FB pin brought out, so that the loop
# can be broken there while the deck follows the top level's wiring in both modes
proc model::open_top {} {
    variable root
    set path [file join $root spice refbuf.sp]
    set lines {}
    set inside 0
    set opened 0
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\.subckt\s+refbuf\s+(\S+)\s+(.*)$} $line -> first rest]} {
            set inside 1
            set line ".subckt refbuf_open $first FB_OPEN $rest"
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            lappend lines ".ends refbuf_open"
            set inside 0
            continue
        } elseif {$inside && [regexp -nocase {^(x\S*)\s+(\S+)\s+(\S+)\s+(.*\mrefbuf_core)\s*$} $line -> name vin fb rest]} {
            set line "$name $vin FB_OPEN $rest"
            incr opened
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {$opened != 1} {
        error "$path: no single refbuf_core instance in subcircuit refbuf to open"
    }
    return [join $lines \n]
}

# Loop gain as benches/loop.sp, the voltage injected between VOUT and FB; A2 from N1; the
# kit's cap_cmim at the three sizes; the kick switch with its source at 0 and at 1.2 V
proc model::loop_deck {header netlist mode} {
    return [deck "model: loop gain, capacitors and kick switch" $header $netlist $mode \
                "[open_top]\n[string trim {
*---- Force ----
VDD  avdd 0 {vdd}
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0
VPD  pdsrc 0 0
XRPD pdsrc pd 0 rppd w=1u l=3.6u b=0
VLP  lpsrc 0 {mode*vdd}
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0
XDUT vin fb vout pd lp avdd 0 refbuf_open
VX   fb vout dc 0 ac 1
XCL  vout 0 cap_cmim w=57.7u l=57.7u

*---- Capacitors and switch ----
VCL  cl 0 dc 0 ac 1
XML  cl 0 cap_cmim w=57.7u l=57.7u
VCC  cc 0 dc 0 ac 1
XMC  cc 0 cap_cmim w=31.6u l=31.6u
VCK  ck 0 dc 0 ac 1
XMK  ck 0 cap_cmim w=25.8u l=25.8u
VG   gate 0 {vdd}
VS0  s0 0 0
VD0  d0 0 10m
XS0  d0 gate s0 0 sg13_hv_nmos w=10u l=0.45u
VS1  s1 0 1.2
VD1  d1 0 1.21
XS1  d1 gate s1 0 sg13_hv_nmos w=10u l=0.45u

.nodeset v(xdut.xi.nb)=0.8 v(xdut.xi.nc)=1.2 v(xdut.xi.pb)={vdd-0.9} v(xdut.xi.pc)={vdd-1.2}

*---- Probe ----
.save v(vout) v(fb) v(vin) v(xdut.xc.n1) i(vcl) i(vcc) i(vck) i(vd0) i(vd1) i(v.xdut.viref)

*---- Options ----
.option method=gear reltol=1e-4

*---- Control ----
.control
set num_threads=1
op
print v(vout) v(vin) i(vd0) i(vd1) i(v.xdut.viref)
ac dec 40 1 1g
let t = -v(vout)/v(fb)
let tdb = db(t)
let tph = 180/pi*cph(t)
let a2db = db(-v(vout)/v(xdut.xc.n1))
let cl = -imag(i(vcl))/(2*pi*frequency)
let cc = -imag(i(vcc))/(2*pi*frequency)
let ck = -imag(i(vck))/(2*pi*frequency)
meas ac loop_gain_db find tdb at=1
meas ac loop_phase_dc find tph at=1
meas ac loop_a2_db find a2db at=1
meas ac loop_cl find cl at=1k
meas ac loop_cc find cc at=1k
meas ac loop_ck find ck at=1k
meas ac loop_ugf_hz when tdb=0
meas ac loop_phase_u find tph when tdb=0
.endc
} \n]"]
}

# The operating point's guesses and a transient of VOUT alone, 0.2 ns steps, to file
proc model::vout_transient {end file} {
    return [subst -nocommands -nobackslashes {.nodeset v(xdut.xi.nb)=0.8 v(xdut.xi.nc)=1.2 v(xdut.xi.pb)={vdd-0.9} v(xdut.xi.pc)={vdd-1.2}

*---- Probe ----
.save v(vout)

*---- Options ----
.option method=gear reltol=1e-4

*---- Control ----
.control
set num_threads=1
tran 0.2n ${end}n 0 0.2n
wrdata $file v(vout)
.endc
}]
}

# Supplies, source, mode and load of every transient deck
proc model::top_force {vref pd} {
    return [subst -nocommands -nobackslashes {*---- Force ----
VDD  avdd 0 {vdd}
VREF vref 0 $vref
XRS  vref vin 0 rppd w=2u l={rs_l} b=0
$pd
VLP  lpsrc 0 {mode*vdd}
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0
XDUT vin vout pd lp avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u}]
}

# The two kicks of benches/kick.sp
proc model::kick_deck {header netlist mode} {
    variable t1
    variable t2
    variable window
    variable recharge
    variable kick_end
    set on1 [ns $t1]
    set on1e [ns [expr {$t1 + 2e-9}]]
    set off1 [ns [expr {$t1 + $window}]]
    set off1e [ns [expr {$t1 + $window + 2e-9}]]
    set on2 [ns $t2]
    set on2e [ns [expr {$t2 + 2e-9}]]
    set charge [ns $recharge]
    set charge_e [ns [expr {$recharge + 2e-9}]]
    set end [ns $kick_end]
    return [deck "model: kick" $header $netlist $mode "[top_force 1.2 {VPD  pdsrc 0 0
XRPD pdsrc pd 0 rppd w=1u l=3.6u b=0}]\n[subst -nocommands -nobackslashes {XCK  ck 0 cap_cmim w=25.8u l=25.8u
XSWC vout gc ck 0 sg13_hv_nmos w=10u l=0.45u
XSWP ck gp pre 0 sg13_hv_nmos w=10u l=0.45u
VPRE pre 0 pwl(0 0 ${charge}n 0 ${charge_e}n 2.4)
VGP  gp 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0 3.7u 0 3.702u {vdd+2.4} 4.6u {vdd+2.4} 4.602u 0)
VGC  gc 0 pwl(0 0 ${on1}n 0 ${on1e}n {vdd} ${off1}n {vdd} ${off1e}n 0 ${on2}n 0 ${on2e}n {vdd})
}][vout_transient $end kick.txt]"]
}

# VIN steps from vin_high down to vin_low and back, 2 ns edges, through the source resistance
proc model::step_deck {header netlist mode} {
    variable vin_high
    variable vin_low
    variable step_down
    variable step_up
    variable step_end
    set down [ns $step_down]
    set down_e [ns [expr {$step_down + 2e-9}]]
    set up [ns $step_up]
    set up_e [ns [expr {$step_up + 2e-9}]]
    set end [ns $step_end]
    set vref "pwl(0 $vin_high ${down}n $vin_high ${down_e}n $vin_low ${up}n $vin_low ${up_e}n $vin_high)"
    return [deck "model: VIN step" $header $netlist $mode \
                "[top_force $vref {VPD  pdsrc 0 0
XRPD pdsrc pd 0 rppd w=1u l=3.6u b=0}]\n[vout_transient $end step.txt]"]
}

# Wake as benches/wake.sp: from the powered-down operating point, PD falls at tpd
proc model::wake_deck {header netlist mode} {
    variable tpd
    variable wake_run
    set fall [ns $tpd]
    set fall_e [ns [expr {$tpd + 2e-9}]]
    set end [ns [expr {$tpd + $wake_run}]]
    set pd "VPD  pdsrc 0 pwl(0 {vdd} ${fall}n {vdd} ${fall_e}n 0)\nXRPD pdsrc pd 0 rppd w=1u l=3.6u b=0"
    return [deck "model: wake" $header $netlist $mode "[top_force 1.2 $pd]\n[subst -nocommands -nobackslashes {
*---- Probe ----
.save v(vout) v(vin) i(vdd) i(v.xdut.viref)

*---- Options ----
* With PD high the operating point was singular at tt at the joints between the extracted
* reference's rppd segments, which only two resistors touch. 1 TOhm from every node to ground
* (1 pA per volt) lets it converge instead of falling back to a transient operating point.
.option method=gear reltol=1e-4 rshunt=1e12

*---- Control ----
.control
set num_threads=1
tran 10n ${end}n 0 50n
let idd = -i(vdd)
let iref = i(v.xdut.viref)
wrdata wake.txt v(vout) v(vin) idd iref
.endc
}]"]
}

# ---- transistor figures ----

# Loop figures as printed by the loop deck: gain, A2 and crossing, the three capacitors (pF),
# I6 from IREF, the switch and the operating point
proc model::loop_figures {values mode} {
    variable iref_low
    variable iref_high
    variable m7_units
    set phase [read_value $values loop_phase_dc]
    if {abs($phase) > 30} {
        error "the loop gain's phase at 1 Hz is [format %.4g $phase] deg, not a negative-feedback loop"
    }
    set result [dict create \
        a0_db [read_value $values loop_gain_db] \
        a2_db [read_value $values loop_a2_db] \
        ugf_hz [read_value $values loop_ugf_hz] \
        pm_deg [expr {180 + [read_value $values loop_phase_u]}] \
        cl_pf [expr {[read_value $values loop_cl] * 1e12}] \
        cc_pf [expr {[read_value $values loop_cc] * 1e12}] \
        ck_pf [expr {[read_value $values loop_ck] * 1e12}]]
    foreach name {cl_pf cc_pf ck_pf} {
        if {!([dict get $result $name] > 0.1)} {
            error "$name = [dict get $result $name] is no capacitor"
        }
    }
    if {!([dict get $result ugf_hz] > 0)} {
        error "the loop gain never falls through 1"
    }
    set g0 [expr {-[read_value $values i(vd0)] / 10e-3}]
    set g1 [expr {-[read_value $values i(vd1)] / 10e-3}]
    if {!($g0 > $g1 && $g1 > 0)} {
        error "the kick switch conducts [format %.3g $g0] S with its source at 0 and [format %.3g $g1] S at 1.2 V"
    }
    set iref [read_value $values i(v.xdut.viref)]
    set low [dict get $iref_low $mode]
    set high [dict get $iref_high $mode]
    if {!($iref >= $low && $iref <= $high)} {
        error [format "IREF is %.3g uA, outside %.3g to %.3g uA" [expr {$iref * 1e6}] \
                   [expr {$low * 1e6}] [expr {$high * 1e6}]]
    }
    dict set result vout [read_value $values v(vout)]
    dict set result vin [read_value $values v(vin)]
    dict set result iref $iref
    dict set result i6_ua [expr {[dict get $m7_units $mode] * $iref * 1e6}]
    dict set result switch [list $g0 $g1]
    return $result
}

# ---- model runs ----

# Parameter overrides of the mode: the LP set carries the suffix _lp, and LP's bias wake is
# wake_lp_us
proc model::parameter_text {parameters mode} {
    set words {}
    dict for {name value} $parameters {
        if {$mode} {
            set name [expr {$name eq "bias_wake_us" ? "wake_lp_us" : "${name}_lp"}]
        }
        lappend words ".$name\([format %.10g $value]\)"
    }
    return [join $words ", "]
}

# iverilog's arguments for model/fit_tb.sv: the model's parameters as a define, the stimulus's
# times and, for a kick, the switch (conductances with its source at 0 and at 1.2 V, the supply
# and the kick capacitor)
proc model::testbench {kind parameters mode switch} {
    variable step_ns
    variable t1
    variable t2
    variable window
    variable recharge
    variable kick_end
    variable tpd
    variable wake_run
    variable vin_high
    variable vin_low
    variable step_down
    variable step_up
    variable step_end
    if {$kind ni {kick step wake}} {
        error "no testbench of kind '$kind'"
    }
    set settings [list step_ns $step_ns lp_mode [expr {$mode ? 1 : 0}] \
        t1_ns [ns $t1] off_ns [ns [expr {$t1 + $window}]] t2_ns [ns $t2] \
        precharge_ns [ns $recharge] kick_end_ns [ns $kick_end] \
        vin_high $vin_high vin_low $vin_low down_ns [ns $step_down] up_ns [ns $step_up] \
        step_end_ns [ns $step_end] fall_ns [ns [expr {$tpd + 1e-9}]] \
        wake_end_ns [ns [expr {$tpd + $wake_run + 1e-9}]]]
    if {$kind eq "kick"} {
        lassign $switch g0 g1 vdd ck_pf
        lappend settings g0_s $g0 g12_s $g1 vdd_v $vdd cap_pf $ck_pf
    }
    set arguments [list "-DREFBUF_RNM_PARAMETERS=[parameter_text $parameters $mode], .step_ns($step_ns)"]
    foreach {name value} $settings {
        lappend arguments -Pfit_tb.$name=$value
    }
    return $arguments
}

# One model run: times (s) and VOUT
proc model::run_model {folder kind parameters mode {switch {}}} {
    variable root
    variable iverilog
    variable vvp
    set binary [file join $folder model_$kind.vvp]
    set output [file join $folder model_$kind.txt]
    set log [file join $folder model_$kind.log]
    file delete -force $output
    set command [list $iverilog -g2012 -o $binary {*}[testbench $kind $parameters $mode $switch] \
                     [file join $root model refbuf_rnm.sv] [file join $root model fit_tb.sv]]
    if {[catch {exec {*}$command >& $log} message]} {
        error "iverilog failed on the $kind testbench ($message), see $log"
    }
    if {[catch {exec $vvp -n $binary +kind=$kind +out=$output >>& $log} message]} {
        error "vvp failed on the $kind testbench ($message), see $log"
    }
    if {![regexp {\$finish called} [read_text $log]]} {
        error "the $kind testbench did not finish, see $log"
    }
    set rows [read_table $output 2]
    set times {}
    foreach t [column $rows 0] {
        lappend times [expr {$t * 1e-9}]
    }
    return [list $times [column $rows 1]]
}

# The model's recharge rate at I6 (uA); 0 where the droop does not recover in 100 ns
proc model::recharge_at {folder parameters mode switch current} {
    dict set parameters i6_ua $current
    if {[catch {recharge_rate {*}[run_model $folder kick $parameters $mode $switch]} rate]} {
        if {![string match "*does not recover*" $rate]} {
            error $rate
        }
        return 0.0
    }
    return $rate
}

# M7's current (uA) that gives the model the transistors' recharge rate (V/us), by bisection
# between a quarter of the nominal current and twice it. The rate rises with I6, though not
# in proportion: the first stage's current through Cc adds to it.
proc model::fit_recharge {folder parameters mode switch target} {
    set nominal [dict get $parameters i6_ua]
    set low [expr {0.25 * $nominal}]
    set high [expr {2.0 * $nominal}]
    foreach {end want} [list $low below $high above] {
        set rate [recharge_at $folder $parameters $mode $switch $end]
        if {($want eq "below") != ($rate < $target)} {
            error [format "no I6 from %.4g to %.4g uA gives a recharge of %.4g V/us (%.4g V/us at %.4g uA)" \
                       $low $high $target $rate $end]
        }
    }
    for {set round 0} {$round < 12} {incr round} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[recharge_at $folder $parameters $mode $switch $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    dict set parameters i6_ua [expr {0.5 * ($low + $high)}]
    return $parameters
}

# Bias wake-up that gives the model the transistors' wake time: with the bias off, VOUT holds
# on CL, so the model's wake is its bias wake-up plus its own recovery, taken from one run
proc model::fit_wake {folder parameters mode target} {
    dict set parameters bias_wake_us 0.0
    lassign [run_model $folder wake $parameters $mode] times values
    set own [wake_time $times [list $values absolute 0.6e-3]]
    set bias [expr {($target - $own) * 1e6}]
    if {$bias < 0} {
        error "the model alone takes [format %.3g [expr {$own * 1e6}]] us to wake, longer than the transistors"
    }
    dict set parameters bias_wake_us $bias
    return [list $parameters [expr {$own + $bias * 1e-6}]]
}

# ---- run ----

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# The mode from SIGNOFF_LP, 0 when unset
proc model::mode {} {
    if {![info exists ::env(SIGNOFF_LP)]} {
        return 0
    }
    set value [number $::env(SIGNOFF_LP) SIGNOFF_LP]
    if {$value != 0 && $value != 1} {
        error "SIGNOFF_LP = $::env(SIGNOFF_LP) is no mode (0 or 1)"
    }
    return [expr {int($value)}]
}

proc model::figure {name value} {
    return [format "%s = %.6g" $name $value]
}

proc model::main {arguments} {
    variable bands
    variable tpd
    variable wake_run
    variable wake_final
    variable step_down
    variable step_up
    variable step_end
    variable iref_low
    variable iref_high
    variable no_zero_mhz
    if {$arguments ne {}} {
        error "unknown arguments '$arguments'"
    }
    set header [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set folder [file normalize [environment SIGNOFF_DIR]]
    set vdd [number [environment SIGNOFF_VDD] SIGNOFF_VDD]
    set mode [mode]
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            error "no file at '$path'"
        }
    }
    set report {}

    # ---- transistors
    set loop [loop_figures [simulate $folder loop [loop_deck $header $netlist $mode]] $mode]
    simulate $folder kick [kick_deck $header $netlist $mode]
    set kick [read_table [file join $folder kick.txt] 2]
    simulate $folder step [step_deck $header $netlist $mode]
    set step [read_table [file join $folder step.txt] 2]
    simulate $folder wake [wake_deck $header $netlist $mode] {{^note: transient op}}
    set wake [read_table [file join $folder wake.txt] 8 {2 4 6}]

    set times [column $step 0]
    set values [column $step 1]
    set slew_down [slew_rate $times $values $step_down $step_up]
    set slew_up [slew_rate $times $values $step_up $step_end]
    set height [expr {[value_at $times $values [expr {$step_up - 1e-9}]]
                      - [value_at $times $values [expr {$step_down - 1e-9}]]}]

    set times [column $wake 0]
    set tend [expr {$tpd + $wake_run}]
    set tf [expr {$tend - $wake_final}]
    set final_vout [mean $times [column $wake 1] $tf $tend]
    set final_vin [mean $times [column $wake 3] $tf $tend]
    set final_iref [mean $times [column $wake 7] $tf $tend]
    if {!(abs($final_vout - $final_vin) < 10e-3 && $final_iref >= [dict get $iref_low $mode]
          && $final_iref <= [dict get $iref_high $mode])} {
        error [format "not woken to a valid state (VOUT - VIN %.3g mV, IREF %.3g uA)" \
                   [expr {($final_vout - $final_vin) * 1e3}] [expr {$final_iref * 1e6}]]
    }
    set transistor_wake [wake_time $times [list [column $wake 1] absolute 0.6e-3 \
                                                [column $wake 5] relative 0.01]]

    # ---- fit, in closed form but for M7's recharge and the wake's own recovery
    set parameters [fit_loop [dict get $loop a0_db] [dict get $loop a2_db] [dict get $loop ugf_hz] \
                        [dict get $loop pm_deg] [dict get $loop cc_pf] [dict get $loop cl_pf] \
                        $no_zero_mhz]
    lassign [model_loop $parameters] model_ugf model_pm
    set gbw [dict get $parameters gbw_mhz]
    dict set parameters slew_up_vus [fit_slew $slew_up $height $gbw]
    dict set parameters slew_down_vus [fit_slew $slew_down $height $gbw]
    set vout [dict get $loop vout]
    dict set parameters i6_ua [dict get $loop i6_ua]
    dict set parameters vq_v $vout
    dict set parameters vos_mv [expr {($vout - [dict get $loop vin]) * 1e3}]
    set switch [concat [dict get $loop switch] $vdd [dict get $loop ck_pf]]
    set kick_times [column $kick 0]
    set kick_values [column $kick 1]
    set recharge [recharge_rate $kick_times $kick_values]
    set parameters [fit_recharge $folder $parameters $mode $switch $recharge]
    lassign [fit_wake $folder $parameters $mode $transistor_wake] parameters model_wake

    # ---- kick on the model, the 1 pF left connected
    lassign [run_model $folder kick $parameters $mode $switch] model_times model_values
    foreach band $bands {
        set kicks($band) [kick_errors $kick_times $kick_values $model_times $model_values \
                              [expr {$band * 1e-3}]]
        foreach kick {down up} {
            lappend report [format "model: %s kick, settling to %.1f mV, transistors %.2f ns, model %.2f ns, error %.2f %%" \
                                $kick $band [expr {[dict get $kicks($band) transistor_$kick] * 1e9}] \
                                [expr {[dict get $kicks($band) model_$kick] * 1e9}] \
                                [dict get $kicks($band) error_$kick]]
        }
    }

    lappend report "model: parameters of the [expr {$mode ? {low-power} : {normal}}] mode"
    lappend report [figure settle_err_pct [dict get $kicks(0.6) error]]
    lappend report [figure settle_err_03_pct [dict get $kicks(0.3) error]]
    lappend report [figure settle_err_12_pct [dict get $kicks(1.2) error]]
    foreach kick {down up} {
        lappend report [figure settle_err_${kick}_pct [dict get $kicks(0.6) error_$kick]]
        lappend report [figure transistor_settle_${kick}_ns [expr {[dict get $kicks(0.6) transistor_$kick] * 1e9}]]
        lappend report [figure model_settle_${kick}_ns [expr {[dict get $kicks(0.6) model_$kick] * 1e9}]]
    }
    foreach name {a0_db a2_db gbw_mhz p2_mhz zero_mhz cc_pf cl_pf slew_up_vus slew_down_vus
                  i6_ua vq_v vos_mv bias_wake_us} {
        lappend report [figure $name [dict get $parameters $name]]
    }
    lappend report [figure transistor_ugf_mhz [expr {[dict get $loop ugf_hz] / 1e6}]]
    lappend report [figure transistor_pm_deg [dict get $loop pm_deg]]
    lappend report [figure ugf_mhz [expr {$model_ugf / 1e6}]]
    lappend report [figure pm_deg $model_pm]
    lappend report [figure transistor_slew_up_vus $slew_up]
    lappend report [figure transistor_slew_down_vus $slew_down]
    lappend report [figure transistor_recharge_vus $recharge]
    lappend report [figure recharge_vus [recharge_rate $model_times $model_values]]
    lappend report [figure i6_nominal_ua [dict get $loop i6_ua]]
    lappend report [figure transistor_wake_us [expr {$transistor_wake * 1e6}]]
    lappend report [figure wake_us [expr {$model_wake * 1e6}]]
    lappend report [figure iref_ua [expr {[dict get $loop iref] * 1e6}]]
    lappend report [figure kick_cap_pf [dict get $loop ck_pf]]
    lappend report [figure switch_0v_ohm [expr {1 / [lindex $switch 0]}]]
    lappend report [figure switch_12v_ohm [expr {1 / [lindex $switch 1]}]]
    puts [join $report \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $::argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
