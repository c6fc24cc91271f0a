# ------------------------------------------------------------------------------
# test_model.tcl: tests of the model bench and the real-number model
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] report.tcl]

# ---- setting ----

namespace eval model_test {
    variable here      [file dirname [file normalize [info script]]]
    variable root      [file dirname $here]
    variable bench     [file join $root benches model.tcl]
    variable rnm       [file join $root model refbuf_rnm.sv]
    variable cases     [file join $here cases]
    variable tclsh     [info nameofexecutable]
    variable ngspice   ngspice
    variable iverilog  iverilog
    variable vvp       vvp
    variable temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    variable folder    [file join $temporary refbuf_model_[pid]]
    variable names     {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD SPICE_USERINIT_DIR}

    # the model's parameters at tt, as the bench prints them
    variable tt {
        a0_db 89.26 a2_db 40.75 gbw_mhz 9.573 p2_mhz 31.63 zero_mhz 443.3 cc_pf 1.503
        cl_pf 4.334 slew_up_vus 12.9 slew_down_vus 12.4 i6_ua 120.9 vq_v 1.2 vos_mv 0.0027
    }
}

file mkdir $model_test::folder
report::start $model_test::folder known_misses_model.txt

source $model_test::bench

# ---- running ----

namespace eval model_test {
    namespace import ::report::tail ::report::refuse
}

proc model_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc model_test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One program run with the given environment: exit code, standard output and error
proc model_test::run {command settings} {
    variable names
    variable folder
    set saved [array get ::env]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    array set ::env $saved
    set stderr [expr {[file exists $errors] ? [model::read_text $errors] : ""}]
    return [dict create code $code output $output stderr $stderr]
}

# ---- checks ----

proc model_test::near {got want tolerance label} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        error "$label = $got; expected $want +- $tolerance"
    }
}

# A script that must raise an error whose message matches the pattern
proc model_test::refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "accepted; returned '$message'"
    }
    if {![regexp -nocase -- $pattern $message]} {
        error "refused with '$message', not /$pattern/"
    }
}

# ---- waveforms ----

proc model_test::waveform {name} {
    set rows [model::read_table [case $name] 2]
    return [list [model::column $rows 0] [model::column $rows 1]]
}

# VOUT of a kick decaying as pre + height exp(-(t - t1) / tau) after the edge, 0.2 ns a sample;
# the second kick, of the other sign, decays with tau2 (tau if not given)
proc model_test::exponential_kick {height tau {tau2 {}}} {
    if {$tau2 eq {}} {
        set tau2 $tau
    }
    set times {}
    set values {}
    for {set k 0} {$k <= 33000} {incr k} {
        set t [expr {$k * 0.2e-9}]
        lappend times $t
        if {$t <= 2e-6} {
            lappend values 1.2
        } elseif {$t < 5e-6} {
            lappend values [expr {1.2 + $height * exp(-($t - 2e-6) / $tau)}]
        } else {
            lappend values [expr {1.2 - $height * exp(-($t - 5e-6) / $tau2)}]
        }
    }
    return [list $times $values]
}

