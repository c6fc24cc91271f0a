# ------------------------------------------------------------------------------
# test_flow.tcl: tests of the flow bench's report reading
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] report.tcl]

# ---- setting ----

namespace eval flow {
    variable here      [file dirname [file normalize [info script]]]
    variable root      [file dirname $here]
    variable bench     [file join $root flow flow_bench.tcl]
    variable cases     [file join $here cases]
    variable tclsh     [info nameofexecutable]
    variable timeout   60
    variable temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    variable folder    [file join $temporary refbuf_flow_[pid]]
}

file mkdir $flow::folder
report::start $flow::folder known_misses_flow.txt

source $flow::bench

# ---- running ----

namespace eval flow {
    namespace import ::report::tail ::report::refuse ::report::refused
}

proc flow::case {name} {
    variable cases
    set path [file join $cases $name]
    if {![file isfile $path]} {
        error "no case $name"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A work folder laid out as the flow's, filled from the named cases and dated now
proc flow::work {name slack route_log route_drc drc_report drc_log} {
    variable root
    variable folder
    variable cases
    set work [file join $folder $name]
    set paths [flow_bench::paths $work]
    foreach {key source} [list slack $slack route_log $route_log route_drc $route_drc \
            drc_report $drc_report drc_log $drc_log] {
        if {$source eq ""} {
            continue
        }
        set path [dict get $paths $key]
        file mkdir [file dirname $path]
        file copy -force [file join $cases $source] $path
        file mtime $path [clock seconds]
    }

    # the committed gate netlists, as a flow run of the same RTL writes them
    foreach path [dict get $paths netlists] {
        file copy -force [file join $root flow [file tail $path]] $path
    }
    return $work
}

# Replace line `index` (from 0) of the work's gate netlist `number` (0 Verilog, 1 SPICE)
proc flow::edit_netlist {work number index text} {
    set path [lindex [dict get [flow_bench::paths $work] netlists] $number]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [join [lreplace $lines $index $index {*}$text] \n]
    close $channel
}

# The bench as a program: exit code, standard output and error
proc flow::bench_run {arguments} {
    variable tclsh
    variable bench
    variable timeout
    variable folder
    set command [list $tclsh $bench {*}$arguments]
    set limiter [auto_execok timeout]
    if {$limiter ne ""} {
        set command [list {*}$limiter $timeout {*}$command]
    }
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set channel [open $errors r]
    set stderr [read $channel]
    close $channel
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create code $code output $output stderr $stderr figures $figures]
}

# ---- checks ----

proc flow::near {got want label} {
    if {![string is double -strict $got] || abs($got - $want) > 1e-9} {
        error "$label = $got; expected $want"
    }
}

proc flow::expect_figures {run want} {
    if {[dict get $run code] != 0} {
        error "exit code [dict get $run code]\n[tail $run]"
    }
    set got [dict get $run figures]
    if {[lsort [dict keys $got]] ne [lsort [dict keys $want]]} {
        error "figures [dict keys $got]; expected [dict keys $want]\n[tail $run]"
    }
    dict for {name value} $want {
        near [dict get $got $name] $value $name
    }
}

# ---- report ----

proc flow_test {name description body} {
    set failure [report::run_test $name $description ::flow $body]
    report::record $name $failure [string trim $report::message]
}

# ---- cases ----

# Slack
flow_test slack_worst_setup_slow "worst setup at slow and hold at fast, each first of its kind" {
    set slack [flow_bench::read_slack [case flow_slack_slow_setup.rpt]]
    near [dict get $slack setup] 3.5 setup
    near [dict get $slack hold] 0.125 hold
}

flow_test slack_worst_setup_fast "the same slacks the other way round, each worst last of its kind" {
    set slack [flow_bench::read_slack [case flow_slack_fast_setup.rpt]]
    near [dict get $slack setup] 3.5 setup
    near [dict get $slack hold] 0.125 hold
}

flow_test slack_negative "negative slacks keep their sign" {
    set slack [flow_bench::read_slack [case flow_slack_negative.rpt]]
    near [dict get $slack setup] -0.42 setup
    near [dict get $slack hold] -0.03 hold
}

flow_test slack_refused "a unit suffix, one corner, a line twice, no path, another corner, no line" {
    foreach name {
        flow_slack_unit.rpt flow_slack_one_corner.rpt flow_slack_twice.rpt
        flow_slack_no_path.rpt flow_slack_other_corner.rpt flow_slack_empty.rpt
    } {
        if {![catch {flow_bench::read_slack [case $name]} got]} {
            error "$name read as '$got'"
        }
    }
}

# Routing
flow_test router_clean "the last count after a first iteration with 18, an empty marker report" {
    near [flow_bench::read_router [case flow_route_clean.log] [case flow_route_drc_clean.rpt]] 0 router
}

flow_test router_three "three markers left, as the log's last count says" {
    near [flow_bench::read_router [case flow_route_three.log] [case flow_route_drc_three.rpt]] 3 router
}

flow_test router_disagrees "a log that ends at 0 beside three markers, and the other way round" {
    refused {flow_bench::read_router [case flow_route_clean.log] [case flow_route_drc_three.rpt]}
    refused {flow_bench::read_router [case flow_route_three.log] [case flow_route_drc_clean.rpt]}
}

flow_test router_truncated "a log that stops before its first count" {
    refused {flow_bench::read_router [case flow_route_truncated.log] [case flow_route_drc_clean.rpt]}
}

flow_test antenna_last_check "the last of two antenna checks, 5 nets then 2" {
    near [flow_bench::read_antenna [case flow_route_three.log]] 2 antenna
    near [flow_bench::read_antenna [case flow_route_clean.log]] 0 antenna
}

flow_test antenna_missing "a routing log without an antenna check" {
    refused {flow_bench::read_antenna [case flow_route_no_antenna.log]}
}

# DRC
flow_test drc_counts "no marker, and two markers on two rules" {
    near [flow_bench::read_drc [case flow_drc_clean.lyrdb] [case flow_drc_clean.log]] 0 drc
    near [flow_bench::read_drc [case flow_drc_two.lyrdb] [case flow_drc_two.log]] 2 drc
}

flow_test drc_refused "a truncated database, a log that disagrees either way, a log without a total" {
    refused {flow_bench::read_drc [case flow_drc_truncated.lyrdb] [case flow_drc_clean.log]}
    refused {flow_bench::read_drc [case flow_drc_two.lyrdb] [case flow_drc_clean.log]}
    refused {flow_bench::read_drc [case flow_drc_clean.lyrdb] [case flow_drc_two.log]}
    refused {flow_bench::read_drc [case flow_drc_clean.lyrdb] [case flow_drc_no_total.log]}
    refused {flow_bench::read_drc "" [case flow_drc_clean.log]}
}

# Gate netlists
flow_test diff_known "equal texts, one line changed, one removed, two inserted, all replaced" {
    set text "a\nb\nc\nd\ne"
    near [flow_bench::diff_lines $text $text] 0 equal
    near [flow_bench::diff_lines $text "a\nb\nX\nd\ne"] 2 changed
    near [flow_bench::diff_lines $text "a\nb\nd\ne"] 1 removed
    near [flow_bench::diff_lines "a\nb\nd\ne" $text] 1 "removed, other order"
    near [flow_bench::diff_lines $text "a\nP\nQ\nb\nc\nd\ne"] 2 inserted
    near [flow_bench::diff_lines $text "v\nw\nx"] 8 replaced
    near [flow_bench::diff_lines "a\nb\na\nb" "b\na\nb\na"] 2 rotated
}

# The bench as a program
flow_test bench_clean "clean reports: the two worst slacks and no violation" {
    set work [work clean flow_slack_slow_setup.rpt flow_route_clean.log flow_route_drc_clean.rpt \
        flow_drc_clean.lyrdb flow_drc_clean.log]
    expect_figures [bench_run [list -work $work]] \
        {setup_slack_ns 3.5 hold_slack_ns 0.125 violations 0 netlist_diff_lines 0}
}

flow_test bench_sum "3 routing markers, 2 antenna nets and 2 DRC markers make 7" {
    set work [work sum flow_slack_negative.rpt flow_route_three.log flow_route_drc_three.rpt \
        flow_drc_two.lyrdb flow_drc_two.log]
    expect_figures [bench_run [list -work $work]] \
        {setup_slack_ns -0.42 hold_slack_ns -0.03 violations 7 netlist_diff_lines 0}
}

flow_test bench_netlist_changed "one line changed in the Verilog, two added to the SPICE" {
    set work [work changed flow_slack_slow_setup.rpt flow_route_clean.log flow_route_drc_clean.rpt \
        flow_drc_clean.lyrdb flow_drc_clean.log]
    edit_netlist $work 0 20 [list " wire _99_;"]
    edit_netlist $work 1 5 [list "X_90_ a b VDD VSS sg13g2_inv_1" "X_91_ b c VDD VSS sg13g2_inv_1"]
    expect_figures [bench_run [list -work $work]] \
        {setup_slack_ns 3.5 hold_slack_ns 0.125 violations 0 netlist_diff_lines 5}
}

flow_test bench_netlist_missing "the run wrote no SPICE gate netlist" {
    set work [work no_netlist flow_slack_slow_setup.rpt flow_route_clean.log flow_route_drc_clean.rpt \
        flow_drc_clean.lyrdb flow_drc_clean.log]
    file delete [lindex [dict get [flow_bench::paths $work] netlists] 1]
    refuse [bench_run [list -work $work]]
}

flow_test bench_missing_report "each of the five reports missing in turn" {
    set sources {
        flow_slack_slow_setup.rpt flow_route_clean.log flow_route_drc_clean.rpt
        flow_drc_clean.lyrdb flow_drc_clean.log
    }
    for {set index 0} {$index < [llength $sources]} {incr index} {
        set work [work missing_$index {*}[lreplace $sources $index $index ""]]
        refuse [bench_run [list -work $work]]
    }
}

flow_test bench_garbled_report "a slack report with a unit suffix" {
    set work [work garbled flow_slack_unit.rpt flow_route_clean.log flow_route_drc_clean.rpt \
        flow_drc_clean.lyrdb flow_drc_clean.log]
    refuse [bench_run [list -work $work]]
}

flow_test bench_stale "reports older than the RTL" {
    set work [work stale flow_slack_slow_setup.rpt flow_route_clean.log flow_route_drc_clean.rpt \
        flow_drc_clean.lyrdb flow_drc_clean.log]
    file mtime [dict get [flow_bench::paths $work] slack] 0
    refuse [bench_run [list -work $work]]
}

flow_test bench_arguments "an unknown argument, and -work without a folder" {
    refuse [bench_run {-wrok /tmp}]
    refuse [bench_run {-work}]
}

# ---- summary ----

report::note_listed_not_run
report::finish
