# ------------------------------------------------------------------------------
# test_measures.tcl: measurement tests of the bench decks
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measures.tcl]
source [file join [file dirname [file normalize [info script]]] report.tcl]

# ---- command line ----

set verbose 0
set words {}
foreach word $report::words {
    if {$word eq "-v"} {
        set verbose 1
    } elseif {[string match -* $word]} {
        puts stderr "usage: tclsh tests/test_measures.tcl ?-v? ?word ...?"
        exit 2
    } else {
        lappend words [string tolower $word]
    }
}

# ---- report ----

report::start [measures::temporary_folder] known_misses.txt
set report::known_miss_detail $verbose

# What tcltest wrote since the last call
set log_offset 0
proc read_log {} {
    global log_offset
    flush [tcltest::outputChannel]
    set text [string range [measures::read_text $report::log] $log_offset end]
    incr log_offset [string length $text]
    return $text
}

proc selected {id} {
    if {$::words eq {}} {
        return 1
    }
    foreach word $::words {
        if {[string first $word [string tolower $id]] >= 0} {
            return 1
        }
    }
    return 0
}

# One test, named Namespace.test_name, run in its namespace
proc measure_test {name description body} {
    set namespace [uplevel 1 {namespace current}]
    set id [namespace tail $namespace].$name
    if {![selected $id]} {
        return
    }
    set failure [report::run_test $id $description $namespace $body]
    set log [string trim [read_log]]
    report::record $id $failure [expr {$report::message ne "" ? $report::message : $log}]
}

# ---- checks ----

proc bench {name} {
    uplevel 1 [list variable bench $name]
    lappend ::covered_benches $name
}

# Expected figures, rows of `name value tolerance` or `name absent`
proc expect {run table} {
    set table [uplevel 1 [list subst $table]]
    set figures [dict get $run figures]
    set misses {}
    foreach row [split $table \n] {
        if {[string trim $row] eq ""} {
            continue
        }
        set name [lindex $row 0]
        set present [dict exists $figures $name]
        if {[llength $row] == 2 && [lindex $row 1] eq "absent"} {
            set want absent
        } elseif {[llength $row] == 3} {
            lassign [lrange $row 1 2] want tolerance
        } else {
            error "garbled expectation row: $row"
        }
        if {$name in [dict get $run repeats]} {
            lappend misses "$name printed more than once"
        } elseif {$want eq "absent"} {
            if {$present} {
                lappend misses [format "%s = %g printed; it must not be" $name \
                                    [dict get $figures $name]]
            }
        } elseif {!$present} {
            lappend misses [format "%s missing; expected %g" $name $want]
        } elseif {abs([dict get $figures $name] - $want) > $tolerance} {
            lappend misses [format "%s = %g; expected %g +- %g" $name \
                                [dict get $figures $name] $want $tolerance]
        }
    }
    if {$misses ne {}} {
        error "[join $misses {; }]\n--- ngspice rc [dict get $run code], output tail:\n[measures::tail $run]"
    }
    return ""
}

proc absent {names} {
    set rows {}
    foreach name $names {
        lappend rows "$name absent"
    }
    return [join $rows \n]
}

proc assert {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
    return ""
}

proc assert_near {actual expected delta message} {
    if {abs($actual - $expected) > $delta} {
        error "$actual != $expected within $delta: $message"
    }
    return ""
}

# The .control section repeats a time of the Parameters section
proc control_time_matches {bench name} {
    set parameters [measures::deck_parameters $bench]
    set lets [measures::control_lets $bench]
    assert {[dict exists $parameters $name]} ".param $name missing from benches/$bench.sp"
    assert {[dict exists $lets $name]} "let $name missing from the .control section"
    assert_near [dict get $lets $name] [dict get $parameters $name] 1e-12 \
        "$name: .control [dict get $lets $name] vs .param [dict get $parameters $name]"
    return [dict get $parameters $name]
}

# Defaults with name value overrides, -edits kept apart
proc options {defaults overrides} {
    set edits {}
    if {[dict exists $overrides -edits]} {
        set edits [dict get $overrides -edits]
        set overrides [dict remove $overrides -edits]
    }
    dict for {name -} $overrides {
        if {![dict exists $defaults $name]} {
            error "unknown parameter $name"
        }
    }
    return [list [dict merge $defaults $overrides] $edits]
}

# the IREF meter is not at the bench's path
set iref_device_renamed {{^VIREF } {VIREFX }}

proc first_order_db {gain corner frequency highpass} {
    set x [expr {double($frequency) / $corner}]
    set magnitude [expr {($highpass ? $x : 1.0) / sqrt(1.0 + $x * $x)}]
    return [expr {-20.0 * log10($gain * $magnitude)}]
}

# ---- kick: settle_ns ----

namespace eval Kick {
    bench kick
    variable tolerance_ns 0.5     ;# samples 0.2 ns apart; a swapped kick is off by 50 ns
    variable tolerance_mv 0.01

    proc clean {x1 x2 args} {
        variable bench
        lassign [options {v0 1.2 v1 1.2 v2 1.2 a1 -0.2 a2 0.2 b1 0 b2 0 y1 60e-9 y2 60e-9
                          e1 0 e2 0} $args] parameters edits
        dict set parameters x1 $x1
        dict set parameters x2 $x2
        return [measures::run_measure $bench kick_clean.cir -parameters $parameters -edits $edits]
    }

    proc stuck {o1 o2} {
        variable bench
        return [measures::run_measure $bench kick_stuck.cir -parameters [list o1 $o1 o2 $o2]]
    }

    measure_test test_up_kick_is_worse \
        "kick 1 out until 100 ns, kick 2 until 150 ns: settle_ns is kick 2's" {
        expect [clean 100e-9 150e-9] {
            settle_dn_ns   100   $tolerance_ns
            settle_up_ns   150   $tolerance_ns
            settle_ns      150   $tolerance_ns
            droop_mv      -200   $tolerance_mv
            rise_mv        200   $tolerance_mv
        }
    }

    measure_test test_down_kick_is_worse \
        "the same with the kicks' times the other way round" {
        expect [clean 150e-9 100e-9] {
            settle_dn_ns   150   $tolerance_ns
            settle_up_ns   100   $tolerance_ns
            settle_ns      150   $tolerance_ns
        }
    }

    measure_test test_band_is_about_each_pre_kick_value \
        "VOUT starts at 1.0 V and moves 3 mV up between the kicks: each kick's band is about\
         the value just before its own edge, not the first kick's or time 0's" {
        expect [clean 100e-9 150e-9 v0 1.0 v1 1.2 v2 1.203 a1 -0.05 a2 0.08] {
            settle_dn_ns   100   $tolerance_ns
            settle_up_ns   150   $tolerance_ns
            settle_ns      150   $tolerance_ns
            droop_mv       -50   $tolerance_mv
            rise_mv         80   $tolerance_mv
        }
    }

    measure_test test_last_exit_not_first_entry \
        "kick 1 re-enters at 50 ns, rings out above the band and is back at 130 ns" {
        expect [measures::run_measure $bench kick_ring.cir] {
            settle_dn_ns   130   $tolerance_ns
            settle_up_ns   100   $tolerance_ns
            settle_ns      130   $tolerance_ns
        }
    }

    measure_test test_overshoot_after_the_low \
        "kick 1 rings out to 1 mV above its pre-kick value after its low: overshoot_mv 1" {
        expect [measures::run_measure $bench kick_ring.cir] {
            overshoot_mv   1   $tolerance_mv
        }
    }

    measure_test test_overshoot_is_kick_1s_own \
        "kick 1 comes back to its pre-kick value from below; kick 2's +200 mV is not kick 1's\
         overshoot, nor is the 3 mV drift between the kicks: overshoot_mv 0" {
        expect [clean 100e-9 150e-9 v2 1.203] {
            overshoot_mv   0   $tolerance_mv
        }
    }

    measure_test test_overshoot_needs_a_recovered_kick \
        "kick 1 stays 1 mV below to the end of its window: no overshoot figure" {
        expect [stuck 1e-3 0] [absent {overshoot_mv}]
    }

    measure_test test_ramp_back \
        "both kicks ramp back in 200 ns: last exits at 195 ns x (1 - 0.6 mV / 200 mV) + 5 ns\
         = 199.4 ns, the reference for the two cases below" {
        expect [stuck 0 0] {
            settle_dn_ns   199.415   $tolerance_ns
            settle_up_ns   199.415   $tolerance_ns
        }
    }

    measure_test test_down_kick_no_return_gives_no_figure \
        "kick 1 stays 1 mV below to the end of its window: no settle figure" {
        expect [stuck 1e-3 0] [absent {settle_ns settle_up_ns settle_dn_ns}]
    }

    measure_test test_up_kick_no_return_gives_no_figure \
        "kick 2 stays 1 mV above to the end of its window: no settle figure" {
        expect [stuck 0 1e-3] [absent {settle_ns settle_up_ns settle_dn_ns}]
    }

    measure_test test_no_kick_gives_no_figure \
        "kick 1 never leaves the band (a 0.3 mV dip): no settle figure" {
        expect [measures::run_measure $bench kick_flat.cir] \
            [absent {settle_ns settle_dn_ns settle_up_ns}]
    }

    measure_test test_kick_back_up_kick_is_worse \
        "VIN departs 50 mV on kick 1 and is back at 70 ns, 90 mV on kick 2 and back at 95 ns" {
        expect [clean 100e-9 150e-9 b1 -0.05 y1 70e-9 b2 0.09 y2 95e-9] {
            vin_kick_mv      90   $tolerance_mv
            vin_recover_ns   95   $tolerance_ns
            settle_ns       150   $tolerance_ns
        }
    }

    measure_test test_kick_back_down_kick_is_worse \
        "the same with the two kicks' departures and returns the other way round" {
        expect [clean 100e-9 150e-9 b1 0.09 y1 95e-9 b2 -0.05 y2 70e-9] {
            vin_kick_mv      90   $tolerance_mv
            vin_recover_ns   95   $tolerance_ns
        }
    }

    measure_test test_kick_back_quiet_source \
        "VIN never leaves its band: no departure and no recovery time" {
        expect [clean 100e-9 150e-9] {
            vin_kick_mv       0   $tolerance_mv
            vin_recover_ns    0   $tolerance_ns
        }
    }

    measure_test test_kick_back_no_return_gives_no_figure \
        "VIN stays 1 mV off after kick 2 to the end of its window: no kick-back figure" {
        expect [clean 100e-9 150e-9 b2 0.09 y2 95e-9 e2 1e-3] \
            [absent {vin_kick_mv vin_recover_ns}]
    }

    measure_test test_missing_vin_gives_no_kick_back_figure \
        "the source drives node vi, not vin: no kick-back figure" {
        expect [clean 100e-9 150e-9 b2 0.09 -edits {{\yvin\y} vi}] \
            [absent {vin_kick_mv vin_recover_ns}]
    }

    measure_test test_missing_vout_gives_no_figure \
        "the stimulus drives node vo, not vout: no figure at all" {
        expect [clean 100e-9 150e-9 -edits {{\yvout\y} vo}] \
            [absent {settle_ns settle_dn_ns settle_up_ns droop_mv rise_mv}]
    }

    measure_test test_control_times_match_deck \
        "the .control section repeats t1, t2 and tw of the Parameters section" {
        foreach name {t1 t2 tw} {
            control_time_matches $bench $name
        }
    }
}

# ---- loop: T = -v(vout)/v(fb) ----

namespace eval Loop {
    bench loop