# Loop gain, output impedance and the loop with a third pole from tests/cases/model_macro.cir
proc model_test::macro {} {
    variable folder
    variable ngspice
    set place [file join $folder macro]
    file mkdir $place
    set here [pwd]
    cd $place
    set failed [catch {exec $ngspice -b [case model_macro.cir] > macro.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on model_macro.cir: $message"
    }
    set rows [model::read_table [file join $place model_macro.txt] 9 {3 6}]
    set result [dict create]
    foreach row $rows {
        dict lappend result gain [lrange $row 0 2]
        dict lappend result impedance [concat [lindex $row 0] [lrange $row 4 5]]
        dict lappend result third [concat [lindex $row 0] [lrange $row 7 8]]
    }
    return $result
}

# The macro's elements as the model's parameters
namespace eval model_test {
    variable macro_parameters [dict create a0_db [expr {20 * log10(25000.0)}] a2_db 40.0 \
        gbw_mhz [expr {100e-6 / (2 * acos(-1) * 1.5e-12) / 1e6}] \
        p2_mhz [expr {1e-3 / (2 * acos(-1) * 5e-12) / 1e6}] \
        zero_mhz [expr {1 / (2 * acos(-1) * 1.5e-12 * 2000) / 1e6}] \
        cc_pf 1.5 cl_pf 5.0]
}

# ---- model runs ----

# The model under tests/cases/model_rnm_tb.sv: times (s) and VOUT of one scenario
proc model_test::scenario {name {gbw_mhz 1.0}} {
    variable folder
    variable rnm
    variable iverilog
    variable vvp
    set binary [file join $folder rnm_[string map {. _} $gbw_mhz].vvp]
    if {![file exists $binary]} {
        exec $iverilog -g2012 -o $binary -Pmodel_rnm_tb.gbw_mhz=$gbw_mhz $rnm \
            [case model_rnm_tb.sv] 2>@1
    }
    set output [file join $folder $name.txt]
    file delete -force $output
    set log [exec $vvp -n $binary +scenario=$name +out=$output 2>@1]
    if {![regexp {\$finish called} $log] || [regexp -nocase {unknown|warning|error} $log]} {
        error "the $name scenario did not run cleanly:\n$log"
    }
    set rows [model::read_table $output 2]
    set times {}
    foreach t [model::column $rows 0] {
        lappend times [expr {$t * 1e-9}]
    }
    return [list $times [model::column $rows 1]]
}

# Time constant of an exponential approach to `final`, from two times after the start
proc model_test::time_constant {times values final ta tb} {
    set ea [expr {abs([model::value_at $times $values $ta] - $final)}]
    set eb [expr {abs([model::value_at $times $values $tb] - $final)}]
    return [expr {($tb - $ta) / log($ea / $eb)}]
}

# The model of tests/cases/model_rnm_tb.sv
namespace eval model_test {
    variable bench_parameters {
        a0_db 80.0 a2_db 60.0 gbw_mhz 1.0 p2_mhz 500.0 zero_mhz 1e6 cc_pf 1.0 cl_pf 5.0
    }

    # A loop far too slow to move VOUT within 10 ns of a kick, so only the charge shows
    variable kick_parameters {
        a0_db 80.0 a2_db 60.0 gbw_mhz 0.01 p2_mhz 0.001 zero_mhz 1e6 cc_pf 1.0 cl_pf 5.0
        slew_up_vus 0.001 slew_down_vus 0.001 i6_ua 10000.0 vq_v 1.2 vos_mv 0.0 bias_wake_us 0.0
    }
}

# Slower closed-loop time constant of the model's elements: the roots of the loop gain's
# denominator plus its numerator, a s^2 + b s + c
proc model_test::closed_loop_tau {parameters} {
    set e [model::elements $parameters]
    dict with e {}
    set a [expr {$g1 * $cl * $rz * $cc + $cc * $cl}]
    set b [expr {$g1 * $go * $rz * $cc + $g1 * $cl + $cc * ($g1 + $go + $gm6)
                 + $gm1 * $gm6 * $cc * ($rz - 1 / $gm6)}]
    set c [expr {$g1 * $go + $gm1 * $gm6}]
    set root [expr {(-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
    return [expr {-1 / $root}]
}

# ---- report ----

# One test, run in the model_test namespace
proc model_test_case {name description body} {
    set failure [report::run_test $name $description ::model_test $body]
    report::record $name $failure [string trim $report::message]
}

# ---- cases: tables ----

model_test_case table_wrdata "wrdata columns, the abscissa repeated, 010 read as ten" {
    set rows [model::read_table [case model_table.txt] 4 {2}]
    if {[llength $rows] != 3} {
        error "[llength $rows] rows; expected 3"
    }
    near [lindex $rows 2 1] 10.0 0 "010"
    near [lindex $rows 2 3] -0.5 0 "-.5"
    near [lindex $rows 1 1] 1.1 0 "1.1"
}

model_test_case table_refused "a missing file, nan, a suffix, a wrong abscissa, a falling one, a short row, an empty file" {
    foreach {name pattern} {
        model_table_none.txt   "no file"
        model_table_nan.txt    "no number"
        model_table_suffix.txt "no number"
        model_table_repeat.txt "not the abscissa"
        model_table_falling.txt "does not rise"
        model_table_short.txt  "columns"
        model_table_empty.txt  "no table"
    } {
        refused {model::read_table [case $name] 4 {2}} $pattern
    }
}

# ---- cases: kick ----

model_test_case kick_exponential "an exponential recovery settles at tau ln(height / band), either sign" {
    lassign [exponential_kick 0.175 16e-9] times values
    set want [expr {16 * log(0.175 / 0.6e-3)}]
    near [expr {[model::kick_settle $times $values 2e-6 1.5e-6 0.6e-3] * 1e9}] $want 0.01 "upward kick, ns"
    near [expr {[model::kick_settle $times $values 5e-6 1.5e-6 0.6e-3] * 1e9}] $want 0.01 "downward kick, ns"
    set want [expr {16 * log(0.175 / 0.3e-3)}]
    near [expr {[model::kick_settle $times $values 2e-6 1.5e-6 0.3e-3] * 1e9}] $want 0.01 "0.3 mV band, ns"
}

model_test_case kick_each "kick 1 rings back out of the band and settles at 129 ns, kick 2 at 96 ns" {
    lassign [waveform model_kicks_late.txt] times values
    near [expr {[model::kick_settle $times $values 2e-6 1.5e-6 0.6e-3] * 1e9}] 129.0 1e-6 "kick 1, ns"
    near [expr {[model::kick_settle $times $values 5e-6 1.5e-6 0.6e-3] * 1e9}] 96.0 1e-6 "kick 2, ns"
}

model_test_case kick_errors_up "the model's second kick 10 ns against 16 ns, its first equal: errors 0 and 37.5 %, the row's 37.5 %" {
    lassign [exponential_kick 0.175 16e-9] times values
    lassign [exponential_kick 0.175 16e-9 10e-9] model_times model_values
    set errors [model::kick_errors $times $values $model_times $model_values 0.6e-3]
    near [dict get $errors error_down] 0.0 1e-6 "first kick, %"
    near [dict get $errors error_up] 37.5 0.01 "second kick, %"
    near [dict get $errors error] 37.5 0.01 "larger, %"
    near [expr {[dict get $errors model_up] * 1e9}] [expr {10 * log(0.175 / 0.6e-3)}] 0.01 "model's second kick, ns"
}

model_test_case kick_errors_down "the model's first kick 10 ns against 16 ns, its second equal: the row's 37.5 %" {
    lassign [exponential_kick 0.175 16e-9] times values
    lassign [exponential_kick 0.175 10e-9 16e-9] model_times model_values
    set errors [model::kick_errors $times $values $model_times $model_values 0.6e-3]
    near [dict get $errors error_down] 37.5 0.01 "first kick, %"
    near [dict get $errors error_up] 0.0 1e-6 "second kick, %"
    near [dict get $errors error] 37.5 0.01 "larger, %"
}

model_test_case kick_errors_signs "the model 12.5 % early on the first kick and 25 % late on the second: the row's 25 %" {
    lassign [exponential_kick 0.175 16e-9] times values
    lassign [exponential_kick 0.175 14e-9 20e-9] model_times model_values
    set errors [model::kick_errors $times $values $model_times $model_values 0.6e-3]
    near [dict get $errors error_down] 12.5 0.01 "first kick, %"
    near [dict get $errors error_up] 25.0 0.01 "second kick, %"
    near [dict get $errors error] 25.0 0.01 "larger, %"
}

model_test_case kick_stuck "a kick that never returns into the band" {
    lassign [waveform model_kicks_stuck.txt] times values
    refused {model::kick_errors $times $values $times $values 0.6e-3} "does not settle"
}

model_test_case kick_flat "a kick that never leaves the band" {
    lassign [waveform model_kicks_flat.txt] times values
    refused {model::kick_errors $times $values $times $values 0.6e-3} "never leaves"
}

# ---- cases: recharge ----

# VOUT at 1.2 V that falls by `droop` 1 ns after t1 = 2 us and climbs back at `rate` V/us
proc model_test::recharge_wave {droop rate} {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {1.9e-6 + $k * 0.1e-9}]
        lappend times $t
        if {$t <= 2e-6} {
            lappend values 1.2
        } elseif {$t < 2.001e-6} {
            lappend values [expr {1.2 - $droop * ($t - 2e-6) / 1e-9}]
        } else {
            lappend values [expr {min(1.2, 1.2 - $droop + $rate * 1e6 * ($t - 2.001e-6))}]
        }
    }
    return [list $times $values]
}

model_test_case recharge_known "a 175 mV droop climbing back at 10 V/us, and at 4 V/us" {
    near [model::recharge_rate {*}[recharge_wave 0.175 10.0]] 10.0 1e-3 "fast, V/us"
    near [model::recharge_rate {*}[recharge_wave 0.175 4.0]] 4.0 1e-3 "slow, V/us"
}

model_test_case recharge_refused "a droop of 30 mV, and one that climbs too slowly for 100 ns" {
    refused {model::recharge_rate {*}[recharge_wave 0.03 10.0]} "less than 50 mV"
    refused {model::recharge_rate {*}[recharge_wave 0.175 0.5]} "does not recover"
}

model_test_case fit_recharge_model "the I6 fitted to the model's own recharge at 90 uA is 90 uA" {
    variable tt
    set place [file join $folder recharge]
    file mkdir $place
    set switch {7.16e-3 4.342e-3 3.3 1.0}
    set parameters $tt
    dict set parameters bias_wake_us 0.0
    set target [model::recharge_at $place $parameters 0 $switch 90.0]
    set fitted [model::fit_recharge $place $parameters 0 $switch $target]
    near [dict get $fitted i6_ua] 90.0 0.1 "I6, uA"
    refused {model::fit_recharge $place $parameters 0 $switch 1000.0} "no I6"
}

# ---- cases: slew ----

model_test_case slew_ramps "a 10 V/us fall and a 5 V/us rise" {
    lassign [waveform model_step.txt] times values
    near [model::slew_rate $times $values 1e-6 2e-6] 10.0 1e-6 "down, V/us"
    near [model::slew_rate $times $values 2e-6 3e-6] 5.0 1e-6 "up, V/us"
}

model_test_case slew_small "a 30 mV step is no slew measurement" {
    lassign [waveform model_step_small.txt] times values
    refused {model::slew_rate $times $values 1e-6 2e-6} "moves VOUT by"
}

model_test_case slew_unfinished "a step whose window ends before it reaches half way" {
    lassign [waveform model_step.txt] times values
    refused {model::slew_rate $times $values 2e-6 2.04e-6} "never reaches"
}

# ---- cases: wake ----

model_test_case wake_signals "VOUT back at 0.66 us, the supply current at 1.05 us; the later wins in either order" {
    set rows [model::read_table [case model_wake.txt] 3]
    set times [model::column $rows 0]
    set vout [model::column $rows 1]
    set idd [model::column $rows 2]
    near [expr {[model::wake_time $times [list $vout absolute 0.6e-3]] * 1e6}] 0.66 1e-9 "VOUT, us"
    near [expr {[model::wake_time $times [list $idd relative 0.01]] * 1e6}] 1.05 1e-9 "current, us"
    near [expr {[model::wake_time $times [list $vout absolute 0.6e-3 $idd relative 0.01]] * 1e6}] \
        1.05 1e-9 "VOUT first, us"
    near [expr {[model::wake_time $times [list $idd relative 0.01 $vout absolute 0.6e-3]] * 1e6}] \
        1.05 1e-9 "current first, us"
}

model_test_case wake_refused "a run that ends early, a current that moves near the end, nothing that moves" {
    set rows [model::read_table [case model_wake_short.txt] 3]
    refused {model::wake_time [model::column $rows 0] [list [model::column $rows 1] absolute 0.6e-3]} \
        "ends at"
    set rows [model::read_table [case model_wake_late.txt] 3]
    refused {model::wake_time [model::column $rows 0] [list [model::column $rows 2] relative 0.01]} \
        "still moves"
    set times {0 1e-6 50e-6}
    refused {model::wake_time $times [list {1.2 1.2 1.2} absolute 0.6e-3]} "nothing left its band"
}

# ---- cases: loop ----

# Crossing (Hz) and phase margin (deg) of loop gain samples {f re im}, interpolated in log f
# between the last sample above 1 and the first below
proc model_test::sampled_crossing {samples} {
    set previous {}
    foreach sample $samples {
        lassign $sample f re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re)}]
        if {$previous ne {} && $magnitude < 1} {
            lassign $previous fp mp pp
            set x [expr {log($mp) / (log($mp) - log($magnitude))}]
            set fu [expr {exp(log($fp) + $x * (log($f) - log($fp)))}]
            set pu [expr {$pp + $x * ($phase - $pp)}]
            return [list $fu [expr {180 + $pu * 180 / acos(-1)}]]
        }
        set previous [list $f $magnitude $phase]
    }
    error "the samples never fall through 1"
}

