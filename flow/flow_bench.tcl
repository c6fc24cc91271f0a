# ------------------------------------------------------------------------------
# flow_bench.tcl: slack and violations of the routed controller
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval flow_bench {
    variable here    [file dirname [file normalize [info script]]]
    variable root    [file dirname $here]
    variable design  refbuf_ctrl
    variable corners {slow fast}
    variable checks  {setup hold}

    # a slack this large means that no path was timed
    variable no_path 1e6

    # the flow's inputs; reports older than any of them are from another design
    variable inputs {
        rtl/refbuf_ctrl.sv
        flow/config.mk
        flow/refbuf_ctrl.sdc
        flow/post_cts.tcl
        flow/make_tracks.tcl
        flow/fastroute.tcl
        flow/slack_report.tcl
        flow/gates.tcl
        flow/flow.tcl
    }
}

# ---- files ----

proc flow_bench::read_text {path} {
    if {![file isfile $path]} {
        error "no report at '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Reports of one run of flow/flow.tcl under work
proc flow_bench::paths {work} {
    variable design
    set reports [file join $work reports ihp-sg13g2 $design base]
    set logs [file join $work logs ihp-sg13g2 $design base]
    return [dict create \
        slack      [file join $reports refbuf_slack.rpt] \
        route_log  [file join $logs 5_2_route.log] \
        route_drc  [file join $reports 5_route_drc.rpt] \
        drc_report [file join $reports refbuf_drc.lyrdb] \
        drc_log    [file join $logs refbuf_drc.log]]
}

# ---- slack ----

# Worst setup and hold slack over the corners, in ns, from lines "CORNER CHECK SLACK"
proc flow_bench::read_slack {text} {
    variable corners
    variable checks
    variable no_path
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+) (\S+) (\S+)$} $line -> corner check value]
                || $corner ni $corners || $check ni $checks
                || ![string is double -strict $value]} {
            error "slack line '$line' cannot be read"
        }
        if {[dict exists $found $corner $check]} {
            error "$check slack at $corner is given twice"
        }
        if {!(abs($value) < $no_path)} {
            error "$check slack at $corner is $value: no path was timed"
        }
        dict set found $corner $check $value
    }

    set worst [dict create]
    foreach check $checks {
        foreach corner $corners {
            if {![dict exists $found $corner $check]} {
                error "no $check slack at $corner"
            }
            set value [dict get $found $corner $check]
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}

# ---- violations ----

# The router's last count, which its marker report must repeat
proc flow_bench::read_router {log report} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $log]
    if {$counts eq {}} {
        error "the routing log has no final violation count"
    }
    set count [scan [lindex $counts end] %d]
    set markers [regexp -all -line {^violation type: } $report]
    if {$markers != $count} {
        error "the router counted $count violations and its report holds $markers"
    }
    return $count
}

# Nets that break the antenna rules at the last check after routing
proc flow_bench::read_antenna {log} {
    set counts [regexp -all -inline -line {\[INFO ANT-0002\] Found (\d+) net violations\.} $log]
    if {$counts eq {}} {
        error "the routing log has no antenna check"
    }
    return [scan [lindex $counts end] %d]
}

# Markers of the kit's DRC deck; its log's total must match the report database
proc flow_bench::read_drc {report log} {
    set report [string trim $report]
    if {![string match "<?xml*<report-database>*</report-database>" $report]} {
        error "the DRC report is no complete report database"
    }
    set items [regexp -all {<item>} $report]
    set totals [regexp -all -inline -line {^Number of DRC errors: (\d+)$} $log]
    if {[llength $totals] != 2} {
        error "the DRC log has no single total"
    }
    set total [scan [lindex $totals 1] %d]
    if {$total != $items} {
        error "the DRC log counts $total errors and its report holds $items"
    }
    return $total
}

# ---- run ----

proc flow_bench::check_age {work slack} {
    variable root
    variable inputs
    set made [file mtime $slack]
    foreach input $inputs {
        set path [file join $root $input]
        if {![file isfile $path]} {
            error "no flow input at '$path'"
        }
        if {[file mtime $path] > $made} {
            error "$input is newer than the reports under $work: run the flow again"
        }
    }
}

# ---- the flow ----

# flow/flow.tcl in its own folder under the run's; its log stays there, since a line of the
# flow's own output could read as a figure
proc flow_bench::run_flow {folder} {
    variable here
    set work [file join $folder flow]
    set log [file join $folder flow.log]
    set command [list [info nameofexecutable] [file join $here flow.tcl] -work $work]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        error "the flow failed ($message), see $log"
    }
    return $work
}

proc flow_bench::main {arguments} {
    set work ""
    while {$arguments ne {}} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -work {
                if {$arguments eq {}} {
                    error "-work needs a folder"
                }
                set arguments [lassign $arguments work]
            }
            default {
                error "unknown argument '$word'"
            }
        }
    }

    # Without -work the flow runs now, in the run folder that signoff gives
    if {$work eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            error "SIGNOFF_DIR is not set: give -work FOLDER of a finished flow run"
        }
        set work [run_flow [file normalize $::env(SIGNOFF_DIR)]]
    }

    set paths [paths $work]
    set slack [read_slack [read_text [dict get $paths slack]]]
    check_age $work [dict get $paths slack]
    set route_log [read_text [dict get $paths route_log]]
    set router [read_router $route_log [read_text [dict get $paths route_drc]]]
    set antenna [read_antenna $route_log]
    set drc [read_drc [read_text [dict get $paths drc_report]] [read_text [dict get $paths drc_log]]]

    puts "violations: router $router, antenna $antenna, drc $drc"
    puts [format "setup_slack_ns = %.4f" [dict get $slack setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $slack hold]]
    puts "violations = [expr {$router + $antenna + $drc}]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow_bench::main $::argv} message]} {
        puts stderr "flow_bench: $message"
        exit 1
    }
}