    # Hand figures of T = polarity a0 / ((1 + jf/f1)(1 + jf/f2)(1 + jf/f3))
    proc truth {a0 f1 f2 f3 polarity {vin 1.2}} {
        set magnitude {{a0 f1 f2 f3 f} {
            expr {abs($a0) / sqrt((1 + ($f / $f1) ** 2) * (1 + ($f / $f2) ** 2)
                                  * (1 + ($f / $f3) ** 2))}
        }}

        # |T| falls monotonically: bisect |T| = 1 on log f
        set low 1.0
        set high 1e12
        for {set i 0} {$i < 200} {incr i} {
            set middle [expr {sqrt($low * $high)}]
            if {[apply $magnitude $a0 $f1 $f2 $f3 $middle] > 1} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set unity [expr {sqrt($low * $high)}]

        # unwrapped phase: the poles' lags from the DC phase (0 or 180 degrees)
        set lag 0.0
        foreach pole [list $f1 $f2 $f3] {
            set lag [expr {$lag + atan($unity / $pole) * 180.0 / acos(-1)}]
        }
        set vout [expr {$polarity * $a0 / (1.0 + $polarity * $a0) * $vin}]
        return [dict create \
            gain_db           [expr {20 * log10([apply $magnitude $a0 $f1 $f2 $f3 1.0])}] \
            ugf_mhz           [expr {$unity / 1e6}] \
            pm_deg            [expr {180 - $lag}] \
            vout_minus_vin_mv [expr {($vout - $vin) * 1e3}]]
    }

    # Returns the run and the hand figures
    proc poles {a0 f1 f2 {f3 1e12} {polarity 1} {edits {}}} {
        variable bench
        set run [measures::run_measure $bench loop_poles.cir -edits $edits \
                     -parameters [list a0 $a0 f1 $f1 f2 $f2 f3 $f3 polarity $polarity]]
        return [list $run [truth $a0 $f1 $f2 $f3 $polarity]]
    }

    # ugf within 0.5 %: a 2 pi or a factor 2 error is far out
    proc known {truth names} {
        set tolerance {gain_db 0.05 pm_deg 0.3 vout_minus_vin_mv 0.001}
        set rows {}
        foreach name $names {
            set value [dict get $truth $name]
            if {$name eq "ugf_mhz"} {
                lappend rows "$name $value [expr {0.005 * $value}]"
            } else {
                lappend rows "$name $value [dict get $tolerance $name]"
            }
        }
        return [join $rows \n]
    }

    measure_test test_two_pole_60_deg \
        "A0 1000, poles 1 kHz and 1.5 MHz: 60 dB, UGF 0.866 MHz, PM 60.06 deg, and\
         VOUT - VIN = -VIN/(1 + A0) = -1.1988 mV" {
        lassign [poles 1000 1e3 1.5e6] run truth
        expect $run [known $truth {gain_db ugf_mhz pm_deg vout_minus_vin_mv}]
    }

    measure_test test_gain_is_read_at_1_hz \
        "A0 1e4 with its first pole at 2 Hz: |T(1 Hz)| is 79.03 dB, not the 80 dB at DC" {
        lassign [poles 1e4 2.0 10e6] run truth
        expect $run [known $truth {gain_db ugf_mhz pm_deg vout_minus_vin_mv}]
    }

    measure_test test_three_pole_low_margin \
        "A0 1000, poles 1 kHz, 0.5 MHz, 1 MHz: PM 11.5 deg, UGF 0.572 MHz" {
        lassign [poles 1000 1e3 0.5e6 1e6] run truth
        expect $run [known $truth {gain_db ugf_mhz pm_deg}]
    }

    measure_test test_negative_margin_is_negative \
        "A0 1e4, poles 1 kHz, 0.3 MHz, 0.5 MHz: arg T passes -180 deg before |T| = 1; pm_deg\
         is negative (a wrapped phase would give about +330)" {
        lassign [poles 1e4 1e3 0.3e6 0.5e6] run truth
        assert {[dict get $truth pm_deg] < -10} "hand margin [dict get $truth pm_deg] is not below -10"
        expect $run [known $truth {gain_db ugf_mhz pm_deg}]
    }

    measure_test test_no_unity_crossing_gives_no_ugf \
        "A0 0.5: |T| < 1 everywhere; gain_db is -6.02 dB, ugf_mhz and pm_deg absent" {
        lassign [poles 0.5 1e3 0.5e6 1e6] run truth
        expect $run {
            gain_db   [dict get $truth gain_db]   0.05
            ugf_mhz   absent
            pm_deg    absent
        }
    }

    measure_test test_positive_feedback_gives_no_margin \
        "the loop's sign inverted (T = -A at DC, a latch): no phase margin may be reported\
         (the unwrapped phase starts at 180 deg, so 180 + arg T is 240 deg)" {
        lassign [poles 1000 1e3 1.5e6 1e12 -1] run
        expect $run {pm_deg absent}
    }

    measure_test test_missing_fb_gives_no_figure \
        "the stimulus has no node fb: no figure" {
        lassign [poles 1000 1e3 1.5e6 1e12 1 {{\yfb\y} fbx}] run
        expect $run [absent {gain_db ugf_mhz pm_deg}]
    }
}

# ---- loop_core: the drawn core alone, loop's measures ----

namespace eval LoopCore {
    bench loop_core

    measure_test test_same_measures_as_loop \
        "benches/loop_core.sp measures with the same .control section as loop.sp,\
         so every loop case covers it" {
        assert {[measures::control_section loop_core] eq [measures::control_section loop]} \
            "the .control sections of loop_core.sp and loop.sp differ"
    }

    measure_test test_two_pole_60_deg \
        "A0 1000, poles 1 kHz and 1.5 MHz through loop_core's own section: 60 dB,\
         UGF 0.866 MHz, PM 60.06 deg" {
        variable bench
        set run [measures::run_measure $bench loop_poles.cir \
                     -parameters [list a0 1000 f1 1e3 f2 1.5e6 f3 1e12 polarity 1]]
        set truth [::Loop::truth 1000 1e3 1.5e6 1e12 1]
        expect $run [::Loop::known $truth {gain_db ugf_mhz pm_deg vout_minus_vin_mv}]
    }
}

# ---- sat: least margin, Rz gm6, switch shares ----

namespace eval Sat {
    bench sat
    variable first  xc.xamp.xm1.nsg13_hv_pmos
    variable last   xc.xbias.xmprb.nsg13_hv_pmos
    variable last_lp xi.xmout.nsg13_hv_pmos
    variable listed 37
    variable listed_lp 34

    proc stub {pick {vsat 0.8} {edits {}} {lp 0}} {
        variable bench
        return [measures::run_measure $bench sat_stub.cir -kit 1 -edits $edits \
                    -parameters [list pick $pick vsat $vsat vtri 0.05 vzds 0.02 \
                                     vsw 0.01 vgsw 3.0 vseg 0.1 lp $lp]]
    }

    # margin lines (margin DEVICE: VALUE mV), a garbled one is an error
    proc margins {run} {
        set margins [dict create]
        foreach line [split [dict get $run output] \n] {
            if {![string match "margin *" $line] || ![string match "* mV" $line]} {
                continue
            }
            set body [string range $line [string length "margin "] end-[string length " mV"]]
            set colon [string first ": " $body]
            if {$colon < 0 || [string first ": " $body [expr {$colon + 2}]] >= 0} {
                error "garbled margin line: $line"
            }
            dict set margins [string range $body 0 [expr {$colon - 1}]] \
                [measures::decimal [string range $body [expr {$colon + 2}] end]]
        }
        return $margins
    }

    proc least_is {run device {count 37}} {
        set margins [margins $run]
        assert {[dict size $margins] == $count} \
            "margins printed: [dict size $margins]\n[measures::tail $run]"
        assert {[dict get $margins $device] < 0} \
            "$device is in triode: [dict get $margins $device] mV"
        set least ""
        dict for {name value} $margins {
            if {$least eq "" || $value < [dict get $margins $least]} {
                set least $name
            }
        }
        assert {$least eq $device} "least margin at $least, not $device"
        expect $run {
            sat_margin_mv   [dict get $margins $device]   0.01
            mz_vds_mv       20.0                          0.01
        }

        # two PMOS of the same size, VDS 10 mV apart, differ by 10 mV in margin (mV units)
        set step [expr {[dict get $margins xc.xbias.xmptc.nsg13_hv_pmos]
                        - [dict get $margins xc.xbias.xmpt.nsg13_hv_pmos]}]
        assert_near $step 10.0 0.1 "margin step of XMPTC over XMPT"
        set overdrive [measures::figure $run mz_vov_mv]
        assert {0 < $overdrive && $overdrive < 1000} "MZ VGS - VT $overdrive mV not within (0, VGS)"
        return ""
    }

    # The stub's devices at the stub's bias, measured without the probes that the bench reads:
    # MZ's channel resistance and M6's gm from a twin 1 mV apart, each rppd segment as V / I,
    # each switch's on-resistance from a twin 1 mV apart
    proc reference {} {
        set deck [join {
            "* sat reference: the stub's devices against twins 1 mV apart"
            ".lib cornerMOShv.lib mos_tt"
            ".lib cornerRES.lib res_typ"
            "VDD   avdd 0 3.3"
            "XMZ   dz  gz 0 0 sg13_hv_nmos w=10u l=1u"
            "VDZ   dz  0 0.02"
            "XMZT  dzt gz 0 0 sg13_hv_nmos w=10u l=1u"
            "VDZT  dzt 0 0.021"
            "VGZ   gz  0 1.0"
            "XM6   d6  g6  0 0 sg13_hv_nmos w=10u l=1u"
            "XM6T  d6  g6t 0 0 sg13_hv_nmos w=10u l=1u"
            "VD6   d6  0 0.85"
            "VG6   g6  0 1.0"
            "VG6T  g6t 0 1.001"
            "XS0   ds0  gs 0 0 sg13_hv_nmos w=20u l=0.5u"
            "XS0T  ds0t gs 0 0 sg13_hv_nmos w=20u l=0.5u"
            "VDS0  ds0  0 0.01"
            "VDS0T ds0t 0 0.011"
            "XSN   dsn  gs 0 0 sg13_hv_nmos w=20u l=0.5u"
            "XSNT  dsnt gs 0 0 sg13_hv_nmos w=20u l=0.5u"
            "VDSN  dsn  0 0.01"
            "VDSNT dsnt 0 0.011"
            "VGS   gs 0 3.0"
            "XSC   dsc  gsp avdd avdd sg13_hv_pmos w=40u l=0.5u"
            "XSCT  dsct gsp avdd avdd sg13_hv_pmos w=40u l=0.5u"
            "VDSC  avdd dsc  0.01"
            "VDSCT avdd dsct 0.011"
            "VGSP  avdd gsp 3.0"
            "XR0   r0 0 0 rppd w=2u l=28.5u b=0"
            "VR0   r0 0 0.1"
            "XRN   rn 0 0 rppd w=1u l=40u b=0"
            "VRN   rn 0 0.1"
            "XRC   rc 0 0 rppd w=1u l=35u b=0"
            "VRC   rc 0 0.1"
            ".control"
            "op"
            "let rz = 1e-3 / abs(i(vdzt) - i(vdz))"
            "let ref_rzgm6 = rz * abs(@n.xm6t.nsg13_hv_nmos[ids] - @n.xm6.nsg13_hv_nmos[ids]) / 1e-3"
            "let ref_rz_kohm = rz / 1e3"
            "let ref_r0 = 100 * 1e-3 / abs(i(vds0t) - i(vds0)) / (0.1 / abs(i(vr0)))"
            "let ref_rn = 100 * 1e-3 / abs(i(vdsnt) - i(vdsn)) / (0.1 / abs(i(vrn)))"
            "let ref_rc = 100 * 1e-3 / abs(i(vdsct) - i(vdsc)) / (0.1 / abs(i(vrc)))"
            "echo \"ref_rzgm6 = \$&ref_rzgm6\""
            "echo \"ref_rz_kohm = \$&ref_rz_kohm\""
            "echo \"ref_r0 = \$&ref_r0\""
            "echo \"ref_rn = \$&ref_rn\""
            "echo \"ref_rc = \$&ref_rc\""
            ".endc"
            ".end" ""} \n]
        set folder [measures::temporary_folder]
        try {
            file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
            set path [file join $folder reference.cir]
            measures::write_text $path $deck
            lassign [measures::ngspice_batch $folder $path {OMP_NUM_THREADS 1 PDK ihp-sg13g2}] \
                code output
        } finally {
            file delete -force $folder
        }
        set run [measures::parse_run $code $output $deck]
        if {$code != 0} {
            error "the reference run did not finish:\n[measures::tail $run]"
        }
        return $run
    }

    # name, reference value and relative tolerance as an expect row
    proc near {name value share} {
        return [list $name $value [expr {abs($value) * $share}]]
    }

    measure_test test_least_first_in_list \
        "XAMP.XM1 (first listed) in triode: it sets sat_margin_mv" {
        least_is [stub 1] $first
    }

