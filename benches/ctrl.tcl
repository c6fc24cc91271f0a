# ------------------------------------------------------------------------------
# ctrl.tcl: Icarus bench of the power-down controller
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ctrl {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable iverilog iverilog
    variable vvp      vvp
    variable timeout  300

    variable sources {
        model/refbuf_rnm.sv
        rtl/refbuf_ctrl.sv
        benches/ctrl_tb.sv
    }
}

# ---- running ----

# One program run under the time-out; its output, or an error with its tail
proc ctrl::execute {command log} {
    variable timeout
    set limiter [auto_execok timeout]
    if {$limiter ne ""} {
        set command [list {*}$limiter $timeout {*}$command]
    }
    set failed [catch {exec {*}$command >& $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$failed} {
        set tail [join [lrange [split [string trim $text] \n] end-9 end] \n]
        error "[lindex $command end-1] [file tail [lindex $command end]] failed ($message)\n$tail"
    }
    return $text
}

# ---- reading ----

# The bench's count of failed checks; the bench must have printed it once, as an integer
proc ctrl::read_failures {text} {
    set found [regexp -all -inline -line {^failures = (.*)$} $text]
    if {[llength $found] == 0} {
        error "the bench printed no 'failures = N' line"
    }
    if {[llength $found] > 2} {
        error "the bench printed 'failures = N' [expr {[llength $found] / 2}] times"
    }
    set value [string trim [lindex $found 1]]
    if {![regexp {^\d+$} $value]} {
        error "'failures = $value' is no count"
    }
    if {![regexp -line {^\S+: \$finish called at } $text]} {
        error "the bench did not reach its end"
    }
    return [scan $value %d]
}

# ---- run ----

# Compile and run the bench in folder, then print its lines and its count
proc ctrl::run {folder} {
    variable root
    variable iverilog
    variable vvp
    variable sources

    set files {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file isfile $path]} {
            error "no source at '$path'"
        }
        lappend files $path
    }

    set program [file join $folder ctrl_tb.vvp]
    execute [list $iverilog -g2012 -o $program {*}$files] [file join $folder compile.log]
    set text [execute [list $vvp -n $program] [file join $folder ctrl.log]]

    set failures [read_failures $text]
    foreach line [split $text \n] {
        if {$line ne "" && ![string match "failures = *" $line]} {
            puts $line
        }
    }
    puts "failures = $failures"
}

proc ctrl::main {arguments} {
    if {$arguments ne {}} {
        error "unknown arguments '$arguments'"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
        file mkdir $folder
        run $folder
    } else {
        set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set folder [file join $temporary refbuf_ctrl_[pid]]
        file mkdir $folder
        set failed [catch {run $folder} message options]
        file delete -force $folder
        if {$failed} {
            return -options $options $message
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ctrl::main $::argv} message]} {
        puts stderr "ctrl: $message"
        exit 1
    }
}
