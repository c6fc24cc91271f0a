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

    # wake, as benches/wake.sp
    variable tpd        2e-6
    variable wake_run   40e-6
    variable wake_final 2e-6
    variable wake_quiet 10e-6

    # loop fit up to fit_top times the crossing; a worse rms residual is no fit
    variable fit_top      2.0
    variable fit_rounds   200
    variable fit_residual 0.05

    # the model's slew limits are trimmed until its step shows the transistors' slopes
    variable slew_rounds    8
    variable slew_tolerance 0.002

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

# Worse of the two kicks at one band, in s
proc model::worse_kick {times values band} {
    variable t1
    variable t2
    variable window
    set first [kick_settle $times $values $t1 $window $band]
    set second [kick_settle $times $values $t2 $window $band]
    return [expr {max($first, $second)}]
}

# Mean slope between slew_from and slew_to of a step (V/us), the step taken from 1 ns
# before the edge to 1 ns before `until`
proc model::slew_rate {times values edge until} {
    variable slew_from
    variable slew_to
    set start [value_at $times $values [expr {$edge - 1e-9}]]
    set final [value_at $times $values [expr {$until - 1e-9}]]
    set height [expr {$final - $start}]
    if {abs($height) < 0.05} {
        error "the step at [format %.3g $edge] s moves VOUT by [format %.3g $height] V only"
    }
    set crossings {}
    foreach fraction [list $slew_from $slew_to] {
        set level [expr {$start + $fraction * $height}]
        set found ""
        set tp ""
        set vp ""
        foreach t $times v $values {
            if {$t <= $edge} {
                set tp $t
                set vp $v
                continue
            }
            if {$t >= $until} {
                break
            }
            if {($v - $level) * $height >= 0} {
                set found [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
                break
            }
            set tp $t
            set vp $v
        }
        if {$found eq ""} {
            error "the step at [format %.3g $edge] s never reaches [expr {round($fraction * 100)}]%"
        }
        lappend crossings $found
    }
    lassign $crossings ta tb
    if {$tb <= $ta} {
        error "the step at [format %.3g $edge] s crosses its levels out of order"
    }
    return [expr {abs($height) * ($slew_to - $slew_from) / ($tb - $ta) * 1e-6}]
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

# ---- complex numbers, {re im} ----

proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc model::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# ---- the model's loop gain ----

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

# Loop gain T at frequency f, with the loop broken at the first stage's input
proc model::loop_gain {parameters f} {
    set e [elements $parameters]
    dict with e {}
    set s [list 0.0 [expr {2 * acos(-1) * $f}]]
    set numerator [list [expr {$gm1 * $gm6}] [expr {$gm1 * $gm6 * 2 * acos(-1) * $f * $cc * ($rz - 1 / $gm6)}]]
    set output [cadd [list $go 0.0] [cmul $s [list $cl 0.0]]]
    set series [cadd {1.0 0.0} [cmul $s [list [expr {$rz * $cc}] 0.0]]]
    set across [cadd [list [expr {$g1 + $go + $gm6}] 0.0] [cmul $s [list $cl 0.0]]]
    set denominator [cadd [cmul [list $g1 0.0] [cmul $output $series]] \
                         [cmul [cmul $s [list $cc 0.0]] $across]]
    return [cdiv $numerator $denominator]
}

# Crossing of |T| = 1 (Hz) and the phase margin there (deg), from samples {f re im}; the
# phase is unwrapped from the first sample
proc model::crossing {data} {
    set previous ""
    set turns 0.0
    foreach point $data {
        lassign $point f re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180 / acos(-1) + $turns}]
        if {$previous ne ""} {
            lassign $previous fp mp pp
            while {$phase - $pp > 180} {
                set phase [expr {$phase - 360}]
                set turns [expr {$turns - 360}]
            }
            while {$phase - $pp < -180} {
                set phase [expr {$phase + 360}]
                set turns [expr {$turns + 360}]
            }
            if {$mp >= 1 && $magnitude < 1} {
                set x [expr {log($mp) / (log($mp) - log($magnitude))}]
                set fu [expr {exp(log($fp) + $x * (log($f) - log($fp)))}]
                return [list $fu [expr {180 + $pp + $x * ($phase - $pp)}]]
            }
        }
        set previous [list $f $magnitude $phase]
    }
    error "the loop gain never falls through 1"
}