    measure_test test_least_last_in_list \
        "XBIAS.XMPRB (last listed in normal mode) in triode: it sets sat_margin_mv" {
        least_is [stub 37] $last
    }

    measure_test test_least_reference_device \
        "XI.XMP2 (a reference device, place 30) in triode: it sets sat_margin_mv" {
        least_is [stub 30] xi.xmp2.nsg13_hv_pmos
    }

    measure_test test_lp_leaves_halves_out \
        "LP: the 34 devices without the halves B are listed; XI.XMOUT (last) in triode sets\
         sat_margin_mv, and XBIAS.XMPRB in triode does not" {
        variable last_lp
        variable listed_lp
        least_is [stub 34 0.8 {} 1] $last_lp $listed_lp
        set run [stub 37 0.8 {} 1]
        assert {[measures::figure $run sat_margin_mv] > 0} "a half B set the LP margin"
    }

    measure_test test_all_saturated_above_1_volt \
        "every device saturated with more than 1 V to spare: sat_margin_mv is still the least\
         printed margin (about 1.25 V), not a starting value" {
        variable listed
        set run [stub 0 1.6]
        set margins [margins $run]
        assert {[dict size $margins] == $listed} [measures::tail $run]
        expect $run {
            sat_margin_mv   [tcl::mathfunc::min {*}[dict values $margins]]   0.01
        }
    }

    measure_test test_missing_device_gives_no_figure \
        "XBIAS.XM7A is not in the circuit: sat_margin_mv must not be printed" {
        expect [stub 0 0.8 {{^XM7A } {XM7X }}] {sat_margin_mv absent}
    }

    measure_test test_missing_first_device_gives_no_figure \
        "XAMP.XM1 (first listed) is not in the circuit: sat_margin_mv must not be printed" {
        expect [stub 0 0.8 {{^XM1 } {XM1X }}] {sat_margin_mv absent}
    }

    measure_test test_missing_reference_device_gives_no_figure \
        "XI.XMOUT is not in the circuit: sat_margin_mv must not be printed, in either mode" {
        expect [stub 0 0.8 {{^XMOUT } {XMOUTX }}] {sat_margin_mv absent}
        expect [stub 0 0.8 {{^XMOUT } {XMOUTX }} 1] {sat_margin_mv absent}
    }

    measure_test test_missing_half_b_normal_mode \
        "XBIAS.XM7B is not in the circuit: no sat_margin_mv in normal mode, one in LP" {
        expect [stub 0 0.8 {{^XM7B } {XM7BX }}] {sat_margin_mv absent}
        set run [stub 0 0.8 {{^XM7B } {XM7BX }} 1]
        assert {[measures::figure $run sat_margin_mv] > 0} [measures::tail $run]
    }

    measure_test test_missing_mz_gives_no_mz_figure \
        "XCOMP.XMZ is not in the circuit: mz_vov_mv, mz_vds_mv and rzgm6 must not be printed,\
         and the listed devices still give sat_margin_mv" {
        set whole [measures::figure [stub 0 0.8] sat_margin_mv]
        expect [stub 0 0.8 {{^XMZ } {XMZX }}] {
            mz_vov_mv       absent
            mz_vds_mv       absent
            rzgm6           absent
            rz_kohm         absent
            sat_margin_mv   $whole   0.01
        }
    }

    measure_test test_missing_m6_gives_no_rzgm6 \
        "XAMP.XM6 is not in the circuit: rzgm6 must not be printed" {
        expect [stub 0 0.8 {{^XM6 } {XM6X }}] {rzgm6 absent}
    }

    measure_test test_rzgm6_known \
        "rzgm6 and rz_kohm against MZ's resistance and M6's gm by 1 mV steps on the same\
         devices, within 2%: a factor 2 or the ratio turned over is caught" {
        set reference [reference]
        expect [stub 0 0.8] [join [list \
            [near rzgm6   [measures::figure $reference ref_rzgm6]   0.02] \
            [near rz_kohm [measures::figure $reference ref_rz_kohm] 0.02]] \n]
    }

    measure_test test_switch_shares_known \
        "sw_r0_pct, sw_rn_pct, sw_rc_pct against each switch's resistance by a 1 mV step over\
         its segment's V / I, within 3%" {
        set reference [reference]
        expect [stub 0 0.8] [join [list \
            [near sw_r0_pct [measures::figure $reference ref_r0] 0.03] \
            [near sw_rn_pct [measures::figure $reference ref_rn] 0.03] \
            [near sw_rc_pct [measures::figure $reference ref_rc] 0.03]] \n]
    }

    measure_test test_switch_leak_in_lp \
        "LP: the shares turn into sw_*_leak_pct, the segment over the switch, 1e4 / share when\
         the switch is biased the same; sw_*_pct must not be printed" {
        set normal [stub 0 0.8]
        set lp [stub 0 0.8 {} 1]
        expect $lp [join [list \
            [near sw_r0_leak_pct [expr {1e4 / [measures::figure $normal sw_r0_pct]}] 1e-4] \
            [near sw_rc_leak_pct [expr {1e4 / [measures::figure $normal sw_rc_pct]}] 1e-4] \
            "sw_r0_pct absent"] \n]
    }

    measure_test test_missing_switch_gives_no_share \
        "XI.XSRN is not in the circuit: no sw_rn_pct, the other two printed" {
        set whole [stub 0 0.8]
        expect [stub 0 0.8 {{^XSRN } {XSRNX }}] [join [list \
            "sw_rn_pct absent" \
            [near sw_r0_pct [measures::figure $whole sw_r0_pct] 1e-4] \
            [near sw_rc_pct [measures::figure $whole sw_rc_pct] 1e-4]] \n]
    }

    measure_test test_missing_segment_gives_no_share \
        "XI.XR0L is not in the circuit: no sw_r0_pct" {
        expect [stub 0 0.8 {{^XR0L } {XR0LX }}] {sw_r0_pct absent}
    }
}

# ---- psrr: AC rejection at VOUT ----

namespace eval Psrr {
    bench psrr
    variable tolerance_db 0.05    ;# a factor 2 is 6 dB; 100 kHz and 1 MHz differ by 17 dB here
    variable names {psrr100k_db psrr1m_db avss_rej100k_db avss_rej1m_db}

    proc paths {args} {
        variable bench
        lassign [options {vos 1e-3 iref 10e-6 gd 0.01 fd 1e6 gs 0.1 fs 300e3} $args] \
            parameters edits
        return [measures::run_measure $bench psrr_paths.cir -kit 1 -edits $edits \
                    -parameters $parameters]
    }

    proc truth {args} {
        variable tolerance_db
        lassign [options {gd 0.01 fd 1e6 gs 0.1 fs 300e3} $args] path
        dict with path {
            return [join [list \
                "psrr100k_db     [first_order_db $gd $fd 100e3 1]   $tolerance_db" \
                "psrr1m_db       [first_order_db $gd $fd 1e6   1]   $tolerance_db" \
                "avss_rej100k_db [first_order_db $gs $fs 100e3 0]   $tolerance_db" \
                "avss_rej1m_db   [first_order_db $gs $fs 1e6   0]   $tolerance_db"] \n]
        }
    }

    proc none {} {
        variable names
        return [absent $names]
    }

    measure_test test_known_first_order_paths \
        "AVDD: 0.01 x high-pass at 1 MHz: 60.04 dB at 100 kHz, 43.01 dB at 1 MHz (rejection\
         falls with frequency). AVSS: 0.1 x low-pass at 300 kHz: 20.46 dB and 30.83 dB (rises)" {
        expect [paths] [truth]
    }

    measure_test test_other_corners \
        "AVDD: 0.003 x high-pass at 200 kHz; AVSS: 0.02 x low-pass at 2 MHz" {
        expect [paths gd 0.003 fd 200e3 gs 0.02 fs 2e6] [truth gd 0.003 fd 200e3 gs 0.02 fs 2e6]
    }

    measure_test test_offset_9_mv_is_valid \
        "VOUT - VIN = -9 mV and IREF 5.5 uA: inside the gate, figures as usual" {
        expect [paths vos -9e-3 iref 5.5e-6] [truth]
    }

    measure_test test_offset_above_gate_gives_no_figure \
        "VOUT - VIN = +12 mV: not the running operating point, no figure" {
        expect [paths vos 12e-3] [none]
    }

    measure_test test_offset_below_gate_gives_no_figure \
        "VOUT - VIN = -12 mV: no figure" {
        expect [paths vos -12e-3] [none]
    }

    measure_test test_iref_low_gives_no_figure \
        "IREF 4.5 uA (below 5 uA): no figure" {
        expect [paths iref 4.5e-6] [none]
    }

    measure_test test_iref_high_gives_no_figure \
        "IREF 21 uA (above 20 uA): no figure; 19 uA is inside and gives figures" {
        expect [paths iref 21e-6] [none]
        expect [paths iref 19e-6] [truth]
    }

    measure_test test_missing_vout_gives_no_figure \
        "the stimulus drives node vo, not vout: no figure" {
        expect [paths -edits {{^EOUT vout } {EOUT vo }}] [none]
    }

    measure_test test_missing_iref_device_gives_no_figure \
        "no meter XDUT.VIREF: IREF cannot be read, no figure" {
        expect [paths -edits $::iref_device_renamed] [none]
    }

    measure_test test_missing_avss_source_gives_no_avss_figure \
        "no source VSS (AVSS is a plain 0 V node): the AVSS rejection cannot be measured" {
        expect [paths -edits {{^VSS  avss 0 dc 0 ac 0} {RSS avss 0 1}}] \
            [absent {avss_rej100k_db avss_rej1m_db}]
    }
}

# ---- offset: VOUT - VIN ----

namespace eval Offset {
    bench offset
    variable tolerance_mv 0.001

    proc follower {vos {iref 10e-6} {edits {}}} {
        variable bench
        return [measures::run_measure $bench offset_follower.cir -kit 1 -edits $edits \
                    -parameters [list vos $vos iref $iref]]
    }

    measure_test test_positive_offset \
        "VOUT 3.7 mV above VIN: vos_mv = 3.7" {
        expect [follower 3.7e-3] {vos_mv   3.7   $tolerance_mv}
    }

    measure_test test_negative_offset \
        "VOUT 2.1 mV below VIN: vos_mv = -2.1 (sign kept: VOUT - VIN, not VIN - VOUT)" {
        expect [follower -2.1e-3] {vos_mv   -2.1   $tolerance_mv}
    }

    measure_test test_large_offset_is_still_reported \
        "VOUT 25 mV above VIN with IREF 19 uA: the offset bench has no VOUT gate, 25.0" {
        expect [follower 25e-3 19e-6] {vos_mv   25.0   $tolerance_mv}
    }

    measure_test test_iref_low_gives_no_figure \
        "IREF 4.5 uA: the reference is not running, no vos_mv" {
        expect [follower 1e-3 4.5e-6] {vos_mv absent}
    }

    measure_test test_iref_high_gives_no_figure \
        "IREF 21 uA: no vos_mv" {
        expect [follower 1e-3 21e-6] {vos_mv absent}
    }

    measure_test test_missing_vin_gives_no_figure \
        "the stimulus has no node vin (it is vi): no vos_mv" {
        expect [follower 1e-3 10e-6 {{\yvin\y} vi}] {vos_mv absent}
    }

    measure_test test_missing_iref_device_gives_no_figure \
        "no meter XDUT.VIREF: no vos_mv" {
        expect [follower 1e-3 10e-6 $::iref_device_renamed] {vos_mv absent}
    }
}

# ---- power: average AVDD current ----

namespace eval Power {
    bench power
    variable tolerance_ua 0.05    ;# the 10 ns step at 35 us moves an average by 0.1 % of the step

    proc supply {i1 i2 args} {
        variable bench
        lassign [options {i0 1e-3 vos 1e-3 iref 10e-6} $args] defaults edits
        set parameters [list i0 [dict get $defaults i0] i1 $i1 i2 $i2 \
                            vos [dict get $defaults vos] iref [dict get $defaults iref]]
        return [measures::run_measure $bench power_supply.cir -kit 1 -edits $edits \
                    -parameters $parameters]
    }

    measure_test test_steady_current \
        "150 uA from 29.5 us on, after a 1 mA surge: idd_ua = 150 (the surge is outside both\
         averages)" {
        expect [supply 150e-6 150e-6] {idd_ua   150.0   $tolerance_ua}
    }

