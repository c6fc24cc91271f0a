# ------------------------------------------------------------------------------
# measures.tcl: runs a bench's measurement code on a known stimulus
# ------------------------------------------------------------------------------

namespace eval measures {
    variable here    [file dirname [file normalize [info script]]]
    variable root    [expr {[info exists ::env(REFBUF_ROOT)] ? $::env(REFBUF_ROOT)
                            : [file dirname $here]}]
    variable cases   [file join $here cases]
    variable ngspice [expr {[info exists ::env(NGSPICE)] ? $::env(NGSPICE) : "ngspice"}]
    variable timeout 60
    variable serial  0

    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# ---- files ----

proc measures::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc measures::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc measures::deck_path {bench} {
    variable root
    return [file join $root benches $bench.sp]
}

# ---- numbers ----

# SPICE number with an optional scale suffix (1.5u, 10meg, 2.4)
proc measures::spice_number {text} {
    variable scale
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    set factor 1.0
    if {[string match meg* $suffix]} {
        set factor [dict get $scale meg]
    } elseif {$suffix ne "" && [dict exists $scale [string index $suffix 0]]} {
        set factor [dict get $scale [string index $suffix 0]]
    }
    return [expr {[decimal $mantissa] * $factor}]
}

# Decimal text as a double. It is read by scan, because expr reads 010 as octal.
proc measures::decimal {text} {
    if {![regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $text]} {
        error "not a decimal number: '$text'"
    }
    return [scan $text %g]
}

proc measures::finite {value} {
    return [expr {abs($value) <= 1.7976931348623157e308}]
}

# ---- the deck's parts ----

# The bench's one .control section, verbatim
proc measures::control_section {bench} {
    set blocks {}
    set block ""
    set inside 0
    foreach line [split [read_text [deck_path $bench]] \n] {
        if {!$inside && [regexp -nocase {^\s*\.control\M} $line]} {
            set inside 1
            set block ""
        }
        if {$inside} {
            append block $line \n
            if {[regexp -nocase {^\s*\.endc\M} $line]} {
                lappend blocks $block
                set inside 0
            }
        }
    }
    if {[llength $blocks] != 1} {
        error "$bench: expected one .control section, found [llength $blocks]"
    }
    return [lindex $blocks 0]
}

# Plain numeric .param values, names in lower case
proc measures::deck_parameters {bench} {
    set values [dict create]
    foreach line [split [read_text [deck_path $bench]] \n] {
        if {![string match .param* [string tolower $line]]} {
            continue
        }
        set body [string range [lindex [split $line \$] 0] [string length .param] end]
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*([^\s{}]+)} $body] {
            if {![catch {spice_number $value} number]} {
                dict set values [string tolower $name] $number
            }
        }
    }
    return $values
}

# Constant let lines of the .control section
proc measures::control_lets {bench} {
    set values [dict create]
    set pattern {^\s*let\s+(\w+)\s*=\s*(\S+)\s*$}
    foreach {- name value} [regexp -all -inline -nocase -line $pattern [control_section $bench]] {
        if {![catch {spice_number $value} number]} {
            dict set values [string tolower $name] $number
        }
    }
    return $values
}

# The deck's .param and .csparam lines outside .control, verbatim, in order, less the .param
# lines that set a name of skip (one that sets such a name and another is an error)
proc measures::deck_parameter_lines {bench skip} {
    set lines {}
    set inside 0
    set previous ""
    foreach line [split [read_text [deck_path $bench]] \n] {
        if {[string match +* $line] && [regexp -nocase {^\s*\.(cs)?param\s} $previous]} {
            error "$bench: a continued parameter line is not copied: '$previous'"
        }
        set previous $line
        if {[regexp -nocase {^\s*\.control\M} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\s*\.endc\M} $line]} {
            set inside 0
            continue
        }
        if {$inside || ![regexp -nocase {^\s*\.(cs)?param\s} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.csparam\s} $line]} {
            lappend lines $line
            continue
        }
        set body [lindex [split $line \$] 0]
        set names [lmap {- name} [regexp -all -inline {(\w+)\s*=} $body] {string tolower $name}]
        set skipped {}
        foreach name $names {
            if {$name in $skip} {
                lappend skipped $name
            }
        }
        if {$skipped eq {}} {
            lappend lines $line
        } elseif {[llength $names] > 1} {
            error "$bench: '$line' sets [join $skipped {, }] with other names; it cannot be replaced"
        }
    }
    return $lines
}

# ---- one run ----

# Echoed figures (name = number), finite values only
proc measures::parse_run {code output deck} {
    set figures [dict create]
    set repeats {}
    foreach line [split $output \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name text]} {
            continue
        }
        if {[catch {decimal $text} value] || ![finite $value]} {
            continue
        }
        if {[dict exists $figures $name] && $name ni $repeats} {
            lappend repeats $name
        }
        dict set figures $name $value
    }
    return [dict create code $code output $output deck $deck figures $figures repeats $repeats]
}

# A figure printed exactly once, or an error
proc measures::figure {run name} {
    if {![dict exists $run figures $name]} {
        error "no figure $name; output tail:\n[tail $run]"
    }
    if {$name in [dict get $run repeats]} {
        error "figure $name printed more than once"
    }
    return [dict get $run figures $name]
}