model_test_case loop_crossing "the model's crossing and phase margin in closed form against ngspice on its elements" {
    variable macro_parameters
    lassign [sampled_crossing [dict get [macro] gain]] fu pm
    lassign [model::model_loop $macro_parameters] model_fu model_pm
    near $model_fu $fu [expr {2e-3 * $fu}] "crossing, Hz"
    near $model_pm $pm 0.1 "phase margin, deg"
}

model_test_case loop_single_pole "no zero and a far second pole: A0 1000 crosses at GBW sqrt(1 - 1/A0^2)" {
    set parameters {a0_db 60.0 a2_db 80.0 gbw_mhz 1.0 p2_mhz 1e6 zero_mhz 1e12 cc_pf 1.0 cl_pf 5.0}
    lassign [model::model_loop $parameters] fu pm
    near $fu 1e6 2e3 "crossing, Hz"
    near $pm 90.0 0.1 "phase margin, deg"
    refused {model::model_loop {a0_db -6.0 a2_db 40.0 gbw_mhz 1.0 p2_mhz 10.0 zero_mhz 1e12 cc_pf 1.0 cl_pf 5.0}} \
        "below 1"
}

model_test_case fit_macro "the fit recovers GBW and p2 of the ideal elements from A0, A2, crossing, margin, Cc, CL and the zero" {
    variable macro_parameters
    dict with macro_parameters {}
    lassign [model::model_loop $macro_parameters] fu pm
    set fitted [model::fit_loop $a0_db $a2_db $fu $pm $cc_pf $cl_pf $zero_mhz]
    foreach name {gbw_mhz p2_mhz} {
        set want [dict get $macro_parameters $name]
        near [dict get $fitted $name] $want [expr {1e-6 * $want}] $name
    }

    # from ngspice's crossing, as the bench fits the transistors
    lassign [sampled_crossing [dict get [macro] gain]] fu pm
    set fitted [model::fit_loop $a0_db $a2_db $fu $pm $cc_pf $cl_pf $zero_mhz]
    foreach name {gbw_mhz p2_mhz} {
        set want [dict get $macro_parameters $name]
        near [dict get $fitted $name] $want [expr {0.01 * $want}] "$name from ngspice"
    }
}