    measure_test test_last_window_is_reported_rising \
        "150 uA then 150.6 uA from 35 us (0.4 %, settled): idd_ua is the later 150.6" {
        expect [supply 150e-6 150.6e-6] {idd_ua   150.6   $tolerance_ua}
    }

    measure_test test_last_window_is_reported_falling \
        "150 uA then 149.4 uA from 35 us (0.4 %): idd_ua = 149.4" {
        expect [supply 150e-6 149.4e-6] {idd_ua   149.4   $tolerance_ua}
    }

    measure_test test_rising_current_not_settled_gives_no_figure \
        "150 uA then 151.2 uA (0.8 %): not settled, no idd_ua" {
        expect [supply 150e-6 151.2e-6] {idd_ua absent}
    }

    measure_test test_falling_current_not_settled_gives_no_figure \
        "150 uA then 148.8 uA (0.8 %): no idd_ua" {
        expect [supply 150e-6 148.8e-6] {idd_ua absent}
    }

    measure_test test_offset_gate_gives_no_figure \
        "VOUT - VIN = -12 mV: not running, no idd_ua" {
        expect [supply 150e-6 150e-6 vos -12e-3] {idd_ua absent}
    }

    measure_test test_iref_gate_gives_no_figure \
        "IREF 4.5 uA: no idd_ua" {
        expect [supply 150e-6 150e-6 iref 4.5e-6] {idd_ua absent}
    }

    measure_test test_missing_supply_source_gives_no_figure \
        "AVDD is driven by VDDX, not VDD: no i(vdd), no idd_ua" {
        expect [supply 150e-6 150e-6 -edits {{^VDD  avdd} {VDDX avdd}}] {idd_ua absent}
    }
}

# ---- pdown: current in power-down ----

namespace eval Pdown {
    bench pdown

    proc supply {args} {
        variable bench
        lassign [options {dvpd 0.8e-3 vos 1e-3 iref 10e-6} $args] given edits
        set parameters [list ion 150e-6 imid 2e-6 ipd 0.1e-6 vos [dict get $given vos] \
                            vpd0 0.3 dvpd [dict get $given dvpd] iref [dict get $given iref]]
        return [measures::run_measure $bench pdown_supply.cir -kit 1 -edits $edits \
                    -parameters $parameters]
    }

    proc none {} {
        return [absent {idd_pd_ua vout_pd_mv}]
    }

    measure_test test_known_pd_current_and_vout \
        "2 uA in PD to 34 us, 0.1 uA from 35 us: idd_pd_ua = 0.1 (not the 2 uA before); VOUT\
         0.3 V moving +0.8 mV from 30 to 40 us: vout_pd_mv = 300 + 0.75 x 0.8 = 300.6. IREF is\
         1 nA in PD: the gate reads it at 14 us" {
        expect [supply] {
            idd_pd_ua     0.1     0.002
            vout_pd_mv    300.6   0.01
        }
    }

    measure_test test_vout_falling_in_pd \
        "VOUT moving -0.8 mV from 30 to 40 us: vout_pd_mv = 299.4" {
        expect [supply dvpd -0.8e-3] {
            idd_pd_ua     0.1     0.002
            vout_pd_mv    299.4   0.01
        }
    }

    measure_test test_vout_rising_not_settled_gives_no_figure \
        "VOUT moving +1.5 mV from 30 to 40 us: no figures" {
        expect [supply dvpd 1.5e-3] [none]
    }

    measure_test test_vout_falling_not_settled_gives_no_figure \
        "VOUT moving -1.5 mV from 30 to 40 us: no figures" {
        expect [supply dvpd -1.5e-3] [none]
    }

    measure_test test_offset_before_pd_gives_no_figure \
        "VOUT - VIN = 12 mV before PD: the IP did not run, no figures" {
        expect [supply vos 12e-3] [none]
    }

    measure_test test_iref_before_pd_gives_no_figure \
        "IREF 21 uA before PD: no figures" {
        expect [supply iref 21e-6] [none]
    }

    measure_test test_missing_vout_gives_no_figure \
        "the stimulus drives node vo, not vout: no figures" {
        expect [supply -edits {{^VOUT vout } {VOUT vo }}] [none]
    }
}

# ---- wake and startup: ready_us ----

# ready_us is the later of VOUT's last exit from +-0.6 mV and the AVDD current's last exit
# from +-1 % of their final values, from a start time (the PD edge, or the end of the AVDD
# ramp). In the stimuli a value held 0.9 mV or 1.5 % off and stepped to its final value in
# 10 ns exits at the hold's end + 3.3 ns.
namespace eval Settle {
    variable tolerance_us 0.02    ;# samples at most 10 ns apart at the exit; a wrong band moves it us
    variable exit         3.33e-9
    variable defaults {ov 0.02 dvh 0.9e-3 vos 1e-3 isurge 300e-6 ri 0.015 idf 150e-6 iref 10e-6}
}

# Settle helpers, with hold ends tv and ti counted from the start time
proc settle_helpers {} {
    uplevel 1 {
        proc settle {tv ti args} {
            variable bench
            variable stimulus
            variable defaults
            variable start
            lassign [options $defaults $args] parameters edits
            set from [expr {[dict exists $parameters tramp] ? [dict get $parameters tramp] : $start}]
            dict set parameters tv [expr {$from + $tv}]
            dict set parameters ti [expr {$from + $ti}]
            return [measures::run_measure $bench $stimulus -kit 1 -edits $edits \
                        -parameters $parameters]
        }

        proc ready {t {name ready_us}} {
            variable exit
            variable tolerance_us
            return "$name [expr {($t + $exit) * 1e6}] $tolerance_us"
        }
    }
}

# Cases shared by wake and startup
proc settle_cases {} {
    uplevel 1 {
        measure_test test_vout_settles_last \
            "VOUT held 0.9 mV above to 8 us, the current 1.5 % above to 5 us: ready_us = 8" {
            expect [settle 8e-6 5e-6] [ready 8e-6]
        }

        measure_test test_current_settles_last \
            "VOUT held 0.9 mV below to 5 us, the current 1.5 % below to 11 us: ready_us = 11" {
            expect [settle 5e-6 11e-6 dvh -0.9e-3 ri -0.015] [ready 11e-6]
        }

        measure_test test_band_is_about_final_vout_not_vin \
            "VOUT settles 5 mV above VIN: the band is about VOUT's final value, ready_us = 8" {
            expect [settle 8e-6 5e-6 vos 5e-3] [ready 8e-6]
        }

        measure_test test_vout_inside_band_is_ignored \
            "VOUT held 0.4 mV off (inside +-0.6 mV) to 20 us, the current 1.5 % off to 8 us:\
             ready_us = 8 (a narrower VOUT band would say 20)" {
            expect [settle 20e-6 8e-6 dvh 0.4e-3] [ready 8e-6]
        }

        measure_test test_current_inside_band_is_ignored \
            "the current held 0.5 % off (inside +-1 %) to 20 us, VOUT 0.9 mV off to 8 us:\
             ready_us = 8 (a narrower current band would say 20)" {
            expect [settle 8e-6 20e-6 ri -0.005] [ready 8e-6]
        }

        measure_test test_settled_29_us_after_start \
            "VOUT settles 29 us after the start, 11 us before the run's end: ready_us = 29" {
            expect [settle 29e-6 5e-6] [ready 29e-6]
        }

        measure_test test_vout_still_moving_gives_no_figure \
            "VOUT settles 31 us after the start, within 10 us of the run's end: no ready_us" {
            expect [settle 31e-6 5e-6] {ready_us absent}
        }

        measure_test test_current_still_moving_gives_no_figure \
            "the current settles 31 us after the start: no ready_us" {
            expect [settle 5e-6 31e-6] {ready_us absent}
        }

        measure_test test_offset_gate_high_gives_no_figure \
            "final VOUT - VIN = +12 mV: not a valid state, no ready_us" {
            expect [settle 8e-6 5e-6 vos 12e-3] {ready_us absent}
        }

        measure_test test_offset_gate_low_gives_no_figure \
            "final VOUT - VIN = -12 mV: no ready_us" {
            expect [settle 8e-6 5e-6 vos -12e-3] {ready_us absent}
        }

        measure_test test_iref_low_gives_no_figure \
            "final IREF 4.5 uA: no ready_us" {
            expect [settle 8e-6 5e-6 iref 4.5e-6] {ready_us absent}
        }

        measure_test test_iref_high_gives_no_figure \
            "final IREF 21 uA: no ready_us" {
            expect [settle 8e-6 5e-6 iref 21e-6] {ready_us absent}
        }

        measure_test test_missing_vout_gives_no_figure \
            "the stimulus drives node vo, not vout: no ready_us" {
            expect [settle 8e-6 5e-6 -edits {{^VOUT vout } {VOUT vo }}] {ready_us absent}
        }

        measure_test test_missing_supply_source_gives_no_figure \
            "AVDD is driven by VDDX, not VDD: no AVDD current, no ready_us" {
            expect [settle 8e-6 5e-6 -edits {{^VDD  avdd} {VDDX avdd}}] {ready_us absent}
        }

        measure_test test_missing_iref_device_gives_no_figure \
            "no meter XDUT.VIREF: no ready_us" {
            expect [settle 8e-6 5e-6 -edits $::iref_device_renamed] {ready_us absent}
        }
    }
}

# ---- wake: ready_us from the PD edge ----

namespace eval Wake {
    bench wake
    variable stimulus     wake_settle.cir
    variable start        2e-6
    variable tolerance_us $::Settle::tolerance_us
    variable exit         $::Settle::exit
    variable defaults     [dict merge $::Settle::defaults {vpdo 0.05 ipdo 0.1e-6}]
    settle_helpers
    settle_cases

    measure_test test_nothing_moves_gives_no_figure \
        "VOUT and the current sit at their final values from time 0: no wake-up is seen after\
         the PD edge, no ready_us (not 0)" {
        expect [settle 8e-6 5e-6 vpdo 1.201 ov 0 dvh 0 ipdo 150e-6 isurge 150e-6 ri 0] \
            {ready_us absent}
    }

    measure_test test_control_times_match_deck \
        "the .control section repeats tpd of the Parameters section (2 us)" {
        set tpd [control_time_matches $bench tpd]
        assert_near $tpd $start 1e-12 "wake_settle.cir puts the PD edge at 2 us"
    }
}

# ---- startup: ready_us from the ramp's end ----

namespace eval Startup {
    bench startup
    variable stimulus     startup_settle.cir
    variable start        1e-6
    variable tolerance_us $::Settle::tolerance_us
    variable exit         $::Settle::exit
    variable defaults     [dict merge $::Settle::defaults {tramp 1e-6 isu 0.5e-6}]
    settle_helpers
    settle_cases

    measure_test test_iref_and_start_current \
        "IREF 12.5 uA, XMSU 0.5 uA after a 30 uA kick: iref_ua = 12.5, istart_pct = 4.0" {
        expect [settle 8e-6 5e-6 iref 12.5e-6] "
            iref_ua      12.5   0.001
            istart_pct   4.0    0.01
            [ready 8e-6]
        "
    }

    measure_test test_slow_ramp_counts_from_its_end \
        "a 100 us ramp, VOUT settling 10 us and the current 5 us after it: ready_us = 10" {
        expect [settle 10e-6 5e-6 tramp 100e-6] [ready 10e-6]
    }

    measure_test test_settled_before_ramp_end_is_zero \
        "a 10 us ramp, all settled by 6 us (4 us before its end): ready_us = 0" {
        expect [settle -4e-6 -5e-6 tramp 10e-6] {ready_us   0.0   1e-6}
    }

    measure_test test_iref_gate_still_prints_iref \
        "IREF 4.5 uA: no ready_us, and iref_ua = 4.5 says why" {
        expect [settle 8e-6 5e-6 iref 4.5e-6] {
            ready_us   absent
            iref_ua    4.5   0.001
        }
    }

    measure_test test_missing_start_meter_gives_no_istart \
        "no meter VSUC of XMSU's copy: no istart_pct" {
        expect [settle 8e-6 5e-6 -edits {{^VSUC } {VSUCX }}] {istart_pct absent}
    }

    # ready_from_start_us: the same last exit counted from the ramp's start at time 0