# Closed-loop output impedance at frequency f, VIN held, with CL alone on VOUT
proc model::output_impedance {parameters f} {
    set e [elements $parameters]
    dict with e {}
    set s [list 0.0 [expr {2 * acos(-1) * $f}]]
    set branch [cdiv [cmul $s [list $cc 0.0]] [cadd {1.0 0.0} [cmul $s [list [expr {$rz * $cc}] 0.0]]]]
    set n1 [cdiv [cadd [list $gm1 0.0] $branch] [cadd [list $g1 0.0] $branch]]
    set admittance [cadd [cadd [list $go 0.0] [cmul $s [list $cl 0.0]]] \
                        [cadd $branch [cmul [cadd [list $gm6 0.0] [cmul {-1.0 0.0} $branch]] $n1]]]
    return [cdiv {1.0 0.0} $admittance]
}

# Residuals of ln(model / measured), log magnitude and phase (rad), for the loop gain and
# the output impedance, samples {f re im}
proc model::residuals {parameters gain impedance} {
    set result {}
    foreach {data function} [list $gain loop_gain $impedance output_impedance] {
        foreach point $data {
            lassign $point f re im
            lassign [cdiv [$function $parameters $f] [list $re $im]] rr ri
            lappend result [expr {0.5 * log($rr * $rr + $ri * $ri)}] [expr {atan2($ri, $rr)}]
        }
    }
    return $result
}

# Fit variables: log10 A0, ln GBW, ln p2, p2/zero (signed, so that a zero may cross to the
# right half plane) and ln CL; A2 and Cc stay as measured
proc model::to_parameters {x fixed} {
    lassign $x a0 gbw p2 ratio cl
    set p2_mhz [expr {exp($p2)}]
    if {abs($ratio) < 1e-9} {
        set ratio [expr {$ratio < 0 ? -1e-9 : 1e-9}]
    }
    return [dict merge $fixed [dict create a0_db [expr {20 * $a0}] gbw_mhz [expr {exp($gbw)}] \
                                  p2_mhz $p2_mhz zero_mhz [expr {$p2_mhz / $ratio}] \
                                  cl_pf [expr {exp($cl)}]]]
}

proc model::cost {r} {
    set sum 0.0
    foreach value $r {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Solution of A x = b by elimination with partial pivoting
proc model::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular system"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $n]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $x
}

# Samples at or below `top` Hz
proc model::fit_band {data top} {
    set band {}
    foreach point $data {
        if {[lindex $point 0] <= $top} {
            lappend band $point
        }
    }
    if {[llength $band] < 8} {
        error "too few samples below [format %.3g $top] Hz"
    }
    return $band
}

# Levenberg-Marquardt fit of the model's loop gain and output impedance to the transistors'
# samples {f re im}, up to fit_top times the loop's crossing. fixed holds a2_db and cc_pf;
# cl_pf starts from the load capacitor as measured.
proc model::fit_loop {gain impedance fixed cl_pf} {
    variable fit_top
    variable fit_rounds
    variable fit_residual

    lassign [crossing $gain] fu
    set gain_band [fit_band $gain [expr {$fit_top * $fu}]]
    set impedance_band [fit_band $impedance [expr {$fit_top * $fu}]]
    lassign [lindex $gain_band 0] f0 re0 im0
    set x [list [expr {log10(hypot($re0, $im0))}] [expr {log($fu / 1e6)}] \
               [expr {log(3 * $fu / 1e6)}] 1.0 [expr {log($cl_pf)}]]
    set count [llength $x]
    set indices {}
    for {set i 0} {$i < $count} {incr i} {
        lappend indices $i
    }

    set r [residuals [to_parameters $x $fixed] $gain_band $impedance_band]
    set now [cost $r]
    set lambda 1e-3
    set converged 0
    for {set round 0} {$round < $fit_rounds && !$converged} {incr round} {
        set jacobian {}
        foreach i $indices {
            set shifted $x
            lset shifted $i [expr {[lindex $x $i] + 1e-6}]
            set column {}
            foreach a [residuals [to_parameters $shifted $fixed] $gain_band $impedance_band] b $r {
                lappend column [expr {($a - $b) / 1e-6}]
            }
            lappend jacobian $column
        }
        set normal {}
        set gradient {}
        foreach i $indices {
            set row {}
            foreach j $indices {
                set sum 0.0
                foreach a [lindex $jacobian $i] b [lindex $jacobian $j] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $jacobian $i] b $r {
                set sum [expr {$sum - $a * $b}]
            }
            lappend gradient $sum
        }
        while 1 {
            set damped $normal
            foreach i $indices {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1 + $lambda)}]
            }
            set trial $x
            foreach i $indices delta [solve $damped $gradient] {
                lset trial $i [expr {[lindex $x $i] + $delta}]
            }
            # a step that leaves the range of real numbers counts as a failed step
            if {[catch {residuals [to_parameters $trial $fixed] $gain_band $impedance_band} trial_r]} {
                set trial_cost Inf
            } else {
                set trial_cost [cost $trial_r]
            }
            if {$trial_cost < $now} {
                if {$now - $trial_cost < 1e-12 * $now} {
                    set converged 1
                }
                set x $trial
                set r $trial_r
                set now $trial_cost
                set lambda [expr {max($lambda / 3, 1e-12)}]
                break
            }
            set lambda [expr {$lambda * 4}]
            if {$lambda > 1e12} {
                set converged 1
                break
            }
        }
    }
    if {!$converged} {
        error "the loop fit did not converge in $fit_rounds rounds"
    }
    set rms [expr {sqrt($now / [llength $r])}]
    if {!($rms <= $fit_residual)} {
        error "the two-pole model misses the loop gain and output impedance by [format %.3g $rms] rms (ln units)"
    }
    set parameters [to_parameters $x $fixed]
    if {[dict get [elements $parameters] rz] < 0} {
        error "the fitted zero needs a negative Rz"
    }
    return [list $parameters $rms]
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

