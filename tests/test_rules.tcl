# ------------------------------------------------------------------------------
# test_rules.tcl: tests of layout/rule_check.py on generated layouts
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] report.tcl]

# ---- setting ----

namespace eval rules {
    variable here      [file dirname [file normalize [info script]]]
    variable root      [file dirname $here]
    variable checker   [file join $root layout rule_check.py]
    variable generator [file join $here cases rule_layouts.py]
    variable python    [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable timeout   300
    variable temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    variable folder    [file join $temporary refbuf_rules_[pid]]

    # um; LU.b figures are exact to 0.1 nm, spaces lie on the 1 nm grid
    variable distance_tolerance 0.001
    variable space_tolerance    0.0005

    variable counts {
        lu_b_violations wide_space_violations wide_space_violations_m1_e
        wide_space_violations_m1_f wide_space_violations_mn_e wide_space_violations_mn_f
        wide_space_violations_tm2_br
    }
    variable distances {lu_b_worst_um}
    variable spaces    {wide_space_worst_um wide_space_margin_um}

    variable no_nplus "no N+ area outside a well"
    variable no_wide  "no wide line on Metal1 to Metal5 or TopMetal2"
    variable no_space "no space beside a wide line within twice its limit over a qualifying run"
}

file mkdir $rules::folder
report::start $rules::folder known_misses_rules.txt

# ---- running ----

namespace eval rules {
    namespace import ::report::tail
}

proc rules::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One program run: exit code, standard output and error
proc rules::run {program arguments} {
    variable python
    variable timeout
    variable folder
    set errors [file join $folder stderr.txt]
    set command [list $python $program {*}$arguments]
    set limiter [auto_execok timeout]
    if {$limiter ne ""} {
        set command [list {*}$limiter $timeout {*}$command]
    }
    set code 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code -1
        }
    }
    set stderr [expr {[file exists $errors] ? [read_text $errors] : ""}]
    return [dict create code $code output $output stderr $stderr]
}

# Figures and plain lines of a checker run
proc rules::check {gds args} {
    variable checker
    variable folder
    set result [run $checker [list [file join $folder $gds] {*}$args]]
    set figures {}
    set repeats {}
    set lines {}
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                lappend repeats $name
            }
            dict set figures $name $value
        } elseif {[string first = $line] < 0} {
            lappend lines $line
        } else {
            lappend repeats "malformed: $line"
        }
    }
    return [dict merge $result [dict create figures $figures repeats $repeats lines $lines]]
}

# ---- checks ----

# Every figure is checked: each count (0 unless given), each worst figure (absent unless
# given), and each plain line named by `line`.
proc rules::expect {run table} {
    variable counts
    variable distances
    variable spaces
    variable distance_tolerance
    variable space_tolerance
    set wanted {}
    set lines {}
    foreach name $counts {
        dict set wanted $name 0
    }
    foreach name [concat $distances $spaces] {
        dict set wanted $name absent
    }
    foreach {name value} $table {
        if {$name eq "line"} {
            lappend lines $value
        } elseif {[dict exists $wanted $name]} {
            dict set wanted $name $value
        } else {
            error "unknown figure $name in the test"
        }
    }

    set misses {}
    if {[dict get $run code] != 0} {
        lappend misses "exit code [dict get $run code]"
    }
    foreach name [dict get $run repeats] {
        lappend misses "$name printed more than once"
    }
    set figures [dict get $run figures]
    dict for {name want} $wanted {
        set present [dict exists $figures $name]
        set got [expr {$present ? [dict get $figures $name] : ""}]
        if {$want eq "absent"} {
            if {$present} {
                lappend misses "$name = $got printed; it must not be"
            }
            continue
        }
        if {!$present} {
            lappend misses "$name missing; expected $want"
            continue
        }
        if {![string is double -strict $got]} {
            lappend misses "$name = $got is no number"
            continue
        }
        if {$name in $counts} {
            set tolerance 0
        } elseif {$name in $distances} {
            set tolerance $distance_tolerance
        } else {
            set tolerance $space_tolerance
        }
        if {abs($got - $want) > $tolerance} {
            lappend misses "$name = $got; expected $want +- $tolerance"
        }
    }
    foreach line $lines {
        if {$line ni [dict get $run lines]} {
            lappend misses "line \"$line\" missing"
        }
    }
    if {[dict exists $figures wide_space_margin_um] != [dict exists $figures wide_space_worst_um]} {
        lappend misses "worst space and margin not printed together"
    }
    if {$misses ne {}} {
        error "[join $misses \n]\n[tail $run]"
    }
}