    measure_test test_ready_from_start_counts_from_time_zero \
        "a 100 us ramp, VOUT settling 10 us after it: ready_from_start_us = 110, ready_us = 10\
         (one counted from the other's start would be off by 100)" {
        expect [settle 10e-6 5e-6 tramp 100e-6] "
            [ready 110e-6 ready_from_start_us]
            [ready 10e-6]
        "
    }

    measure_test test_ready_from_start_takes_the_later_exit \
        "the current settles last, 11 us after a 1 us ramp: ready_from_start_us = 12" {
        expect [settle 5e-6 11e-6 dvh -0.9e-3 ri -0.015] "
            [ready 12e-6 ready_from_start_us]
            [ready 11e-6]
        "
    }

    measure_test test_ready_from_start_before_ramp_end_is_not_zero \
        "a 10 us ramp, all settled by 6 us: ready_from_start_us = 6 while ready_us = 0" {
        expect [settle -4e-6 -5e-6 tramp 10e-6] "
            [ready 6e-6 ready_from_start_us]
            ready_us   0.0   1e-6
        "
    }

    measure_test test_ready_from_start_offset_gate_gives_no_figure \
        "final VOUT - VIN = +12 mV: not a valid state, no ready_from_start_us" {
        expect [settle 8e-6 5e-6 vos 12e-3] [absent {ready_from_start_us ready_us}]
    }

    measure_test test_ready_from_start_iref_gate_gives_no_figure \
        "final IREF 21 uA: no ready_from_start_us, and iref_ua = 21 says why" {
        expect [settle 8e-6 5e-6 iref 21e-6] {
            ready_from_start_us   absent
            iref_ua               21.0   0.001
        }
    }

    measure_test test_ready_from_start_still_moving_gives_no_figure \
        "VOUT settles 31 us after the ramp, within 10 us of the run's end: no\
         ready_from_start_us" {
        expect [settle 31e-6 5e-6] [absent {ready_from_start_us ready_us}]
    }
}

# ---- conversion: worst_err_mv ----

namespace eval Conversion {
    bench conversion
    variable tolerance_mv 0.002   ;# the PWL holds each error exactly; a kick is 50 mV

    # small unequal errors of the ten trials (mV), a case sets the worst one
    variable base {0.10 -0.25 0.30 -0.15 0.20 -0.35 0.05 0.40 -0.20 0.15}

    proc trials {args} {
        variable bench
        variable base
        lassign [options [list errors $base vos 1e-3 iref 10e-6] $args] given edits
        set parameters [list vos [dict get $given vos] iref [dict get $given iref] kick 0.05]
        set k 0
        foreach error [dict get $given errors] {
            lappend parameters e$k [expr {$error * 1e-3}]
            incr k
        }
        return [measures::run_measure $bench conversion_trials.cir -kit 1 -edits $edits \
                    -parameters $parameters]
    }

    proc with_error {k error} {
        variable base
        return [lreplace $base $k $k $error]
    }

    measure_test test_worst_in_first_trial \
        "trial 0 ends 0.7 mV below: worst_err_mv = 0.7; VOUT - VIN 1 mV, IREF 10 uA" {
        expect [trials errors [with_error 0 -0.7]] {
            worst_err_mv        0.7    $tolerance_mv
            vout_minus_vin_mv   1.0    0.001
            iref_ua             10.0   0.001
        }
    }

    measure_test test_worst_in_last_trial \
        "trial 9 ends 0.9 mV above: worst_err_mv = 0.9" {
        expect [trials errors [with_error 9 0.9]] {worst_err_mv   0.9   $tolerance_mv}
    }

    measure_test test_worst_in_middle_trial \
        "trial 4 ends 0.8 mV below, later trials smaller: worst_err_mv = 0.8" {
        expect [trials errors [with_error 4 -0.8]] {worst_err_mv   0.8   $tolerance_mv}
    }

    measure_test test_settled_reference_is_before_t0 \
        "VOUT 5 mV above VIN before t0 (errors are about VOUT there, not VIN): 0.4" {
        expect [trials vos 5e-3] {
            worst_err_mv        0.4   $tolerance_mv
            vout_minus_vin_mv   5.0   0.001
        }
    }

    measure_test test_offset_gate_gives_no_figure \
        "VOUT - VIN = 12 mV before t0: no worst_err_mv (vout_minus_vin_mv says 12)" {
        expect [trials vos 12e-3] {
            worst_err_mv        absent
            vout_minus_vin_mv   12.0   0.001
        }
    }

    measure_test test_negative_offset_gate_gives_no_figure \
        "VOUT - VIN = -12 mV before t0: no worst_err_mv" {
        expect [trials vos -12e-3] {worst_err_mv absent}
    }

    measure_test test_iref_low_gives_no_figure \
        "IREF 4.5 uA before t0: no worst_err_mv" {
        expect [trials iref 4.5e-6] {worst_err_mv absent}
    }

    measure_test test_iref_high_gives_no_figure \
        "IREF 21 uA before t0: no worst_err_mv" {
        expect [trials iref 21e-6] {worst_err_mv absent}
    }

    measure_test test_missing_vout_gives_no_figure \
        "the stimulus drives node vo, not vout: no worst_err_mv" {
        expect [trials -edits {{^VOUT vout } {VOUT vo }}] {worst_err_mv absent}
    }

    measure_test test_missing_iref_device_gives_no_figure \
        "no meter XDUT.VIREF: no worst_err_mv" {
        expect [trials -edits $::iref_device_renamed] {worst_err_mv absent}
    }

    measure_test test_control_times_match_deck \
        "the .control section repeats t0 of the Parameters section (30 us, as the case)" {
        set t0 [control_time_matches $bench t0]
        assert_near $t0 30e-6 1e-12 "conversion_trials.cir starts its trials at 30 us"
    }
}

# ---- ibias: IREF, ready, wake ----

namespace eval Ibias {
    bench ibias
    variable tolerance_us 0.005   ;# meas interpolates the band crossing
    variable exit         3.33e-9 ;# after each hold's end
    variable defaults {
        tramp 1e-6  tsettle 20e-6  tpdhigh 10e-6  twake 30e-6  tr0 0.5e-6
        ipre 10e-6  ifin 10.2e-6   dpre 0  dfin 0
        ion 40e-6   imid 5e-6  ipd 0.05e-6  isu0 0.2e-6  isupk 0.8e-6
    }
    variable figures {iref_ua istart_pct ready_us wake_us}

    # tready after time 0, twake after PD falls
    proc reference {tready twake args} {
        variable bench
        variable defaults
        lassign [options $defaults $args] parameters edits
        set release [expr {[dict get $parameters tramp] + [dict get $parameters tsettle]
                           + [dict get $parameters tpdhigh]}]
        dict set parameters tready $tready
        dict set parameters twoke [expr {$release + $twake}]
        return [measures::run_measure $bench ibias_ref.cir -kit 1 -edits $edits \
                    -parameters $parameters]
    }

    proc after_hold {t} {
        variable exit
        return [expr {$t + $exit * 1e6}]
    }

    measure_test test_known_figures \
        "IREF 10 uA before PD, last entry 5 us (first entry 3 us); 10.2 uA at the end, last\
         entry 6 us after PD falls: ready_us = 4 (from the ramp's end at 1 us), wake_us = 6,\
         iref_ua = 10.2; PD current 5 uA then 0.05 uA: ipd_ua = 0.05; XMSU 0.8 uA in the last\
         2 us (2.4 uA before them): istart_pct = 100 x 0.8 / 10.2 = 7.84" {
        expect [reference 5e-6 6e-6] {
            iref_ua      10.2                        0.001
            ready_us     [after_hold 4]              $tolerance_us
            wake_us      [after_hold 6]              $tolerance_us
            ipd_ua       0.05                        0.0005
            istart_pct   [expr {100 * 0.8 / 10.2}]   0.02
        }
    }

    measure_test test_ready_later_than_wake \
        "last entries 12 us (ready_us 11) and 3 us after PD falls (wake_us 3)" {
        expect [reference 12e-6 3e-6] {
            ready_us   [after_hold 11]   $tolerance_us
            wake_us    [after_hold 3]    $tolerance_us
        }
    }

    measure_test test_settled_before_ramp_end_is_zero \
        "a 10 us ramp, IREF settled at 5 us: ready_us = 0; wake_us still 6" {
        expect [reference 5e-6 6e-6 tramp 10e-6] {
            ready_us   0.0              1e-6
            wake_us    [after_hold 6]   $tolerance_us
        }
    }

    measure_test test_still_ramping_at_pd_gives_no_ready \
        "IREF ramps 5 % over the last 2 us before PD: it is 2.5 % off its average when PD\
         rises, so it never stays within 1 %: no ready_us" {
        expect [reference 5e-6 6e-6 dpre 0.05] {ready_us absent}
    }

    measure_test test_still_ramping_at_end_gives_no_wake \
        "IREF ramps 5 % over the last 2 us of the run: no wake_us" {
        expect [reference 5e-6 6e-6 dfin 0.05] {wake_us absent}
    }

    measure_test test_reference_never_starts_gives_no_figure \
        "IREF stays 0: no iref_ua, istart_pct, ready_us or wake_us" {
        expect [reference 5e-6 6e-6 ipre 0 ifin 0] [absent $figures]
    }

    measure_test test_missing_load_source_gives_no_figure \
        "IREF is not read through VLOAD (it is VLOADX): no IREF figure" {
        expect [reference 5e-6 6e-6 -edits {{^vload } {vloadx }}] [absent $figures]
    }

    measure_test test_missing_start_meter_gives_no_istart \
        "no meter vsuc of XMSU's copy: no istart_pct; iref_ua still 10.2" {
        expect [reference 5e-6 6e-6 -edits {{^vsuc } {vsucx }}] {
            istart_pct   absent
            iref_ua      10.2   0.001
        }
    }
}

# ---- ibias_out: compliance ----

namespace eval IbiasOut {
    bench ibias_out
    variable supply     {iref_ua sdc_pct_per_v s100k_pct_per_v}
    variable compliance {iout06_ua iout19_ua compl_pct}

    proc ideal {args} {
        variable bench
        set defaults {ia0 10e-6 sa 0.02 ca 1e-12 ib0 10e-6 b1 0.05 b2 0.0 bump 0.0}
        lassign [options $defaults $args] given edits
        return [measures::run_measure $bench ibias_out_ideal.cir -edits $edits \
                    -parameters [dict merge {vdd 3.3} $given]]
    }

    proc s100k {ia0 sa ca} {
        return [expr {100 * hypot($ia0 * $sa, 2 * acos(-1) * 100e3 * $ca) / $ia0}]
    }

    measure_test test_known_figures_worst_above \
        "A: 10 uA, +2 %/V at DC, 1 pF to AVDD: s100k = |0.2 uA + j 0.628 uA| / 10 uA = 6.59 %/V.\
         B: 10 uA + 5 %/V about 1.2 V: 9.7 uA at 0.6 V, 10.35 uA at 1.9 V, compl_pct 3.5 (the\
         rise to 1.9 V, not the 3.0 fall to 0.6 V)" {
        expect [ideal] {
            iref_ua           10.0                        0.001
            sdc_pct_per_v     2.0                         0.001
            s100k_pct_per_v   [s100k 10e-6 0.02 1e-12]    0.005
            iout06_ua         9.7                         0.001
            iout19_ua         10.35                       0.001
            compl_pct         3.5                         0.001
        }
    }

    measure_test test_worst_below \
        "B: 10 uA - 5 %/V: 10.3 uA at 0.6 V, 9.65 uA at 1.9 V, compl_pct 3.5 (the fall)" {
        expect [ideal b1 -0.05] {
            iout06_ua   10.3    0.001
            iout19_ua   9.65    0.001
            compl_pct   3.5     0.001
        }
    }

    measure_test test_curved_law_worst_at_low_end \
        "B: 10 uA (1 + 0.1 x - 0.5 x^2), x = V - 1.2 V: its top (+0.5 %) is at 1.3 V, -24 % at\
         0.6 V and -17.5 % at 1.9 V: compl_pct = 24, iout06_ua = 7.6, iout19_ua = 8.25" {
        expect [ideal b1 0.1 b2 -0.5] {
            compl_pct   24.0    0.001
            iout06_ua   7.6     0.001
            iout19_ua   8.25    0.001
        }
    }