proc measures::tail {run {lines 25}} {
    set all [split [string trimright [dict get $run output] \n] \n]
    return [join [lrange $all end-[expr {$lines - 1}] end] \n]
}

proc measures::temporary_folder {} {
    variable serial
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    while 1 {
        set path [file join $base [format refbuf_meas_%d_%d_%06d [pid] [incr serial] \
                                       [expr {int(rand() * 1e6)}]]]
        if {![file exists $path]} {
            file mkdir $path
            return $path
        }
    }
}

# ngspice -b in its own folder, giving exit code and output
proc measures::ngspice_batch {folder path environment} {
    variable ngspice
    variable timeout

    # environment of the child only
    set saved {}
    foreach {name value} $environment {
        lappend saved $name [expr {[info exists ::env($name)] ? [list 1 $::env($name)] : {0 {}}}]
        set ::env($name) $value
    }
    set previous [pwd]
    cd $folder
    set failed [catch {open |[list $ngspice -b $path 2>@1] r} channel options]
    cd $previous
    foreach {name old} $saved {
        lassign $old present value
        if {$present} {
            set ::env($name) $value
        } else {
            unset ::env($name)
        }
    }
    if {$failed} {
        return -options $options $channel
    }

    set state [namespace current]::run_[incr ::measures::serial]
    set ${state}(output) ""
    set ${state}(done) 0
    fconfigure $channel -blocking 0 -encoding utf-8 -translation auto
    fileevent $channel readable [list [namespace current]::collect $channel $state]
    set timer [after [expr {$timeout * 1000}] [list set ${state}(done) timeout]]
    vwait ${state}(done)
    after cancel $timer
    fileevent $channel readable {}
    set output [set ${state}(output)]
    set outcome [set ${state}(done)]
    unset $state

    # a time-out kills the child by its own id and is a failed run
    if {$outcome eq "timeout"} {
        foreach child [pid $channel] {
            catch {exec kill -KILL $child}
        }
        fconfigure $channel -blocking 1
        catch {close $channel}
        return [list -1 "$output\n(timeout after $timeout s)"]
    }

    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        switch -- [lindex $status 0] {
            CHILDSTATUS { set code [lindex $status 2] }
            CHILDKILLED { set code -[lindex $status 2] }
            NONE        { set code 0 }
            default     { return -options $options $message }
        }
    }
    return [list $code $output]
}

proc measures::collect {channel state} {
    append ${state}(output) [read $channel]
    if {[eof $channel]} {
        set ${state}(done) eof
    }
}

# Runs the .control section of benches/<bench>.sp on tests/cases/<case>
#   -parameters  name value pairs written as .param lines before the fragment
#   -edits       pattern replacement pairs for the fragment, each matching at least once
#   -kit         the stimulus uses kit devices: the kit's .spiceinit and PDK are set
#   -title       the deck's title in place of the case's name
#   -deck        the deck's own .param and .csparam lines go before the fragment, less those
#                of a name that -parameters sets; without it, only the deck's lp lines do
proc measures::run_measure {bench case args} {
    variable cases
    set options [dict merge {-parameters {} -edits {} -kit 0 -title {} -deck 0} $args]
    dict for {option -} $options {
        if {$option ni {-parameters -edits -kit -title -deck}} {
            error "run_measure: unknown option $option"
        }
    }

    set control [control_section $bench]
    set fragment [read_text [file join $cases $case]]
    foreach {pattern replacement} [dict get $options -edits] {
        set count [regsub -all -nocase -line -- $pattern $fragment $replacement fragment]
        if {$count == 0} {
            error "$case: edit '$pattern' matched nothing"
        }
    }

    set title [dict get $options -title]
    if {$title eq ""} {
        set title $case
    }
    set head [list "* measurement test: $title on benches/$bench.sp"]
    foreach {name value} [dict get $options -parameters] {
        lappend head ".param $name=$value"
    }
    set given [lmap {name -} [dict get $options -parameters] {string tolower $name}]
    if {[dict get $options -deck]} {
        lappend head {*}[deck_parameter_lines $bench $given]
    } else {
        # the mode: a deck's control section reads lp for its IREF window
        foreach line [deck_parameter_lines $bench $given] {
            if {[regexp -nocase {^\s*\.(cs)?param\s+lp\s*=} $line]} {
                lappend head $line
            }
        }
    }
    set deck "[join $head \n]\n[string trimright $fragment]\n$control.end\n"

    # fresh folder for each run
    set environment {OMP_NUM_THREADS 1}
    set folder [temporary_folder]
    try {
        if {[dict get $options -kit]} {
            if {![info exists ::env(PDK_ROOT)]} {
                error "PDK_ROOT is not set: a kit stimulus cannot run"
            }
            file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
            lappend environment PDK ihp-sg13g2
        }
        set path [file join $folder test.cir]
        write_text $path $deck
        lassign [ngspice_batch $folder $path $environment] code output
    } finally {
        file delete -force $folder
    }
    set run [parse_run $code $output $deck]

    # a run that did not finish measures nothing, whatever it printed before
    if {$code != 0} {
        error "ngspice did not finish (exit code $code); output tail:\n[tail $run]"
    }
    return $run
}