proc model::deck {title header netlist body} {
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
        ".param rs_l=77u          \$ 10 kOhm rppd source resistance (2 um wide, 38.5 squares)" \
        "" \
        [string trim $body \n] \
        ".end" ""] \n]
}

# Loop gain as benches/loop.sp, with N1 for the second stage's gain; the closed loop's
# output impedance; the kit's cap_cmim at the three sizes; the kick switch's conductance
# with its source at 0 and at 1.2 V
proc model::loop_deck {header netlist} {
    return [deck "model: loop gain, capacitors and kick switch" $header $netlist {
*---- Force ----
VDD  avdd 0 {vdd}
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0
VPD  pd 0 0
XI   iref pd avdd 0 refbuf_ibias
XC   vin fb vout iref pd avdd 0 refbuf_core
VX   fb vout dc 0 ac 1
XCL  vout 0 cap_cmim w=57.7u l=57.7u

*---- Closed loop, AC current into VOUT ----
XRSZ vref vinz 0 rppd w=2u l={rs_l} b=0
XZ   vinz vz pd 0 avdd 0 refbuf
XCLZ vz 0 cap_cmim w=57.7u l=57.7u
IZ   0 vz dc 0 ac 1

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

*---- Probe ----
.save v(vout) v(fb) v(vin) v(xc.n1) v(vz) i(vcl) i(vcc) i(vck) i(vd0) i(vd1)
+ @n.xi.xmout.nsg13_hv_pmos[ids] @n.xz.xi.xmout.nsg13_hv_pmos[ids]

*---- Options ----
.option method=gear reltol=1e-4

*---- Control ----
.control
set num_threads=1
op
print v(vout) v(vin) v(vz) i(vd0) i(vd1)
print @n.xi.xmout.nsg13_hv_pmos[ids] @n.xz.xi.xmout.nsg13_hv_pmos[ids]
ac dec 40 1 1g
let t = -v(vout)/v(fb)
let a2 = -v(vout)/v(xc.n1)
let cl = -imag(i(vcl))/(2*pi*frequency)
let cc = -imag(i(vcc))/(2*pi*frequency)
let ck = -imag(i(vck))/(2*pi*frequency)
let z = v(vz)
wrdata loop.txt t a2 cl cc ck z
.endc
}]
}