    measure_test test_worst_inside_the_range \
        "B: 10 uA (1 + 0.01 x) plus a 5 % bump at 1.5 V (50 mV wide): ends -0.6 % and +0.7 %,\
         compl_pct = 5.3 at 1.5 V (a figure of the two ends alone would say 0.7)" {
        expect [ideal b1 0.01 bump 0.05] {
            compl_pct   5.3     0.001
            iout06_ua   9.94    0.001
            iout19_ua   10.07   0.001
        }
    }

    measure_test test_negative_supply_sensitivity \
        "A: -3 %/V at DC, no capacitor: sdc_pct_per_v = -3, s100k_pct_per_v = 3" {
        expect [ideal sa -0.03 ca 0] {
            sdc_pct_per_v     -3.0   0.001
            s100k_pct_per_v    3.0   0.001
        }
    }

    measure_test test_reversed_current_gives_no_compliance \
        "B: 10 uA - 150 %/V: -0.5 uA at 1.9 V (the pin sinks): no compliance figures; A's\
         figures still there" {
        expect [ideal b1 -1.5] "
            [absent $compliance]
            iref_ua   10.0   0.001
        "
    }

    measure_test test_current_reversing_inside_range_gives_no_compliance \
        "B: a -15 uA dip at 1.5 V (IREF -4.85 uA there, positive at both ends): no compliance\
         figures" {
        expect [ideal bump -1.5] [absent $compliance]
    }

    measure_test test_reference_not_running_gives_no_figure \
        "A and B 0.5 uA (below a tenth of 10 uA): no figure at all" {
        expect [ideal ia0 0.5e-6 ib0 0.5e-6] [absent [concat $supply $compliance]]
    }

    measure_test test_missing_pin_source_gives_no_compliance \
        "no source VPIN (the pin is held by VPINX): no compliance figures" {
        expect [ideal -edits {{^vpin } {vpinx }}] [absent $compliance]
    }

    measure_test test_missing_load_source_gives_no_supply_figure \
        "no source VLOADA (it is VLOADX): no supply figures" {
        expect [ideal -edits {{^vloada } {vloadx }}] [absent $supply]
    }
}

# ---- ls: level shifter delay, current and default ----

namespace eval Ls {
    bench ls
    variable tolerance_ns  0.01    ;# PWL edges, crossings exact; the edges differ by 1 ns or more
    variable tolerance_ua  1e-5
    variable tolerance_pct 0.01
    variable delays   {delay_run_ns delay_pd_ns ls_delay_ns}
    variable currents {idd_run_ua idd_pd_ua ls_idd_ua}
    variable defaults {default_up_pct default_lost_pct ls_default_pct}

    proc edges {args} {
        variable bench
        set given {up 99 lost 98 drun 1.2e-9 dpd 2.5e-9 lrun 0 lpd 1 irun 60e-9 ipd 5e-12}
        lassign [options $given $args] parameters edits
        return [measures::run_measure $bench ls_edges.cir -deck 1 -edits $edits \
                    -parameters [dict merge {vdd 3.0 dvdd 1.08} $parameters]]
    }

    measure_test test_power_down_edge_is_slower \
        "PD falls 1.2 ns after IN's run edge, rises 2.5 ns after its power-down edge:\
         ls_delay_ns = 2.5; 60 nA running, 5 pA in power-down: ls_idd_ua = 0.06; PD dips to\
         99 % after the ramp and is 98 % 10 us after DVDD fell: ls_default_pct = 98" {
        expect [edges] {
            delay_run_ns       1.2       $tolerance_ns
            delay_pd_ns        2.5       $tolerance_ns
            ls_delay_ns        2.5       $tolerance_ns
            idd_run_ua         0.06      $tolerance_ua
            idd_pd_ua          5e-6      $tolerance_ua
            ls_idd_ua          0.06      $tolerance_ua
            default_up_pct     99.0      $tolerance_pct
            default_lost_pct   98.0      $tolerance_pct
            ls_default_pct     98.0      $tolerance_pct
        }
    }

    measure_test test_run_edge_is_slower \
        "PD falls 3 ns after the run edge and rises 1 ns after the power-down edge:\
         ls_delay_ns = 3" {
        expect [edges drun 3e-9 dpd 1e-9] {
            delay_run_ns   3.0   $tolerance_ns
            delay_pd_ns    1.0   $tolerance_ns
            ls_delay_ns    3.0   $tolerance_ns
        }
    }

    measure_test test_power_down_current_is_larger \
        "10 pA running, 80 nA in power-down (each after a 5 uA surge outside its window):\
         ls_idd_ua = 0.08" {
        expect [edges irun 10e-12 ipd 80e-9] {
            idd_run_ua   1e-5    $tolerance_ua
            idd_pd_ua    0.08    $tolerance_ua
            ls_idd_ua    0.08    $tolerance_ua
        }
    }

    measure_test test_ramp_default_is_lower \
        "PD dips to 93 % after the ramp (it is lower still while AVDD ramps, before tramp),\
         98 % after DVDD fell: ls_default_pct = 93" {
        expect [edges up 93] {
            default_up_pct     93.0   $tolerance_pct
            default_lost_pct   98.0   $tolerance_pct
            ls_default_pct     93.0   $tolerance_pct
        }
    }

    measure_test test_lost_default_is_lower \
        "PD 99.5 % after the ramp, 85 % 10 us after DVDD fell: ls_default_pct = 85" {
        expect [edges up 99.5 lost 85] {
            default_up_pct     99.5   $tolerance_pct
            default_lost_pct   85.0   $tolerance_pct
            ls_default_pct     85.0   $tolerance_pct
        }
    }

    measure_test test_pd_not_falling_gives_no_delay \
        "PD only falls to 60 % on the run edge (it falls fully at the next run edge, 20 us\
         later): no delays; the other figures stay" {
        expect [edges lrun 0.6] "
            [absent $delays]
            ls_idd_ua        0.06   $tolerance_ua
            ls_default_pct   98.0   $tolerance_pct
        "
    }

    measure_test test_pd_not_rising_gives_no_delay \
        "PD only rises to 40 % on the power-down edge: no delays" {
        expect [edges lpd 0.4] [absent $delays]
    }

    measure_test test_missing_shifter_supply_gives_no_current \
        "the shifter's supply is VDDX, not VDDL: no currents; the delays stay" {
        expect [edges -edits {{^VDDL avddl} {VDDX avddl}}] "
            [absent $currents]
            ls_delay_ns   2.5   $tolerance_ns
        "
    }

    measure_test test_missing_pd_gives_no_figure \
        "the stimulus drives and loads node pdx, not pd: no delays and no defaults" {
        expect [edges -edits {{^VPD  pd } {VPD  pdx } {^RL   pd } {RL   pdx }}] \
            [absent [concat $delays $defaults]]
    }

    measure_test test_missing_in_gives_no_delay \
        "the stimulus drives node inx, not in: no delays" {
        expect [edges -edits {{^VIN  in } {VIN  inx }}] [absent $delays]
    }
}

# ---- ls_cell: level shifter alone, delay into its PD load ----

namespace eval LsCell {
    bench ls_cell
    variable tolerance_ns 0.01    ;# PWL edges, crossings exact; supplies off nominal (3.0, 1.08 V)
    variable delays {delay_run_ns delay_pd_ns ls_delay_ns}

    proc edges {args} {
        variable bench
        set given {drun 1.2e-9 dpd 2.5e-9 lrun 0 lpd 1 tstall 1}
        lassign [options $given $args] parameters edits
        return [measures::run_measure $bench ls_cell_edges.cir -deck 1 -edits $edits \
                    -parameters [dict merge {vdd 3.0 dvdd 1.08} $parameters]]
    }

    # A time of the deck's Parameters section
    proc deck_time {name} {
        variable bench
        set parameters [measures::deck_parameters $bench]
        assert {[dict exists $parameters $name]} ".param $name missing from benches/$bench.sp"
        return [dict get $parameters $name]
    }

    # A run whose transient stalls: its error, whose tail holds the output
    proc stopped {args} {
        if {![catch {edges {*}$args} message]} {
            error "the run finished: [dict get $message figures]"
        }
        if {![string match "ngspice did not finish*" $message]
            || ![string match -nocase "*timestep too small*" $message]} {
            error "not stopped by the stall: $message"
        }
        return $message
    }

    measure_test test_power_down_edge_is_slower \
        "PD falls 1.2 ns after IN's run edge, rises 2.5 ns after its power-down edge:\
         ls_delay_ns = 2.5" {
        expect [edges] {
            delay_run_ns   1.2   $tolerance_ns
            delay_pd_ns    2.5   $tolerance_ns
            ls_delay_ns    2.5   $tolerance_ns
        }
    }

    measure_test test_run_edge_is_slower \
        "PD falls 3 ns after the run edge and rises 1 ns after the power-down edge:\
         ls_delay_ns = 3" {
        expect [edges drun 3e-9 dpd 1e-9] {
            delay_run_ns   3.0   $tolerance_ns
            delay_pd_ns    1.0   $tolerance_ns
            ls_delay_ns    3.0   $tolerance_ns
        }
    }

    measure_test test_pd_read_at_half_avdd \
        "PD swings between 40 % and 100 % of AVDD: it crosses AVDD/2 5/6 into its 1 ns fall\
         and 1/6 into its rise, delays 1.2 + 1/3 and 2.5 - 1/3 ns" {
        expect [edges lrun 0.4] {
            delay_run_ns   [expr {1.2 + 1.0 / 3}]   $tolerance_ns
            delay_pd_ns    [expr {2.5 - 1.0 / 3}]   $tolerance_ns
            ls_delay_ns    [expr {2.5 - 1.0 / 3}]   $tolerance_ns
        }
    }

    measure_test test_pd_not_falling_gives_no_delay \
        "PD only falls to 60 % on the run edge: no delays" {
        expect [edges lrun 0.6] [absent $delays]
    }

    measure_test test_pd_not_rising_gives_no_delay \
        "PD only rises to 40 % on the power-down edge: no delays" {
        expect [edges lpd 0.4] [absent $delays]
    }

    measure_test test_pd_falling_after_the_next_in_edge_gives_no_delay \
        "PD falls only 0.2 us after IN's power-down edge and rises 1 us after it: no delays" {
        set late [expr {[deck_time toff] - [deck_time ton] + 0.2e-6}]
        expect [edges drun $late dpd 1e-6] [absent $delays]
    }

    measure_test test_pd_falling_before_in_gives_no_delay \
        "PD falls 0.2 us before IN's run edge (inside the 0.5 us window): no delays" {
        expect [edges drun -0.2e-6] [absent $delays]
    }

    measure_test test_pd_rising_before_in_gives_no_delay \
        "PD rises 0.2 us before IN's power-down edge (inside the 0.5 us window): no delays" {
        expect [edges dpd -0.2e-6] [absent $delays]
    }

    measure_test test_stopped_transient_is_refused \
        "the transient stops ('timestep too small') 3 us after the power-down edge, before\
         tend and after both PD edges: ngspice exits non-zero and the run is no result" {
        stopped tstall [expr {[deck_time toff] + 3e-6}]
    }

    measure_test test_stop_before_pd_rises_gives_no_delay \
        "PD rises 1 us after the power-down edge and the transient stops 0.5 us after that\
         edge: the run is refused and the deck printed no delay" {
        set message [stopped dpd 1e-6 tstall [expr {[deck_time toff] + 0.5e-6}]]
        assert {[string match "*no delays*" $message]} \
            "the deck's .control section did not report after the stop:\n$message"
        foreach name $delays {
            assert {![regexp -line "^\\s*$name\\s*=" $message]} \
                "$name printed by a stopped run:\n$message"
        }
    }

    measure_test test_missing_pd_gives_no_delay \
        "the stimulus drives and loads node pdx, not pd: no delays" {
        expect [edges -edits {{^VPD  pd } {VPD  pdx } {^RL   pd } {RL   pdx }}] [absent $delays]
    }

    measure_test test_missing_in_gives_no_delay \
        "the stimulus drives node inx, not in: no delays" {
        expect [edges -edits {{^VIN  in } {VIN  inx }}] [absent $delays]
    }
}

# ---- nodvdd: AVDD current with DVDD absent ----

namespace eval Nodvdd {
    bench nodvdd
    variable tolerance_ua 1e-4    ;# the 10 ns step between ia and ib moves the average 0.1 %
    variable states {vout_nodvdd_mv pd_nodvdd_pct}