# A run that must fail: non-zero exit, the checker's message, no figure
proc rules::refuse {run} {
    set misses {}
    if {[dict get $run code] == 0} {
        lappend misses "exit code 0"
    }
    if {![regexp {^(rule_check: |usage: rule_check.py )} [dict get $run stderr]]} {
        lappend misses "no message of the checker on standard error"
    }
    foreach line [split [dict get $run output] \n] {
        if {[string first = $line] >= 0} {
            lappend misses "figure printed: $line"
        }
    }
    if {$misses ne {}} {
        error "[join $misses \n]\n[tail $run]"
    }
}

# ---- report ----

# One test, run in the rules namespace
proc rule_test {name description body} {
    set failure [report::run_test $name $description ::rules $body]
    report::record $name $failure [string trim $report::message]
}

# ---- cases ----

rule_test generator "the generator writes every case" {
    set run [run $generator [list $folder]]
    if {[dict get $run code] != 0} {
        error "generator failed\n[tail $run]"
    }
    foreach name {lu_inside garbled truncated empty two_tops large} {
        if {![file exists [file join $folder $name.gds]]} {
            error "$name.gds not written"
        }
    }
}

# LU.b, straight, diagonal and between two ties
rule_test lu_inside "N+ area whose far edge is 19.9 um from the tie" {
    expect [check lu_inside.gds] [list lu_b_worst_um 19.9 line $no_wide]
}

rule_test lu_outside "N+ area whose far edge is 20.1 um from the tie" {
    expect [check lu_outside.gds] [list lu_b_violations 1 lu_b_worst_um 20.1 line $no_wide]
}

rule_test lu_at_limit "N+ area whose far edge is 20.0 um from the tie passes" {
    expect [check lu_at_limit.gds] {lu_b_worst_um 20.0}
}

rule_test lu_diagonal_inside "far corner at 11.94, 15.92 um from the tie's corner" {
    expect [check lu_diagonal_inside.gds] {lu_b_worst_um 19.9}
}

rule_test lu_diagonal_outside "far corner at 12.06, 16.08 um from the tie's corner" {
    expect [check lu_diagonal_outside.gds] {lu_b_violations 1 lu_b_worst_um 20.1}
}

rule_test lu_between_inside "strip between two ties 39.8 um apart, worst in its middle" {
    expect [check lu_between_inside.gds] {lu_b_worst_um 19.9}
}

rule_test lu_between_outside "strip between two ties 40.2 um apart, worst in its middle" {
    expect [check lu_between_outside.gds] {lu_b_violations 1 lu_b_worst_um 20.1}
}

# LU.b, layer definitions
rule_test lu_hierarchy "tie and rotated N+ area in placed cells, 20.1 um" {
    expect [check lu_hierarchy.gds] {lu_b_violations 1 lu_b_worst_um 20.1}
}

rule_test lu_thick_oxide "ThickGateOx does not change N+, 20.1 um" {
    expect [check lu_thick_oxide.gds] {lu_b_violations 1 lu_b_worst_um 20.1}
}

rule_test lu_partial_nwell "NWell over the N+ area's far part leaves 19.9 um" {
    expect [check lu_partial_nwell.gds] {lu_b_worst_um 19.9}
}

rule_test lu_butted "pSD over one end of an Activ strip makes the tie, 20.1 um" {
    expect [check lu_butted.gds] {lu_b_violations 1 lu_b_worst_um 20.1}
}

