# ------------------------------------------------------------------------------
# report.tcl: known misses, results and exit code of a suite
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require tcltest 2.5

namespace eval report {
    variable here    [file dirname [file normalize [info script]]]
    variable listing ""
    variable folder  ""
    variable log     ""
    variable message ""    ;# error of the last test body
    variable passed  0
    variable failed  0
    variable broken  0
    variable ran     {}
    variable listed  {}

    # 0 prints a known miss without its detail
    variable known_miss_detail 1
}

# ---- setting ----

# tcltest's own report goes to a log in folder, and the suite prints its own lines
proc report::start {folder name} {
    variable here
    variable listing
    variable log
    set ::report::folder $folder
    set listing tests/$name
    set log [file join $folder tcltest.log]
    tcltest::configure -verbose {} -tmpdir $folder -outfile $log
    read_listed [file join $here $name]
}

# Known misses, one test name a line and the reason after #
proc report::read_listed {path} {
    variable listed
    if {![file exists $path]} {
        return
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set name [string trim [lindex [split $line #] 0]]
        if {$name ne "" && $name ni $listed} {
            lappend listed $name
        }
    }
}

# ---- one test ----

# Test body in its own scope, with its namespace's variables linked
proc report::guard {namespace body} {
    variable message
    set links {}
    foreach variable [info vars ${namespace}::*] {
        lappend links [namespace tail $variable] [namespace tail $variable]
    }
    set prologue [expr {$links eq {} ? "" : [list namespace upvar $namespace {*}$links]}]
    if {[catch {apply [list {} "$prologue\n$body" $namespace]} result]} {
        set message $result
        error $result
    }
    return ""
}

# One tcltest test, 1 when it failed
proc report::run_test {id description namespace body} {
    variable message
    set message ""
    set before $tcltest::numTests(Failed)
    tcltest::test $id $description -body [list [namespace current]::guard $namespace $body] \
        -result {}
    return [expr {$tcltest::numTests(Failed) > $before}]
}

proc report::indent {text} {
    return "  [string map [list \n "\n  "] $text]"
}

proc report::record {id failure detail} {
    variable listing
    variable known_miss_detail
    variable passed
    variable failed
    variable broken
    variable ran
    variable listed
    lappend ran $id
    if {!$failure && $id in $listed} {
        puts "PASS (listed as a known miss: take it off $listing) $id"
        incr passed
        set broken 1
    } elseif {!$failure} {
        puts "pass $id"
        incr passed
    } elseif {$id in $listed} {
        puts "KNOWN MISS $id"
        if {$known_miss_detail} {
            puts [indent $detail]
        }
        incr failed
    } else {
        puts "FAIL $id\n[indent $detail]"
        incr failed
        set broken 1
    }
}

# ---- summary ----

proc report::note_listed_not_run {} {
    variable listing
    variable listed
    variable ran
    foreach name [lsort $listed] {
        if {$name ni $ran} {
            puts "note: $listing lists $name, which is no test"
        }
    }
}

# Closing line, then exit 1 on an unlisted failure, a listed pass or no test run
proc report::finish {} {
    variable folder
    variable passed
    variable failed
    variable broken
    variable ran
    tcltest::cleanupTests
    tcltest::configure -outfile stdout
    file delete -force $folder
    puts "$passed passed, $failed failed"
    exit [expr {$broken || $ran eq {} ? 1 : 0}]
}

# ---- command checks ----
# A command's run is a dict of code, output and stderr. A suite imports these procedures.

namespace eval report {
    namespace export tail refuse refused
}

proc report::tail {run} {
    return "--- exit [dict get $run code]\n[dict get $run output]\n[dict get $run stderr]"
}

# A run that must fail: non-zero exit, a message on standard error, no figure
proc report::refuse {run} {
    set misses {}
    if {[dict get $run code] == 0} {
        lappend misses "exit code 0"
    }
    if {[string trim [dict get $run stderr]] eq ""} {
        lappend misses "no message on standard error"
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

# A script that must raise an error
proc report::refused {script} {
    if {![catch {uplevel 1 $script} got]} {
        error "read as '$got'; expected an error"
    }
}

# ---- suite setting ----
# tcltest would read the command line as its own options, so a suite reads its words from
# report::words
fconfigure stdout -buffering line
set report::words $::argv
set ::argv {}
set ::argc 0