    # tramp, when given, replaces the deck's own
    proc supply {args} {
        variable bench
        set ramp {}
        if {[dict exists $args tramp]} {
            set ramp [list tramp [dict get $args tramp]]
            set args [dict remove $args tramp]
        }
        lassign [options {isurge 5e-6 ia 0.3e-6 ib 0.3e-6 vo 50e-6 ppd 100} $args] given edits
        return [measures::run_measure $bench nodvdd_supply.cir -deck 1 -edits $edits \
                    -parameters [dict merge {vdd 3.6} $ramp $given]]
    }

    measure_test test_known_current_vout_and_pd \
        "5 uA to 24 us past the ramp, 0.3 uA after: idd_nodvdd_ua = 0.3; VOUT 0.05 mV, PD at\
         100 %" {
        expect [supply] {
            idd_nodvdd_ua    0.3     $tolerance_ua
            vout_nodvdd_mv   0.05    1e-6
            pd_nodvdd_pct    100.0   1e-4
        }
    }

    measure_test test_current_is_the_window_average \
        "0.1 uA for the first half of the last 5 us, 0.5 uA for the second, a 10 ns step between:\
         idd_nodvdd_ua = 0.3 less 0.1 % of 0.4, 0.2996 (the final value would say 0.5)" {
        expect [supply ia 0.1e-6 ib 0.5e-6] {idd_nodvdd_ua   0.2996   $tolerance_ua}
    }

    measure_test test_slow_ramp_window_follows_the_ramp \
        "a 100 us ramp, 5 uA to 24 us past its end, 0.3 uA after: idd_nodvdd_ua = 0.3\
         (a window fixed at 25 to 30 us would read the surge)" {
        expect [supply tramp 100e-6] {idd_nodvdd_ua   0.3   $tolerance_ua}
    }

    measure_test test_pd_partly_low_is_printed \
        "PD at 40 % of AVDD: pd_nodvdd_pct = 40" {
        expect [supply ppd 40] {pd_nodvdd_pct   40.0   1e-4}
    }

    measure_test test_missing_supply_source_gives_no_current \
        "AVDD is driven by VDDX, not VDD: no idd_nodvdd_ua; VOUT and PD stay" {
        expect [supply -edits {{^VDD  avdd} {VDDX avdd}}] {
            idd_nodvdd_ua    absent
            vout_nodvdd_mv   0.05    1e-6
        }
    }

    measure_test test_missing_pd_gives_no_state \
        "the stimulus drives node pdx, not pd: no VOUT or PD figure; the current stays" {
        expect [supply -edits {{^VPD  pd } {VPD  pdx }}] "
            [absent $states]
            idd_nodvdd_ua   0.3   $tolerance_ua
        "
    }
}

# ---- wake_logic: ready against VOUT with the controller acting ----

namespace eval WakeLogic {
    bench wake_logic
    variable tolerance_us 0.012   ;# samples at most 10 ns apart; a wrong band or edge moves it 0.5 us
    variable defaults {
        dvh 0.9e-3 vos0 1e-3 vos1 -0.2e-3 vos2 1e-3 vos3 -0.2e-3
        tv0 2.5e-6 tv1 1.0e-6 tv2 1.5e-6 tv3 2.2e-6
        tr0 4.1e-6 tr1 4.0e-6 tr2 4.05e-6 tr3 4.05e-6 td1 60e-9 td2 60e-9 tg 1e-6 ag 0
        iref0 10e-6 iref1 6e-6 iref2 10e-6 iref3 6e-6
    }
    variable names {ready_margin_us change_down_margin_us change_up_margin_us wake_change_margin_us}

    proc spans {args} {
        variable bench
        variable defaults
        set mode {}
        if {[dict exists $args lp]} {
            set mode [list lp [dict get $args lp]]
            set args [dict remove $args lp]
        }
        lassign [options $defaults $args] given edits
        return [measures::run_measure $bench wake_logic_spans.cir -deck 1 -edits $edits \
                    -parameters [dict merge {vdd 3.0 dvdd 1.08} $mode $given]]
    }

    # the wake starts at ten, the changes twake and tchange after; the second wake toff after
    # the third span's end
    proc start {span} {
        variable bench
        set parameters [measures::deck_parameters $bench]
        set time [dict get $parameters ten]
        if {$span > 0} {
            set time [expr {$time + [dict get $parameters twake]}]
        }
        if {$span > 1} {
            set time [expr {$time + [dict get $parameters tchange]}]
        }
        if {$span > 2} {
            set time [expr {$time + [dict get $parameters tchange] + [dict get $parameters toff]}]
        }
        return $time
    }

    measure_test test_known_margins \
        "VOUT settles 2.5, 1.0, 1.5 and 2.2 us into the spans, ready rises 4.1, 4.0, 4.05 and\
         4.05 us in: ready_margin_us = 1.6, change_down_margin_us = 3.0, change_up_margin_us =\
         2.55, wake_change_margin_us = 1.85" {
        expect [spans] {
            ready_margin_us         1.6    $tolerance_us
            change_down_margin_us   3.0    $tolerance_us
            change_up_margin_us     2.55   $tolerance_us
            wake_change_margin_us   1.85   $tolerance_us
        }
    }

    measure_test test_low_power_start_swaps_the_changes \
        "lp = 1 (IREF 6, 10, 6, 10 uA): the first change is up, the second down, the second wake\
         ends in normal mode" {
        expect [spans lp 1 iref0 6e-6 iref1 10e-6 iref2 6e-6 iref3 10e-6 vos1 1e-3 vos0 -0.2e-3 \
                    vos2 -0.2e-3 vos3 1e-3] {
            ready_margin_us         1.6    $tolerance_us
            change_up_margin_us     3.0    $tolerance_us
            change_down_margin_us   2.55   $tolerance_us
            wake_change_margin_us   1.85   $tolerance_us
        }
    }

    measure_test test_early_ready_in_the_second_wake_is_negative \
        "ready 1.6 us into the second wake, VOUT settles at 2.2 us: wake_change_margin_us = -0.6" {
        expect [spans tr3 1.6e-6] {
            ready_margin_us         1.6    $tolerance_us
            wake_change_margin_us  -0.6    $tolerance_us
        }
    }

    measure_test test_second_wake_ends_in_the_other_mode \
        "lp = 0, IREF 15 uA at the second wake's end, above LP's 12 uA: no wake_change_margin_us" {
        expect [spans iref3 15e-6] {
            ready_margin_us         1.6    $tolerance_us
            wake_change_margin_us   absent
        }
    }

    measure_test test_early_ready_in_a_change_is_negative \
        "ready back 0.5 us into the change to low power, VOUT settles at 1.0 us:\
         change_down_margin_us = -0.5" {
        expect [spans tr1 0.5e-6] {
            ready_margin_us         1.6    $tolerance_us
            change_down_margin_us  -0.5    $tolerance_us
            change_up_margin_us     2.55   $tolerance_us
        }
    }

    measure_test test_band_is_about_each_final_vout \
        "VOUT settles 5 mV above VIN in the second span: its margin stays 3.0" {
        expect [spans vos1 5e-3] {change_down_margin_us   3.0   $tolerance_us}
    }

    measure_test test_ready_not_falling_gives_no_figure \
        "ready falls 1 us into the second span, not within 0.2 us: no change_down_margin_us" {
        expect [spans td1 1e-6] {
            ready_margin_us         1.6    $tolerance_us
            change_down_margin_us   absent
            change_up_margin_us     2.55   $tolerance_us
        }
    }

    measure_test test_ready_twice_gives_no_figure \
        "a 20 ns ready pulse 2 us into the third span, after its fall: no change_up_margin_us" {
        expect [spans tg [expr {[start 2] + 2e-6}] ag 1.08] {
            ready_margin_us         1.6    $tolerance_us
            change_up_margin_us     absent
        }
    }

    measure_test test_early_pulse_in_the_wake_gives_no_figure \
        "a 20 ns ready pulse 1 us after en: no ready_margin_us" {
        expect [spans tg [expr {[start 0] + 1e-6}] ag 1.08] {ready_margin_us absent}
    }

    measure_test test_ready_never_rises_gives_no_figure \
        "ready rises again only after the third span's end: no change_up_margin_us" {
        expect [spans tr2 20e-6] {change_up_margin_us absent}
    }

    measure_test test_vout_still_moving_gives_no_figure \
        "VOUT settles 1.5 us before the second span's end (less than 2 us): no\
         change_down_margin_us" {
        set span [expr {[start 2] - [start 1]}]
        expect [spans tv1 [expr {$span - 1.5e-6}]] {change_down_margin_us absent}
    }

    measure_test test_vout_not_moving_gives_no_figure \
        "VOUT at its final value through both changes: no change figures (not a margin from the\
         span's start)" {
        expect [spans dvh 0 vos0 0 vos1 0 vos2 0] {
            change_down_margin_us   absent
            change_up_margin_us     absent
        }
    }

    measure_test test_offset_gate_gives_no_figure \
        "final VOUT - VIN = +12 mV in the wake: no ready_margin_us" {
        expect [spans vos0 12e-3] {
            ready_margin_us         absent
            change_down_margin_us   3.0    $tolerance_us
        }
    }

    measure_test test_iref_window_follows_the_mode \
        "IREF 15 uA in the low-power span (in the normal window, above LP's 12 uA), 2.5 uA in the\
         last: no change figures" {
        expect [spans iref1 15e-6 iref2 2.5e-6] {
            ready_margin_us         1.6    $tolerance_us
            change_down_margin_us   absent
            change_up_margin_us     absent
        }
    }

    measure_test test_missing_vout_gives_no_figure \
        "the stimulus drives node vo, not vout: no figures" {
        expect [spans -edits {{^VOUT vout } {VOUT vo }}] [absent $names]
    }

    measure_test test_missing_ready_gives_no_figure \
        "the stimulus drives node rdy, not ready: no figures" {
        expect [spans -edits {{^VGLI ready } {VGLI rdy }}] [absent $names]
    }

    measure_test test_missing_iref_device_gives_no_figure \
        "no meter XDUT.VIREF: no figures" {
        expect [spans -edits $::iref_device_renamed] [absent $names]
    }
}

# ---- lp_change: recovery after a change of mode while running ----

namespace eval LpChange {
    bench lp_change
    variable tolerance_us 0.06    ;# 50 ns steps; a wrong band or edge moves it 0.5 us
    variable defaults {
        dvh 0.9e-3 vos0 -0.2e-3 vos1 1e-3 tv0 1e-6 tv1 2e-6 dih 0.02 id0 90e-6 id1 220e-6
        ti0 3e-6 ti1 0.5e-6 iref0 6e-6 iref1 10e-6
    }
    variable names {change_down_us change_up_us}

    proc spans {args} {
        variable bench
        variable defaults
        set mode {}
        if {[dict exists $args lp]} {
            set mode [list lp [dict get $args lp]]
            set args [dict remove $args lp]
        }
        lassign [options $defaults $args] given edits
        return [measures::run_measure $bench lp_change_spans.cir -deck 1 -edits $edits \
                    -parameters [dict merge {vdd 3.3} $mode $given]]
    }

    measure_test test_known_recoveries \
        "into LP the current settles last (3 us after VOUT's 1 us), out of it VOUT (2 us after the\
         current's 0.5 us): change_down_us = 3, change_up_us = 2" {
        expect [spans] {
            change_down_us   3.0   $tolerance_us
            change_up_us     2.0   $tolerance_us
        }
    }

    measure_test test_low_power_start_swaps_the_names \
        "lp = 1: the first span is the change to normal (IREF 10 uA), the second to LP (6 uA)" {
        expect [spans lp 1 iref0 10e-6 iref1 6e-6] {
            change_up_us     3.0   $tolerance_us
            change_down_us   2.0   $tolerance_us
        }
    }

    measure_test test_band_is_about_each_final_vout \
        "VOUT settles 5 mV above VIN after the change to LP: change_down_us stays 3" {
        expect [spans vos0 5e-3] {change_down_us   3.0   $tolerance_us}
    }