model_test_case fit_refused "a margin beyond two poles, no gain, a crossing at 0" {
    refused {model::fit_loop 80.0 40.0 10e6 150.0 1.5 5.0 1e9} "beyond a loop"
    refused {model::fit_loop -3.0 40.0 10e6 60.0 1.5 5.0 1e9} "no loop to fit"
    refused {model::fit_loop 80.0 40.0 0.0 60.0 1.5 5.0 1e9} "no loop to fit"
}

# ---- cases: transistor loop figures ----

model_test_case loop_figures_known "printed loop values: A0 80 dB, margin 60 deg, CL 5 pF, Cc 1.5 pF, 1 pF, I6 121.2 uA, switch 7.16 and 4.342 mS" {
    set loop [model::loop_figures [model::read_log [model::read_text [case model_loop_log.txt]]] 0]
    near [dict get $loop a0_db] 80.0 1e-9 "A0, dB"
    near [dict get $loop a2_db] 40.0 1e-9 "A2, dB"
    near [dict get $loop ugf_hz] 8e6 1e-3 "crossing, Hz"
    near [dict get $loop pm_deg] 60.0 1e-9 "phase margin, deg"
    near [dict get $loop cl_pf] 5.0 1e-9 "CL, pF"
    near [dict get $loop cc_pf] 1.5 1e-9 "Cc, pF"
    near [dict get $loop ck_pf] 1.0 1e-9 "kick capacitor, pF"
    near [dict get $loop i6_ua] 121.2 1e-6 "I6, uA"
    near [dict get $loop vout] 1.20002 1e-12 "VOUT, V"
    lassign [dict get $loop switch] g0 g1
    near $g0 7.16e-3 1e-12 "switch at 0 V, S"
    near $g1 4.342e-3 1e-12 "switch at 1.2 V, S"
    set loop [model::loop_figures [model::read_log [string map {"= 1.0100000000e-05" "= 5.0500000000e-06"} \
        [model::read_text [case model_loop_log.txt]]]] 1]
    near [dict get $loop i6_ua] 30.3 1e-6 "I6 in LP, uA"
}