rule_test lu_in_nwell "N+ area inside NWell is no LU.b area" {
    expect [check lu_in_nwell.gds] [list line $no_nplus line $no_wide]
}

rule_test lu_in_pwell_block "N+ area inside PWell.block is no LU.b area" {
    expect [check lu_in_pwell_block.gds] [list line $no_nplus]
}

rule_test lu_no_tie "the only P+ area is inside NWell, so the N+ area has no tie" {
    expect [check lu_no_tie.gds] {lu_b_violations 1}
}

# LU.b, worst of two in both orders
rule_test lu_pick_near_first "N+ areas at 14, 21 and 23 um, nearest drawn first" {
    expect [check lu_pick_near_first.gds] {lu_b_violations 2 lu_b_worst_um 23.0}
}

rule_test lu_pick_far_first "N+ areas at 23, 21 and 14 um, farthest drawn first" {
    expect [check lu_pick_far_first.gds] {lu_b_violations 2 lu_b_worst_um 23.0}
}

rule_test lu_pick_corner_first "corner at 20.5 um drawn before strips at 21.0 and 20.2 um" {
    expect [check lu_pick_corner_first.gds] {lu_b_violations 3 lu_b_worst_um 21.0}
}

rule_test lu_pick_strips_first "strips at 20.2 and 21.0 um drawn before a corner at 20.5 um" {
    expect [check lu_pick_strips_first.gds] {lu_b_violations 3 lu_b_worst_um 21.0}
}

# Space, Metal1 class 0.3 um wide, 1 um run
rule_test m1_space_under "Metal1 0.219 um beside a 0.5 um line" {
    expect [check m1_space_under.gds] [list wide_space_violations 1 \
        wide_space_violations_m1_e 1 wide_space_worst_um 0.219 \
        wide_space_margin_um -0.001 line $no_nplus]
}

rule_test m1_space_over "Metal1 0.221 um beside a 0.5 um line" {
    expect [check m1_space_over.gds] {wide_space_worst_um 0.221 wide_space_margin_um 0.001}
}

rule_test m1_run_under "Metal1 0.2 um over a 0.999 um run" {
    expect [check m1_run_under.gds] [list line $no_space]
}

rule_test m1_run_over "Metal1 0.2 um over a 1.001 um run" {
    expect [check m1_run_over.gds] {wide_space_violations 1 wide_space_violations_m1_e 1
        wide_space_worst_um 0.2 wide_space_margin_um -0.02}
}

rule_test m1_run_at_limit "Metal1 0.2 um over a 1.0 um run is no run above 1 um" {
    expect [check m1_run_at_limit.gds] [list line $no_space]
}

rule_test m1_width_under "Metal1 0.2 um beside a 0.299 um line" {
    expect [check m1_width_under.gds] [list line $no_wide]
}

rule_test m1_width_over "Metal1 0.2 um beside a 0.301 um line" {
    expect [check m1_width_over.gds] {wide_space_violations 1 wide_space_violations_m1_e 1
        wide_space_worst_um 0.2 wide_space_margin_um -0.02}
}

rule_test m1_width_at_limit "Metal1 0.2 um beside a 0.3 um line, which is not wider than 0.3 um" {
    expect [check m1_width_at_limit.gds] [list line $no_wide]
}

rule_test m1_space_at_limit "Metal1 0.22 um beside a 0.5 um line passes" {
    expect [check m1_space_at_limit.gds] {wide_space_worst_um 0.22 wide_space_margin_um 0}
}

# Space, Metal2 to Metal5 class 0.39 um wide, 1 um run
rule_test m3_space_under "Metal3 0.239 um beside a 0.5 um line" {
    expect [check m3_space_under.gds] {wide_space_violations 1 wide_space_violations_mn_e 1
        wide_space_worst_um 0.239 wide_space_margin_um -0.001}
}

rule_test m3_space_over "Metal3 0.241 um beside a 0.5 um line" {
    expect [check m3_space_over.gds] {wide_space_worst_um 0.241 wide_space_margin_um 0.001}
}