    measure_test test_small_current_step_is_ignored \
        "the current 0.5 % off until it steps (inside +-1 %): VOUT alone counts, 1 and 2 us" {
        expect [spans dih 0.005] {
            change_down_us   1.0   $tolerance_us
            change_up_us     2.0   $tolerance_us
        }
    }

    measure_test test_still_moving_gives_no_figure \
        "the current settles 8 us before the first span's end (less than 10 us): no change_down_us" {
        set span [expr {[dict get [measures::deck_parameters $bench] tspan]}]
        expect [spans ti0 [expr {$span - 8e-6}]] {
            change_down_us   absent
            change_up_us     2.0   $tolerance_us
        }
    }

    measure_test test_nothing_moving_gives_no_figure \
        "VOUT and the current at their final values throughout: no figures" {
        expect [spans dvh 0 dih 0 vos0 0 vos1 0 id0 200e-6 id1 200e-6] [absent $names]
    }

    measure_test test_iref_window_follows_the_mode \
        "IREF 15 uA in LP (above its 12 uA), 4 uA in normal mode (below 5 uA): no figures" {
        expect [spans iref0 15e-6 iref1 4e-6] [absent $names]
    }

    measure_test test_offset_gate_gives_no_figure \
        "final VOUT - VIN = -12 mV after the change to normal: no change_up_us" {
        expect [spans vos1 -12e-3] {
            change_down_us   3.0   $tolerance_us
            change_up_us     absent
        }
    }

    measure_test test_missing_vout_gives_no_figure \
        "the stimulus drives node vo, not vout: no figures" {
        expect [spans -edits {{^VOUT vout } {VOUT vo }}] [absent $names]
    }

    measure_test test_missing_supply_gives_no_figure \
        "the supply source is VDDX, not VDD: no figures" {
        expect [spans -edits {{^VDD  avdd} {VDDX avdd}}] [absent $names]
    }

    measure_test test_missing_iref_device_gives_no_figure \
        "no meter XDUT.VIREF: no figures" {
        expect [spans -edits $::iref_device_renamed] [absent $names]
    }
}

# ---- noise: output noise and the reference's share ----

namespace eval Noise {
    bench noise

    # tests/cases/noise_rc.cir: branch b (10 MOhm on 1 nF) carries almost all the noise,
    # branch a (the six rppd on 1 uF) adds kT/1uF; 27 C, 0.1 Hz to 100 MHz
    variable kt   [expr {1.380649e-23 * 300.15}]
    variable rb   10e6
    variable cb   1e-9
    variable ca   1e-6
    variable fb   [expr {1 / (2 * acos(-1) * 10e6 * 1e-9)}]

    proc lorentz {from to} {
        variable fb
        return [expr {$fb * (atan($to / $fb) - atan($from / $fb))}]
    }

    proc spot_nv {f} {
        variable kt
        variable rb
        variable fb
        return [expr {sqrt(4 * $kt * $rb / (1 + ($f / $fb) ** 2)) * 1e9}]
    }

    proc rc {args} {
        variable bench
        lassign [options {iref 10e-6 gain_a 1 lp 0} $args] parameters edits
        return [measures::run_measure $bench noise_rc.cir -kit 1 -parameters $parameters \
                    -edits $edits]
    }

    variable power [expr {4 * $kt * $rb * [lorentz 0.1 100e6] + $kt / $ca}]

    measure_test test_kt_over_c \
        "kT/C: 1 nF and 1 uF give 2.035 uVrms, 10 MOhm white to 15.9 Hz" {
        expect [rc] {
            vn_uvrms       [expr {sqrt($power) * 1e6}]                           0.01
            vn_lf_uvrms    [expr {sqrt(4 * $kt * $rb * [lorentz 0.1 10]) * 1e6}] 0.005
            spot_1k_nv     [spot_nv 1e3]                                          0.03
            spot_100k_nv   [spot_nv 1e5]                                          0.0005
        }
    }

    measure_test test_lp_window \
        "IREF 15 uA runs in normal mode (5 to 20 uA) but not in LP (3 to 12 uA); 10 uA runs in LP" {
        expect [rc iref 15e-6] {vn_uvrms [expr {sqrt($power) * 1e6}] 0.01}
        expect [rc iref 15e-6 lp 1] [absent {vn_uvrms vn_lf_uvrms spot_1k_nv spot_100k_nv}]
        expect [rc iref 10e-6 lp 1] {vn_uvrms [expr {sqrt($power) * 1e6}] 0.01}
    }

    measure_test test_reference_stopped_gives_no_figure \
        "IREF 1 uA: the reference has not started, no figure" {
        expect [rc iref 1e-6] [absent {vn_uvrms vn_lf_uvrms spot_1k_nv spot_100k_nv}]
    }

    measure_test test_follower_off_gives_no_figure \
        "VOUT 20 mV from VIN: no figure" {
        expect [rc -edits {{^EB   c 0 b 0 1} {EB   c d b 0 1
VOFF d 0 20m}}] [absent {vn_uvrms vn_lf_uvrms spot_1k_nv spot_100k_nv}]
    }

    measure_test test_silent_reference_still_gives_figures \
        "the rppd's noise does not reach VOUT: the figures are the 10 MOhm's alone, since no\
         device of the drawn reference is read by name" {
        expect [rc gain_a 0] {
            vn_uvrms       [expr {sqrt(4 * $kt * $rb * [lorentz 0.1 100e6]) * 1e6}] 0.01
        }
    }

    measure_test test_renamed_resistor_still_gives_figures \
        "R0 renamed (a drawn reference's flat names): the figures do not depend on it" {
        expect [rc -edits {{^XR0  IN} {XRX  IN}}] {
            vn_uvrms       [expr {sqrt($power) * 1e6}]                           0.01
        }
    }

    measure_test test_negative_noise_gives_no_figure \
        "-0.1 Ohm in VOUT's path: negative noise power outweighs the rest above 160 kHz, no figure" {
        expect [rc -edits {{^EB   c 0 b 0 1} {EB   c d b 0 1
EN   d 0 e 0 1
RN   e 0 -0.1}}] [absent {vn_uvrms vn_lf_uvrms spot_1k_nv spot_100k_nv}]
    }
}

# ---- iref: the drawn reference alone ----

namespace eval Iref {
    bench iref

    proc load {args} {
        variable bench
        lassign [options {i0 8e-6 ip 30e-6 ifin 10.2e-6 dfin 0 tstall 1} $args] parameters edits
        return [measures::run_measure $bench iref_load.cir -deck 1 -edits $edits \
                    -parameters $parameters]
    }

    measure_test test_average_over_last_two_us \
        "IREF 8 uA, a 30 uA pulse 3 us before the end, 10.2 uA over the last 2 us: iref_ua = 10.2" {
        expect [load] {iref_ua 10.2 0.001}
    }

    measure_test test_ramp_in_window \
        "IREF ramping from 10.2 uA by 2 % over the last 2 us: iref_ua is its mean, 10.302" {
        expect [load dfin 0.02] {iref_ua 10.302 0.001}
    }

    measure_test test_reversed_current_gives_no_figure \
        "IREF -10 uA (out of the load): no iref_ua" {
        expect [load i0 -8e-6 ifin -10e-6] [absent {iref_ua}]
    }

    measure_test test_stopped_transient_is_refused \
        "the transient stops ('timestep too small') 1 us before the end: the run is no result\
         and prints no iref_ua" {
        if {![catch {load tstall 20e-6} message]} {
            error "the run finished: [dict get $message figures]"
        }
        assert {[string match "ngspice did not finish*" $message]
                && [string match -nocase "*timestep too small*" $message]} \
            "not stopped by the stall: $message"
        assert {![regexp -line {^\s*iref_ua\s*=} $message]} "iref_ua printed by a stopped run"
    }

    measure_test test_missing_meter_gives_no_figure \
        "no VIREF: no iref_ua" {
        set failed [catch {load -edits {{^VIREF a  ld 0} {RIREF a  ld 1}}} run]
        if {!$failed} {
            expect $run [absent {iref_ua}]
        }
    }
}

# ---- kick_macro: the kick on the macro, the kick's measures ----

namespace eval KickMacro {
    bench kick_macro

    measure_test test_same_measures_as_kick \
        "benches/kick_macro.sp measures with the same .control section as kick.sp,\
         so every kick case covers it" {
        assert {[measures::control_section kick_macro] eq [measures::control_section kick]} \
            "the .control sections of kick_macro.sp and kick.sp differ"
    }

    measure_test test_up_kick_is_worse \
        "kick 1 out until 100 ns, kick 2 until 150 ns through kick_macro's own section:\
         settle_ns = 150" {
        variable bench
        set parameters {v0 1.2 v1 1.2 v2 1.2 a1 -0.2 a2 0.2 b1 0 b2 0 y1 60e-9 y2 60e-9
                        e1 0 e2 0 x1 100e-9 x2 150e-9}
        expect [measures::run_measure $bench kick_clean.cir -parameters $parameters] {
            settle_dn_ns   100   0.5
            settle_up_ns   150   0.5
            settle_ns      150   0.5
        }
    }
}

# ---- psrr_macro: the macro's supply rejection, gated by its running current ----

namespace eval PsrrMacro {
    bench psrr_macro

    proc paths {args} {
        variable bench
        lassign [options {vos 1e-3 idd 220e-6 gd 0.01 fd 1e6 gs 0.1 fs 300e3 lp 0} $args] \
            parameters edits
        return [measures::run_measure $bench psrr_macro_paths.cir -kit 1 -deck 1 -edits $edits \
                    -parameters $parameters]
    }

    proc truth {args} {
        return [::Psrr::truth {*}$args]
    }

    measure_test test_known_first_order_paths \
        "psrr_macro's own section on psrr_paths' AC paths: 60.04 and 43.01 dB from AVDD,\
         20.46 and 30.83 dB from AVSS" {
        expect [paths] [truth]
    }

    measure_test test_other_corners \
        "AVDD: 0.003 x high-pass at 200 kHz; AVSS: 0.02 x low-pass at 2 MHz" {
        expect [paths gd 0.003 fd 200e3 gs 0.02 fs 2e6] [truth gd 0.003 fd 200e3 gs 0.02 fs 2e6]
    }

    measure_test test_offset_above_gate_gives_no_figure \
        "VOUT - VIN = +12 mV: not the running operating point, no figure; -9 mV gives figures" {
        expect [paths vos 12e-3] [::Psrr::none]
        expect [paths vos -9e-3] [truth]
    }

    measure_test test_current_window_normal \
        "normal mode, running current 220 uA: 105 uA and 450 uA give no figure, 115 uA and\
         430 uA do" {
        expect [paths idd 105e-6] [::Psrr::none]
        expect [paths idd 450e-6] [::Psrr::none]
        expect [paths idd 115e-6] [truth]
        expect [paths idd 430e-6] [truth]
    }

    measure_test test_current_window_lp \
        "LP, running current 89 uA: 89 uA gives figures; 40 uA, 190 uA and normal mode's\
         220 uA (above twice 89 uA) give none" {
        expect [paths lp 1 idd 89e-6] [truth]
        expect [paths lp 1 idd 40e-6] [::Psrr::none]
        expect [paths lp 1 idd 190e-6] [::Psrr::none]
        expect [paths lp 1 idd 220e-6] [::Psrr::none]
    }

    measure_test test_missing_vout_gives_no_figure \
        "the stimulus drives node vo, not vout: no figure" {
        expect [paths -edits {{^EOUT vout } {EOUT vo }}] [::Psrr::none]
    }

    measure_test test_missing_supply_source_gives_no_figure \
        "no source VDD (AVDD from a source of another name): its current cannot be read, no figure" {
        set failed [catch {paths -edits {{^VDD  avdd} {VDDX avdd}}} run]
        if {!$failed} {
            expect $run [::Psrr::none]
        }
    }
}

# ---- every deck is covered ----

namespace eval Coverage {
    measure_test test_every_bench_has_measurement_tests \
        "each benches/*.sp has a namespace here that names it as its bench" {
        set missing {}
        foreach deck [glob -nocomplain -directory [file join $measures::root benches] *.sp] {
            set name [file rootname [file tail $deck]]
            if {$name ni $::covered_benches} {
                lappend missing $name
            }
        }
        assert {$missing eq {}} "benches without tests: [lsort $missing]"
    }
}

# ---- summary ----

if {$words eq {}} {
    report::note_listed_not_run
}
report::finish