# Times in ns for a deck or a testbench
proc model::ns {seconds} {
    return [format %.6g [expr {$seconds * 1e9}]]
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

# The two kicks of benches/kick.sp
proc model::kick_deck {header netlist} {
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
    return [deck "model: kick" $header $netlist [subst -nocommands -nobackslashes {
*---- Force ----
VDD  avdd 0 {vdd}
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0
VPD  pd 0 0
XDUT vin vout pd 0 avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u
XCK  ck 0 cap_cmim w=25.8u l=25.8u
XSWC vout gc ck 0 sg13_hv_nmos w=10u l=0.45u
XSWP ck gp pre 0 sg13_hv_nmos w=10u l=0.45u
VPRE pre 0 pwl(0 0 ${charge}n 0 ${charge_e}n 2.4)
VGP  gp 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0 3.7u 0 3.702u {vdd+2.4} 4.6u {vdd+2.4} 4.602u 0)
VGC  gc 0 pwl(0 0 ${on1}n 0 ${on1e}n {vdd} ${off1}n {vdd} ${off1e}n 0 ${on2}n 0 ${on2e}n {vdd})
}][vout_transient $end kick.txt]]
}

# VIN steps from vin_high down to vin_low and back, 2 ns edges, through the source resistance
proc model::step_deck {header netlist} {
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
    return [deck "model: VIN step" $header $netlist [subst -nocommands -nobackslashes {
*---- Force ----
VDD  avdd 0 {vdd}
VREF vref 0 pwl(0 $vin_high ${down}n $vin_high ${down_e}n $vin_low ${up}n $vin_low ${up_e}n $vin_high)
XRS  vref vin 0 rppd w=2u l={rs_l} b=0
VPD  pd 0 0
XDUT vin vout pd 0 avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u
}][vout_transient $end step.txt]]
}

# Wake as benches/wake.sp: from the powered-down operating point, PD falls at tpd
proc model::wake_deck {header netlist} {
    variable tpd
    variable wake_run
    set fall [ns $tpd]
    set fall_e [ns [expr {$tpd + 2e-9}]]
    set end [ns [expr {$tpd + $wake_run}]]
    return [deck "model: wake" $header $netlist [subst -nocommands -nobackslashes {
*---- Force ----
VDD  avdd 0 {vdd}
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0
VPD  pdsrc 0 pwl(0 {vdd} ${fall}n {vdd} ${fall_e}n 0)
XRPD pdsrc pd 0 rppd w=1u l=3.6u b=0
XDUT vin vout pd 0 avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u

*---- Probe ----
.save v(vout) v(vin) i(vdd) i(v.xdut.viref)

*---- Options ----
.option method=gear reltol=1e-4

*---- Control ----
.control
set num_threads=1
tran 10n ${end}n 0 50n
let idd = -i(vdd)
let iref = i(v.xdut.viref)
wrdata wake.txt v(vout) v(vin) idd iref
.endc
}]]
}

# ---- transistor figures ----

# Loop gain and output impedance samples {f re im}, A2 (dB), the three capacitors (pF),
# IREF, the switch and the operating point
proc model::loop_figures {folder values} {
    set rows [read_table [file join $folder loop.txt] 18 {3 6 9 12 15}]
    set gain {}
    set impedance {}
    foreach row $rows {
        lappend gain [lrange $row 0 2]
        lappend impedance [concat [lindex $row 0] [lrange $row 16 17]]
    }
    lassign [lindex $rows 0] f0 - - - a2re a2im - clre - - ccre - - ckre
    set result [dict create gain $gain impedance $impedance \
        a2_db [expr {20 * log10(hypot($a2re, $a2im))}] \
        cl_pf [expr {$clre * 1e12}] cc_pf [expr {$ccre * 1e12}] ck_pf [expr {$ckre * 1e12}]]
    foreach name {cl_pf cc_pf ck_pf} {
        if {!([dict get $result $name] > 0.1)} {
            error "$name = [dict get $result $name] is no capacitor"
        }
    }
    set vout [read_value $values v(vout)]
    set vin [read_value $values v(vin)]
    set g0 [expr {-[read_value $values i(vd0)] / 10e-3}]
    set g1 [expr {-[read_value $values i(vd1)] / 10e-3}]
    if {!($g0 > $g1 && $g1 > 0)} {
        error "the kick switch conducts [format %.3g $g0] S with its source at 0 and [format %.3g $g1] S at 1.2 V"
    }
    foreach copy {xi xz.xi} {
        set current [read_value $values "@n.$copy.xmout.nsg13_hv_pmos\[ids\]"]
        if {!($current >= 5e-6 && $current <= 20e-6)} {
            error "IREF of $copy is [format %.3g [expr {$current * 1e6}]] uA, outside 5 to 20 uA"
        }
    }
    set iref [read_value $values {@n.xi.xmout.nsg13_hv_pmos[ids]}]
    if {abs([read_value $values v(vz)] - $vin) > 10e-3} {
        error "the output impedance's copy does not follow VIN"
    }
    dict set result vout $vout
    dict set result vin $vin
    dict set result i6_ua [expr {12 * $iref * 1e6}]
    dict set result switch [list $g0 $g1]
    return $result
}