rule_test m4_run_under "Metal4 0.22 um over a 0.999 um run" {
    expect [check m4_run_under.gds] [list line $no_space]
}

rule_test m4_run_over "Metal4 0.22 um over a 1.001 um run" {
    expect [check m4_run_over.gds] {wide_space_violations 1 wide_space_violations_mn_e 1
        wide_space_worst_um 0.22 wide_space_margin_um -0.02}
}

rule_test m2_width_under "Metal2 0.22 um beside a 0.389 um line" {
    expect [check m2_width_under.gds] [list line $no_wide]
}

rule_test m2_width_over "Metal2 0.22 um beside a 0.391 um line" {
    expect [check m2_width_over.gds] {wide_space_violations 1 wide_space_violations_mn_e 1
        wide_space_worst_um 0.22 wide_space_margin_um -0.02}
}

rule_test mn_all_layers "0.239 um on each of Metal2 to Metal5, closer pairs on other layers" {
    expect [check mn_all_layers.gds] {wide_space_violations 4 wide_space_violations_mn_e 4
        wide_space_worst_um 0.239 wide_space_margin_um -0.001}
}

rule_test m2_two_wide "two 1 um Metal2 lines 0.239 um apart count once" {
    expect [check m2_two_wide.gds] {wide_space_violations 1 wide_space_violations_mn_e 1
        wide_space_worst_um 0.239 wide_space_margin_um -0.001}
}

rule_test m2_jog "one Metal2 neighbour with a jog, 0.22 and 0.23 um, is one miss" {
    expect [check m2_jog.gds] {wide_space_violations 1 wide_space_violations_mn_e 1
        wide_space_worst_um 0.22 wide_space_margin_um -0.02}
}

rule_test m2_notch "a narrow arm of a 1 um Metal2 line, 0.23 um from it, is a miss" {
    expect [check m2_notch.gds] {wide_space_violations 1 wide_space_violations_mn_e 1
        wide_space_worst_um 0.23 wide_space_margin_um -0.01}
}

# Space, 10 um class
rule_test m1_ten_space_under "Metal1 0.59 um beside a 10.5 um line over 10.5 um" {
    expect [check m1_ten_space_under.gds] {wide_space_violations 1 wide_space_violations_m1_f 1
        wide_space_worst_um 0.59 wide_space_margin_um -0.01}
}

rule_test m1_ten_space_over "Metal1 0.61 um beside a 10.5 um line over 10.5 um" {
    expect [check m1_ten_space_over.gds] {wide_space_worst_um 0.61 wide_space_margin_um 0.01}
}

rule_test m1_ten_run_under "Metal1 0.59 um beside a 10.5 um line over 9.999 um" {
    expect [check m1_ten_run_under.gds] [list line $no_space]
}

rule_test m1_ten_width_under "Metal1 0.59 um beside a 9.999 um line over 10.5 um" {
    expect [check m1_ten_width_under.gds] [list line $no_space]
}

rule_test m2_ten_space_under "Metal2 0.59 um beside a 10.5 um line over 10.5 um" {
    expect [check m2_ten_space_under.gds] {wide_space_violations 1 wide_space_violations_mn_f 1
        wide_space_worst_um 0.59 wide_space_margin_um -0.01}
}

rule_test m5_ten_space_over "Metal5 0.61 um beside a 10.5 um line over 10.5 um" {
    expect [check m5_ten_space_over.gds] {wide_space_worst_um 0.61 wide_space_margin_um 0.01}
}

# Space, TopMetal2
rule_test tm2_space_under "TopMetal2 4.99 um beside a 5.5 um line over 50.5 um" {
    expect [check tm2_space_under.gds] {wide_space_violations 1 wide_space_violations_tm2_br 1
        wide_space_worst_um 4.99 wide_space_margin_um -0.01}
}

rule_test tm2_space_over "TopMetal2 5.01 um beside a 5.5 um line over 50.5 um" {
    expect [check tm2_space_over.gds] {wide_space_worst_um 5.01 wide_space_margin_um 0.01}
}

