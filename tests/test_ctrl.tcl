# ------------------------------------------------------------------------------
# test_ctrl.tcl: tests of the controller bench's wrapper
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] report.tcl]

# ---- setting ----

namespace eval ctrl_test {
    variable here      [file dirname [file normalize [info script]]]
    variable root      [file dirname $here]
    variable bench     [file join $root benches ctrl.tcl]
    variable tclsh     [info nameofexecutable]
    variable timeout   120
    variable temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    variable folder    [file join $temporary refbuf_ctrl_test_[pid]]
    variable sources   {model/refbuf_rnm.sv rtl/refbuf_ctrl.sv benches/ctrl_tb.sv benches/ctrl.tcl}
    variable finish    "benches/ctrl_tb.sv:1: \$finish called at 5000 (1ps)"
}

file mkdir $ctrl_test::folder
report::start $ctrl_test::folder known_misses_ctrl.txt

source $ctrl_test::bench

# ---- running ----

namespace eval ctrl_test {
    namespace import ::report::tail ::report::refuse ::report::refused
}

proc ctrl_test::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A copy of the bench's sources under its own root; changes maps a source to new text, or to ""
# to leave it out
proc ctrl_test::copy {name changes} {
    variable root
    variable folder
    variable sources
    set copy [file join $folder $name]
    foreach source $sources {
        set path [file join $copy $source]
        if {[dict exists $changes $source]} {
            if {[dict get $changes $source] ne ""} {
                write_text $path [dict get $changes $source]
            }
        } else {
            file mkdir [file dirname $path]
            file copy -force [file join $root $source] $path
        }
    }
    return $copy
}

# The copied wrapper as a program, in a temporary folder of its own
proc ctrl_test::bench_run {copy} {
    variable tclsh
    variable timeout
    variable folder
    set command [list $tclsh [file join $copy benches ctrl.tcl]]
    set limiter [auto_execok timeout]
    if {$limiter ne ""} {
        set command [list {*}$limiter $timeout {*}$command]
    }
    set errors [file join $folder stderr.txt]
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set ::env(TMPDIR) $folder
    set code 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    array unset ::env
    array set ::env $saved
    set channel [open $errors r]
    set stderr [read $channel]
    close $channel
    return [dict create code $code output $output stderr $stderr]
}

# ---- checks ----

# A bench that prints the given lines and ends as told
proc ctrl_test::stand_in {lines ending} {
    set body {}
    foreach line $lines {
        lappend body "        \$display(\"$line\");"
    }
    return [join [list \
        "module ctrl_tb;" \
        "    initial begin" \
        {*}$body \
        "        $ending;" \
        "    end" \
        "endmodule" ""] \n]
}

# ---- report ----

proc ctrl_test {name description body} {
    set failure [report::run_test $name $description ::ctrl_test $body]
    report::record $name $failure [string trim $report::message]
}

# ---- cases ----

# Reading the count
ctrl_test count_read "0 and 12 failures, each before the bench's end" {
    foreach want {0 12} {
        set got [ctrl::read_failures "wake: ready\nfailures = $want\n$finish\n"]
        if {$got != $want} {
            error "failures = $want read as $got"
        }
    }
}

ctrl_test count_refused "no count, a word, a sign, a fraction, two counts, no end" {
    refused {ctrl::read_failures "wake: ready\n$finish\n"}
    refused {ctrl::read_failures "failures = none\n$finish\n"}
    refused {ctrl::read_failures "failures = -1\n$finish\n"}
    refused {ctrl::read_failures "failures = 1.5\n$finish\n"}
    refused {ctrl::read_failures "failures = 0\nfailures = 3\n$finish\n"}
    refused {ctrl::read_failures "failures = 0\n"}
}

# The wrapper as a program
ctrl_test bench_passes_count "a stand-in bench with 3 failures: the count is printed and the run succeeds" {
    set copy [copy three [dict create benches/ctrl_tb.sv \
        [stand_in {"FAIL 1.000 us: early ready" "failures = 3"} "\$finish"]]]
    set run [bench_run $copy]
    if {[dict get $run code] != 0 || ![regexp -line {^failures = 3$} [dict get $run output]]} {
        error "expected 'failures = 3' and exit 0\n[tail $run]"
    }
}

ctrl_test bench_no_model "the model's source missing" {
    refuse [bench_run [copy no_model [dict create model/refbuf_rnm.sv ""]]]
}

ctrl_test bench_compile_error "a syntax error in the RTL" {
    set copy [copy syntax [dict create rtl/refbuf_ctrl.sv "module refbuf_ctrl (input logic clk\n"]]
    refuse [bench_run $copy]
}

ctrl_test bench_silent "a bench that ends without a count" {
    refuse [bench_run [copy silent [dict create benches/ctrl_tb.sv [stand_in {"wake: ready"} "\$finish"]]]]
}

ctrl_test bench_fatal "a bench that prints 0 failures, then stops on a fatal error" {
    set copy [copy fatal [dict create benches/ctrl_tb.sv \
        [stand_in {"failures = 0"} "\$fatal(1, \"stopped\")"]]]
    refuse [bench_run $copy]
}

ctrl_test bench_arguments "an argument the wrapper does not take" {
    variable tclsh
    variable bench
    set errors [file join $folder arguments.txt]
    if {![catch {exec $tclsh $bench -quick 2> $errors} output]} {
        error "exit code 0\n$output"
    }
}

# ---- summary ----

report::note_listed_not_run
report::finish