# ---- model runs ----

proc model::parameter_text {parameters} {
    set words {}
    dict for {name value} $parameters {
        lappend words ".$name\([format %.10g $value]\)"
    }
    return [join $words ", "]
}

# Testbench around the model: the model, the stimulus of `kind`, one line `t vout` a record.
# switch holds the kick switch's conductances with its source at 0 and at 1.2 V, the supply
# and the kick capacitor.
proc model::testbench {kind parameters switch output} {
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
    set values [dict create @step@ $step_ns @output@ $output @vin@ $vin_high \
                    @parameters@ [parameter_text $parameters] @pd@ [expr {$kind eq "wake"}]]
    set head {`timescale 1ns / 1ps

module fit_tb;
    real    vin = @vin@;
    real    iload;
    real    vout;
    logic   pd  = 1'b@pd@;
    integer out;

    refbuf_rnm #(@parameters@, .step_ns(@step@))
        dut (.vin(vin), .iload(iload), .pd(pd), .vout(vout));
}
    switch -- $kind {
        kick {
            lassign $switch g0 g1 vdd ck_pf
            set k [expr {($g0 - $g1) / 1.2}]
            dict set values @k@ $k
            dict set values @vt@ [expr {$vdd - $g0 / $k}]
            dict set values @vdd@ $vdd
            dict set values @cap@ [expr {$ck_pf * 1e-12}]
            dict set values @t1@ [ns $t1]
            dict set values @off@ [ns [expr {$t1 + $window}]]
            dict set values @t2@ [ns $t2]
            dict set values @recharge@ [ns $recharge]
            dict set values @end@ [ns $kick_end]
            set body {
    // Kick capacitor and its switch, conductance k (VG - VS - VT). The switch's RC is shorter
    // than a step, so each step moves the charge that the RC moves in that time with VOUT
    // held, which stays stable.
    real vck = 0.0;
    real g   = 0.0;
    real vg, vs, t;
    assign iload = (vout - vck) * (1.0 - $exp(-g * @step@e-9 / @cap@)) * @cap@ / @step@e-9;

    always #(@step@) begin
        t = $realtime;

        // gate: on over 2 ns at t1, off over 2 ns at t1 + window, on again at t2
        if (t < @t1@) vg = 0.0;
        else if (t < @t1@ + 2.0) vg = @vdd@ * (t - @t1@) / 2.0;
        else if (t < @off@) vg = @vdd@;
        else if (t < @off@ + 2.0) vg = @vdd@ * (@off@ + 2.0 - t) / 2.0;
        else if (t < @t2@) vg = 0.0;
        else if (t < @t2@ + 2.0) vg = @vdd@ * (t - @t2@) / 2.0;
        else vg = @vdd@;
        vs = vout < vck ? vout : vck;
        g <= vg - vs > @vt@ ? @k@ * (vg - vs - @vt@) : 0.0;

        // precharged to 2.4 V before the second kick
        if (t > @recharge@ && t < @t2@) vck <= 2.4;
        else vck <= vck + @step@e-9 * iload / @cap@;
        $fdisplay(out, "%.4f %.12e", t, vout);
    end

}
        }
        step {
            dict set values @low@ $vin_low
            dict set values @down@ [ns $step_down]
            dict set values @up@ [ns $step_up]
            dict set values @drop@ [expr {$vin_high - $vin_low}]
            dict set values @end@ [ns $step_end]
            set body {
    real t;
    assign iload = 0.0;

    always #(@step@) begin
        t = $realtime;
        if (t < @down@) vin <= @vin@;
        else if (t < @down@ + 2.0) vin <= @vin@ - @drop@ * (t - @down@) / 2.0;
        else if (t < @up@) vin <= @low@;
        else if (t < @up@ + 2.0) vin <= @low@ + @drop@ * (t - @up@) / 2.0;
        else vin <= @vin@;
        $fdisplay(out, "%.4f %.12e", t, vout);
    end

}
        }
        wake {
            dict set values @fall@ [ns [expr {$tpd + 1e-9}]]
            dict set values @end@ [ns [expr {$tpd + $wake_run + 1e-9}]]
            set body {
    integer count = 0;
    assign iload = 0.0;

    // PD falls at the middle of the transistors' 2 ns edge; a record every ns
    always #(@step@) begin
        pd <= $realtime < @fall@;
        count = count + 1;
        if (count % 10 == 0) $fdisplay(out, "%.4f %.12e", $realtime, vout);
    end

}
        }
        default {
            error "no testbench of kind '$kind'"
        }
    }
    set tail {
    initial begin
        out = $fopen("@output@", "w");
        #@end@;
        $fclose(out);
        $finish;
    end
endmodule
}
    return [string map $values "$head$body$tail"]
}

# One model run: times (s) and VOUT
proc model::run_model {folder kind parameters {switch {}}} {
    variable root
    variable iverilog
    variable vvp
    set bench [file join $folder model_$kind.sv]
    set binary [file join $folder model_$kind.vvp]
    set output [file join $folder model_$kind.txt]
    set log [file join $folder model_$kind.log]
    file delete -force $output
    write_text $bench [testbench $kind $parameters $switch $output]
    if {[catch {exec $iverilog -g2012 -o $binary [file join $root model refbuf_rnm.sv] $bench \
                    >& $log} message]} {
        error "iverilog failed on the $kind testbench ($message), see $log"
    }
    if {[catch {exec $vvp -n $binary >>& $log} message]} {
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

# Slew limits that give the model's step the transistors' slopes
proc model::fit_slew {folder parameters up down} {
    variable slew_rounds
    variable slew_tolerance
    variable step_down
    variable step_up
    variable step_end
    dict set parameters slew_up_vus $up
    dict set parameters slew_down_vus $down
    for {set round 0} {$round < $slew_rounds} {incr round} {
        lassign [run_model $folder step $parameters] times values
        set model_down [slew_rate $times $values $step_down $step_up]
        set model_up [slew_rate $times $values $step_up $step_end]
        if {abs($model_up / $up - 1) <= $slew_tolerance
                && abs($model_down / $down - 1) <= $slew_tolerance} {
            return $parameters
        }
        dict set parameters slew_up_vus [expr {[dict get $parameters slew_up_vus] * $up / $model_up}]
        dict set parameters slew_down_vus [expr {[dict get $parameters slew_down_vus] * $down / $model_down}]
    }
    error "the model's slew limits did not reach the transistors' slopes in $slew_rounds rounds"
}

# Bias wake-up time that gives the model the transistors' wake time
proc model::fit_wake {folder parameters target} {
    dict set parameters bias_wake_us 0.0
    lassign [run_model $folder wake $parameters] times values
    set own [wake_time $times [list $values absolute 0.6e-3]]
    set bias [expr {($target - $own) * 1e6}]
    if {$bias < 0} {
        error "the model alone takes [format %.3g [expr {$own * 1e6}]] us to wake, longer than the transistors"
    }
    dict set parameters bias_wake_us $bias
    lassign [run_model $folder wake $parameters] times values
    return [list $parameters [wake_time $times [list $values absolute 0.6e-3]]]
}

# ---- run ----

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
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
    if {$arguments ne {}} {
        error "unknown arguments '$arguments'"
    }
    set header [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set folder [file normalize [environment SIGNOFF_DIR]]
    set vdd [number [environment SIGNOFF_VDD] SIGNOFF_VDD]
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            error "no file at '$path'"
        }
    }
    set report {}

    # ---- transistors
    set loop [loop_figures $folder [simulate $folder loop [loop_deck $header $netlist]]]
    simulate $folder kick [kick_deck $header $netlist]
    set kick [read_table [file join $folder kick.txt] 2]
    simulate $folder step [step_deck $header $netlist]
    set step [read_table [file join $folder step.txt] 2]
    simulate $folder wake [wake_deck $header $netlist] {{^note: transient op}}
    set wake [read_table [file join $folder wake.txt] 8 {2 4 6}]

    set times [column $step 0]
    set values [column $step 1]
    set slew_down [slew_rate $times $values $step_down $step_up]
    set slew_up [slew_rate $times $values $step_up $step_end]

    set times [column $wake 0]
    set tend [expr {$tpd + $wake_run}]
    set tf [expr {$tend - $wake_final}]
    set final_vout [mean $times [column $wake 1] $tf $tend]
    set final_vin [mean $times [column $wake 3] $tf $tend]
    set final_iref [mean $times [column $wake 7] $tf $tend]
    if {!(abs($final_vout - $final_vin) < 10e-3 && $final_iref >= 5e-6 && $final_iref <= 20e-6)} {
        error [format "not woken to a valid state (VOUT - VIN %.3g mV, IREF %.3g uA)" \
                   [expr {($final_vout - $final_vin) * 1e3}] [expr {$final_iref * 1e6}]]
    }
    set transistor_wake [wake_time $times [list [column $wake 1] absolute 0.6e-3 \
                                                [column $wake 5] relative 0.01]]

    # ---- fit
    set fixed [dict create a2_db [dict get $loop a2_db] cc_pf [dict get $loop cc_pf]]
    lassign [fit_loop [dict get $loop gain] [dict get $loop impedance] $fixed \
                 [dict get $loop cl_pf]] parameters rms
    set fitted {}
    foreach point [dict get $loop gain] {
        lappend fitted [concat [lindex $point 0] [loop_gain $parameters [lindex $point 0]]]
    }
    lassign [crossing $fitted] model_ugf model_pm
    set a0 [expr {10 ** ([dict get $parameters a0_db] / 20.0)}]
    set vout [dict get $loop vout]
    dict set parameters i6_ua [dict get $loop i6_ua]
    dict set parameters vq_v $vout
    dict set parameters vos_mv [expr {($vout - [dict get $loop vin]) * 1e3}]
    set parameters [fit_slew $folder $parameters $slew_up $slew_down]
    lassign [fit_wake $folder $parameters $transistor_wake] parameters model_wake

    # ---- kick on the model, the 1 pF left connected
    set switch [concat [dict get $loop switch] $vdd [dict get $loop ck_pf]]
    lassign [run_model $folder kick $parameters $switch] model_times model_values
    set kick_times [column $kick 0]
    set kick_values [column $kick 1]
    foreach band $bands {
        set transistor($band) [worse_kick $kick_times $kick_values [expr {$band * 1e-3}]]
        set modelled($band) [worse_kick $model_times $model_values [expr {$band * 1e-3}]]
        set error($band) [expr {abs($modelled($band) - $transistor($band)) / $transistor($band) * 100}]
        lappend report [format "model: settling to %.1f mV, transistors %.2f ns, model %.2f ns" \
                            $band [expr {$transistor($band) * 1e9}] [expr {$modelled($band) * 1e9}]]
    }

    lappend report [figure settle_err_pct $error(0.6)]
    lappend report [figure settle_err_03_pct $error(0.3)]
    lappend report [figure settle_err_12_pct $error(1.2)]
    lappend report [figure transistor_settle_ns [expr {$transistor(0.6) * 1e9}]]
    lappend report [figure model_settle_ns [expr {$modelled(0.6) * 1e9}]]
    foreach name {a0_db a2_db gbw_mhz p2_mhz zero_mhz cc_pf cl_pf slew_up_vus slew_down_vus
                  i6_ua vq_v vos_mv bias_wake_us} {
        lappend report [figure $name [dict get $parameters $name]]
    }
    lappend report [figure ugf_mhz [expr {$model_ugf / 1e6}]]
    lappend report [figure pm_deg $model_pm]
    lappend report [figure fit_rms [expr {$rms}]]
    lappend report [figure transistor_slew_up_vus $slew_up]
    lappend report [figure transistor_slew_down_vus $slew_down]
    lappend report [figure transistor_wake_us [expr {$transistor_wake * 1e6}]]
    lappend report [figure wake_us [expr {$model_wake * 1e6}]]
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