model_test_case loop_figures_refused "a swapped switch, a reference off its window, a positive-feedback loop, no crossing, a value not printed" {
    set log [model::read_text [case model_loop_log.txt]]
    foreach {from to mode pattern} {
        "i(vd0) = -7.16"  "i(vd0) = -2.16"  0 "kick switch conducts"
        "i(vd1) = -4.342" "i(vd1) = -9.342" 0 "kick switch conducts"
        "= 1.0100000000e-05" "= 2.5100000000e-05" 0 "outside 5 to 20 uA"
        "= 1.0100000000e-05" "= 1.0100000000e-07" 0 "outside 5 to 20 uA"
        "= 1.0100000000e-05" "= 1.3000000000e-05" 1 "outside 3 to 12 uA"
        "=  1.000000e-03" "=  1.790000e+02" 0 "not a negative-feedback loop"
        "=  8.000000e+06" "= -8.000000e+06" 0 "never falls through 1"
        "=  1.500000e-12" "=  1.500000e-20" 0 "no capacitor"
        "v(vout) = "      "vout: "          0 "printed no v\\(vout\\)"
    } {
        set values [model::read_log [string map [list $from $to] $log]]
        refused {model::loop_figures $values $mode} $pattern
    }
}

# ---- cases: ngspice log ----

model_test_case log_values "values are read by name, lower case" {
    set values [model::read_log "Note: x\nv(vout) = 1.2000027e+00\n@n.xi.xmout.nsg13_hv_pmos\[ids\] = 1.0e-05\n"]
    near [model::read_value $values v(vout)] 1.2000027 1e-12 v(vout)
    near [model::read_value $values {@n.xi.xmout.nsg13_hv_pmos[ids]}] 1e-5 1e-18 ids
    refused {model::read_value $values v(vin)} "printed no"
}