rule_test tm2_run_under "TopMetal2 4.99 um over a 49.999 um run" {
    expect [check tm2_run_under.gds] [list line $no_space]
}

rule_test tm2_width_under "TopMetal2 4.99 um beside a 4.999 um line" {
    expect [check tm2_width_under.gds] [list line $no_wide]
}

rule_test tm2_inductor "TopMetal2 4.99 um inside IND is left out" {
    expect [check tm2_inductor.gds] [list line $no_wide]
}

# Space, worst of two in both orders
rule_test space_pick_near_first "Metal2 neighbours at 0.23 and 0.30 um, nearer drawn first" {
    expect [check space_pick_near_first.gds] {wide_space_violations 1
        wide_space_violations_mn_e 1 wide_space_worst_um 0.23 wide_space_margin_um -0.01}
}

rule_test space_pick_far_first "Metal2 neighbours at 0.30 and 0.23 um, farther drawn first" {
    expect [check space_pick_far_first.gds] {wide_space_violations 1
        wide_space_violations_mn_e 1 wide_space_worst_um 0.23 wide_space_margin_um -0.01}
}

rule_test margin_pick_metal1_first "least margin (Metal1 0.5 um, 10 um class) is not the smallest space" {
    expect [check margin_pick_metal1_first.gds] {wide_space_violations 1
        wide_space_violations_m1_f 1 wide_space_worst_um 0.30 wide_space_margin_um -0.10}
}

rule_test margin_pick_metal3_first "as margin_pick_metal1_first, Metal3 pair drawn first" {
    expect [check margin_pick_metal3_first.gds] {wide_space_violations 1
        wide_space_violations_m1_f 1 wide_space_worst_um 0.30 wide_space_margin_um -0.10}
}

# Large layout, both checks
rule_test large "200 x 200 um, about 4000 shapes" {
    expect [check large.gds] {lu_b_worst_um 12.0 wide_space_violations 1
        wide_space_violations_mn_e 1 wide_space_worst_um 0.23 wide_space_margin_um -0.01}
}

# The gate of make rules: exit 3 on a violation, 0 on a clean layout
rule_test gate_violation "--gate on an LU.b violation exits 3 after the figures" {
    set run [run $checker [list --gate [file join $folder lu_outside.gds]]]
    if {[dict get $run code] != 3 || ![string match "*lu_b_violations = 1*" [dict get $run output]]} {
        error "expected exit 3 after lu_b_violations = 1\n[tail $run]"
    }
}

rule_test gate_space_violation "--gate on a Metal1 space violation exits 3" {
    set run [run $checker [list --gate [file join $folder m1_space_under.gds]]]
    if {[dict get $run code] != 3} {
        error "expected exit 3\n[tail $run]"
    }
}

rule_test gate_clean "--gate on a clean layout exits 0" {
    set run [run $checker [list --gate [file join $folder lu_inside.gds]]]
    if {[dict get $run code] != 0} {
        error "expected exit 0\n[tail $run]"
    }
}

# Inputs that must fail
rule_test missing_file "a missing file" {
    refuse [check no_such_layout.gds]
}

rule_test garbled_file "a text file named .gds" {
    refuse [check garbled.gds]
}

rule_test truncated_file "a GDS cut in half" {
    refuse [check truncated.gds]
}

rule_test empty_layout "a top cell with no shape" {
    refuse [check empty.gds]
}

rule_test two_top_cells "two top cells and none named" {
    refuse [check two_tops.gds]
}

rule_test no_such_top_cell "a top cell name the file does not hold" {
    refuse [check lu_inside.gds NOSUCH]
}

rule_test named_top_cell "two top cells, TOP named" {
    expect [check two_tops.gds TOP] {wide_space_violations 1 wide_space_violations_mn_e 1
        wide_space_worst_um 0.239 wide_space_margin_um -0.001}
}

rule_test no_argument "no argument" {
    refuse [run $checker {}]
}

# ---- summary ----

report::note_listed_not_run
report::finish