model_test_case log_faults "an error, an unread vector, a transient op or a tiny time step voids the log" {
    foreach line {
        "Error: no such vector xc.n1"
        "Warning from checkvalid: vector v(x) is not available or has zero length."
        "Note: Transient op started"
        "doAnalyses: TRAN:  Timestep too small"
        "Unable to find definition of model xrs:res_rppd"
    } {
        refused {model::read_log "v(vout) = 1.2\n$line\n"} "ngspice"
    }
    model::read_log "Note: Transient op started\n" {{^note: transient op}}
    refused {model::read_log "Error: x\n" {{^note: transient op}}} "ngspice"
}

# ---- cases: the bench as signoff runs it ----

model_test_case bench_unset "no SIGNOFF_HEADER, SIGNOFF_NETLIST or SIGNOFF_DIR" {
    refuse [run [list $tclsh $bench] {}]
}

model_test_case bench_missing_header "a header that does not exist" {
    set netlist [file join $folder cells.spice]
    write_text $netlist "* empty\n"
    refuse [run [list $tclsh $bench] [list SIGNOFF_HEADER [file join $folder none.spice] \
        SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder SIGNOFF_VDD 3.3]]
}

model_test_case bench_argument "an argument the bench does not know" {
    refuse [run [list $tclsh $bench -fast] {}]
}

model_test_case bench_failed_simulation "a netlist without the core: ngspice fails, no figure" {
    set place [file join $folder failing]
    file mkdir $place
    set header [file join $place header.spice]
    set netlist [file join $place cells.spice]
    write_text $header ".param vdd=3.3\n"
    write_text $netlist "* no cells\n"
    refuse [run [list $tclsh $bench] [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR $place SIGNOFF_VDD 3.3]]
}

# ---- cases: the model in Icarus ----

model_test_case model_step "1 mV on VIN: DC error 0.9999 mV with A0 10000 and 1 mV offset, tau near 159 ns" {
    variable bench_parameters
    lassign [scenario step] times values
    set before [model::value_at $times $values 1.9e-6]
    set after [model::value_at $times $values 5.9e-6]
    near [expr {($before - 1.0) * 1e3}] [expr {((10000 * 1.001 + 1.0) / 10001 - 1) * 1e3}] 1e-6 \
        "VOUT - VIN, mV"
    near [expr {($after - $before) * 1e3}] [expr {10000.0 / 10001}] 1e-6 "step, mV"
    set want [closed_loop_tau $bench_parameters]
    near $want [expr {1 / (2 * acos(-1) * 1e6)}] [expr {0.01 * $want}] "closed-loop time constant, s"
    near [time_constant $times $values $after 2.3e-6 2.8e-6] $want [expr {0.005 * $want}] \
        "time constant, s"
}

model_test_case model_load "10 uA out of VOUT: -63.7 uV, go (1 + A0) with go = gm6 / A2, recovered near 159 ns" {
    variable bench_parameters
    lassign [scenario load] times values
    set before [model::value_at $times $values 1.9e-6]
    set after [model::value_at $times $values 5.9e-6]
    set go [expr {2 * acos(-1) * 500e6 * 5e-12 / 1000}]
    set want [expr {-10e-6 / ($go * 10001) * 1e6}]
    near [expr {($after - $before) * 1e6}] $want [expr {0.002 * abs($want)}] "VOUT shift, uV"
    set want [closed_loop_tau $bench_parameters]
    near [time_constant $times $values $after 2.6e-6 3.1e-6] $want [expr {0.005 * $want}] \
        "time constant, s"
}

model_test_case model_slew "0.8 V steps slew at the limits, 5 V/us down and 10 V/us up" {
    lassign [scenario slew 20.0] times values
    near [model::slew_rate $times $values 2e-6 4e-6] 5.0 0.05 "down, V/us"
    near [model::slew_rate $times $values 4e-6 6e-6] 10.0 0.1 "up, V/us"
}

model_test_case model_power "power-down decays at rpd CL = 0.5 us; after PD falls VOUT waits 1 us for the bias" {
    lassign [scenario power] times values
    set start [model::value_at $times $values 1.0e-6]
    near [model::value_at $times $values 1.5e-6] [expr {$start * exp(-1)}] [expr {0.01 * $start}] \
        "VOUT 0.5 us into power-down, V"
    set held [model::value_at $times $values 4.0e-6]
    near [model::value_at $times $values 4.99e-6] $held 1e-9 "VOUT before the bias is up, V"
    if {!([model::value_at $times $values 5.1e-6] > $held + 0.1)} {
        error "VOUT has not risen 0.1 us after the bias came up"
    }
    near [model::value_at $times $values 9.9e-6] [expr {(10000 * 1.001 + 1.0) / 10001}] 1e-6 \
        "VOUT at the end, V"
}

model_test_case model_unknown_pd "an unknown PD powers the model down" {
    lassign [scenario unknown] times values
    set start [model::value_at $times $values 1.0e-6]
    near [model::value_at $times $values 1.5e-6] [expr {$start * exp(-1)}] [expr {0.01 * $start}] \
        "VOUT 0.5 us after PD became unknown, V"
}

model_test_case model_change "a change of mode while running: back in the band 1.5 us after lp rises and 2.5 us after it falls" {
    lassign [scenario change] times values

    # both modes settle to the same VOUT, which the excursion leaves and decays back to
    foreach {edge recovery end} {2e-6 1.5e-6 5.9e-6 6e-6 2.5e-6 9.9e-6} {
        set centre [model::value_at $times $values [expr {$edge - 1e-9}]]
        set last [model::last_exit $times $values $edge $end $centre 0.6e-3]
        if {$last eq ""} {
            error "VOUT never left the band after the edge at $edge s"
        }
        near [expr {($last - $edge) * 1e6}] [expr {$recovery * 1e6}] 0.01 "recovery after $edge s, us"
    }
}

model_test_case model_power_lp "in LP the bias wakes in wake_lp_us, 2 us, not the normal 1 us" {
    lassign [scenario power_lp] times values
    set held [model::value_at $times $values 4.0e-6]
    near [model::value_at $times $values 5.99e-6] $held 1e-9 "VOUT before the LP bias is up, V"
    if {!([model::value_at $times $values 6.1e-6] > $held + 0.1)} {
        error "VOUT has not risen 0.1 us after the LP bias came up"
    }
}

model_test_case model_step_lp "1 mV on VIN in LP: the LP loop, twice the GBW, settles with half the time constant" {
    lassign [scenario step_lp] times values
    set after [model::value_at $times $values 5.9e-6]
    set normal [closed_loop_tau {a0_db 80.0 a2_db 60.0 gbw_mhz 1.0 p2_mhz 500.0 zero_mhz 1e6 cc_pf 1.0 cl_pf 5.0}]
    set tau [time_constant $times $values $after 2.2e-6 2.45e-6]
    near $tau [expr {$normal / 2}] [expr {0.01 * $normal}] "time constant, s"
}

model_test_case model_unknown_lp "an unknown LP powers the model down" {
    lassign [scenario unknown_lp] times values
    set start [model::value_at $times $values 1.0e-6]
    near [model::value_at $times $values 1.5e-6] [expr {$start * exp(-1)}] [expr {0.01 * $start}] \
        "VOUT 0.5 us after LP became unknown, V"
}

# ---- cases: fits on the model ----

model_test_case fit_wake "the bias wake-up found for a 1.5 us target wakes the model in 1.5 us" {
    variable tt
    set place [file join $folder wake]
    file mkdir $place
    lassign [model::fit_wake $place $tt 0 1.5e-6] parameters wake
    near [expr {$wake * 1e6}] 1.5 0.002 "wake, us"
    if {!([dict get $parameters bias_wake_us] > 1.0 && [dict get $parameters bias_wake_us] < 1.5)} {
        error "bias wake-up [dict get $parameters bias_wake_us] us"
    }
}

model_test_case fit_wake_lp "the same in LP: the parameters go to the LP set and wake_lp_us" {
    variable tt
    set place [file join $folder wake_lp]
    file mkdir $place
    lassign [model::fit_wake $place $tt 1 2.0e-6] parameters wake
    near [expr {$wake * 1e6}] 2.0 0.002 "wake, us"
    set text [model::parameter_text $parameters 1]
    foreach word {.a0_db_lp( .gbw_mhz_lp( .wake_lp_us(} {
        if {[string first $word $text] < 0} {
            error "no $word in '$text'"
        }
    }
    if {[regexp {\.(a0_db|bias_wake_us)\(} $text]} {
        error "a normal-mode parameter in '$text'"
    }
}

model_test_case fit_wake_fast "a target shorter than the model's own recovery" {
    variable tt
    set place [file join $folder wake_fast]
    file mkdir $place
    refused {model::fit_wake $place $tt 0 0.05e-6} "longer than the transistors"
}

model_test_case fit_slew "slew limits found for 8 V/us up and 6 V/us down give those slopes on the model" {
    variable tt
    set place [file join $folder slew]
    file mkdir $place
    set gbw [dict get $tt gbw_mhz]
    set parameters $tt
    dict set parameters slew_up_vus [model::fit_slew 8.0 0.5 $gbw]
    dict set parameters slew_down_vus [model::fit_slew 6.0 -0.5 $gbw]
    lassign [model::run_model $place step $parameters 0] times values
    near [model::slew_rate $times $values 1e-6 2e-6] 6.0 0.12 "down, V/us"
    near [model::slew_rate $times $values 2e-6 3e-6] 8.0 0.16 "up, V/us"
    refused {model::fit_slew 8.0 0.0 $gbw} "no slew to fit"
}

model_test_case kick_replay_charge "the 1 pF kick on a 5 pF model with a still loop: 1.2 V shares to 1.0 V, then 2.4 V adds 200 mV of 1.2 V" {
    variable kick_parameters
    set place [file join $folder kick_charge]
    file mkdir $place
    lassign [model::run_model $place kick $kick_parameters 0 {7.16e-3 4.342e-3 3.3 1.0}] times values
    set before [model::value_at $times $values [expr {2e-6 - 1e-9}]]
    near $before 1.2 1e-6 "VOUT before kick 1, V"
    near [model::value_at $times $values [expr {2e-6 + 10e-9}]] [expr {$before * 5.0 / 6.0}] 0.2e-3 \
        "VOUT 10 ns into kick 1, V"
    set open [model::value_at $times $values [expr {3.5e-6 + 10e-9}]]
    near [model::value_at $times $values [expr {3.5e-6 - 10e-9}]] $open 0.1e-3 "VOUT across the switch opening, V"
    set before [model::value_at $times $values [expr {5e-6 - 1e-9}]]
    near [model::value_at $times $values [expr {5e-6 + 10e-9}]] [expr {(5.0 * $before + 2.4) / 6.0}] 0.2e-3 \
        "VOUT 10 ns into kick 2, V"
}

model_test_case testbench_kind "a testbench of an unknown kind" {
    variable tt
    refused {model::testbench ramp $tt 0 {}} "no testbench"
}

# ---- cases: the model on the macro's pins ----

# Port names of a SystemVerilog module header, in order
proc model_test::module_ports {text module} {
    regsub -all -line {//.*$} $text {} text
    if {![regexp "module\\s+$module\\s*#\\s*\\(\[^()\]*\\)\\s*\\((\[^()\]*)\\);" $text -> ports]} {
        error "no header of module $module"
    }
    set names {}
    foreach port [split $ports ","] {
        set words [regexp -all -inline {[A-Za-z_][A-Za-z_0-9]*} $port]
        if {[llength $words] == 0} {
            error "an empty port in module $module"
        }
        lappend names [string toupper [lindex $words end]]
    }
    return $names
}

# Port names of a .subckt line, in order
proc model_test::subckt_ports {text subckt} {
    if {![regexp -nocase -line "^\\.subckt\\s+$subckt\\s+(.*)$" $text -> ports]} {
        error "no .subckt $subckt"
    }
    return [string toupper [regexp -all -inline {\S+} $ports]]
}

model_test_case macro_model_port_order "model/refbuf_macro.sv has the ports of spice/refbuf_macro.sp, in order" {
    variable root
    set model [module_ports [model::read_text [file join $root model refbuf_macro.sv]] refbuf_macro]
    set netlist [subckt_ports [model::read_text [file join $root spice refbuf_macro.sp]] refbuf_macro]
    if {$model ne $netlist} {
        error "model ports {$model}; netlist ports {$netlist}"
    }
}

model_test_case macro_model_port_order_refused "a header with two ports swapped or one missing differs from the netlist" {
    set netlist [subckt_ports ".subckt refbuf_macro VIN VOUT RUN LP DVDD AVDD AVSS" refbuf_macro]
    foreach header {
        "module refbuf_macro #(parameter real a = 1) (input real vout, output real vin, input logic run, input logic lp, input real dvdd, input real avdd, input real avss);"
        "module refbuf_macro #(parameter real a = 1) (input real vin, output real vout, input logic run, input real dvdd, input real avdd, input real avss);"
    } {
        if {[module_ports $header refbuf_macro] eq $netlist} {
            error "accepted: $header"
        }
    }
    refused {module_ports "module other (input real a);" refbuf_macro} "no header"
}

model_test_case macro_model_pins "tests/cases/macro_model_tb.sv: DVDD absent, RUN, LP, AVSS lifted, AVDD low" {
    variable root
    variable iverilog
    variable vvp
    set binary [file join $folder macro_model.vvp]
    exec $iverilog -g2012 -o $binary [file join $root model refbuf_rnm.sv] \
        [file join $root model refbuf_macro.sv] [case macro_model_tb.sv] 2>@1
    set log [exec $vvp -n $binary 2>@1]
    if {![regexp {\$finish called} $log] || [regexp -nocase {unknown|warning|error} $log]
            || [regexp -line {^FAIL } $log]} {
        error "the testbench did not pass cleanly:\n$log"
    }
    if {[regexp -all -line {^ok } $log] != 9 || ![regexp -line {^0 failures$} $log]} {
        error "expected 9 ok lines and 0 failures:\n$log"
    }
}

# ---- summary ----

report::note_listed_not_run
report::finish
