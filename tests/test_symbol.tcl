# ------------------------------------------------------------------------------
# test_symbol.tcl: pin order of the macro's xschem symbol
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] report.tcl]

# ---- setting ----

namespace eval symbol {
    variable here       [file dirname [file normalize [info script]]]
    variable root       [file dirname $here]
    variable symbol     [file join $root xschem refbuf_macro.sym]
    variable subckt     [file join $root spice refbuf_macro.sp]
    variable cases      [file join $here cases]
    variable cell       refbuf_macro
    variable instance   x1
    variable timeout    60
    variable temporary  [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    variable folder     [file join $temporary refbuf_symbol_[pid]]

    variable directions {
        VIN  in
        VOUT out
        RUN  in
        LP   in
        DVDD inout
        AVDD inout
        AVSS inout
    }

    variable sides {
        VIN  left
        VOUT right
        RUN  left
        LP   left
        DVDD top
        AVDD top
        AVSS bottom
    }

    # top-level port that drives or takes each pin direction
    variable port_symbols {
        in    ipin.sym
        out   opin.sym
        inout iopin.sym
    }
}

file mkdir $symbol::folder
report::start $symbol::folder known_misses_symbol.txt

# ---- reading ----

proc symbol::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Records of an xschem file, one Tcl list each, a braced value may run over lines
proc symbol::records {path} {
    set records {}
    set record ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        append record $line \n
        if {![info complete $record]} {
            continue
        }
        if {[string trim $record] ne ""} {
            if {[catch {llength $record}]} {
                error "[file tail $path] line $number: unparsed record: [string trim $record]"
            }
            lappend records [string trim $record]
        }
        set record ""
    }
    if {[string trim $record] ne ""} {
        error "[file tail $path]: unclosed brace in the last record"
    }
    return $records
}

# Value of key in an xschem property string, "" when absent
proc symbol::property {text key} {
    if {[regexp "(?:^|\\s)${key}=\"(\[^\"\]*)\"" $text -> value]} {
        return $value
    }
    if {[regexp "(?:^|\\s)${key}=(\\S+)" $text -> value]} {
        return $value
    }
    return ""
}

# Pins in file order, as {name direction x y}, x and y at the pin's centre
proc symbol::pins {path} {
    set pins {}
    foreach record [records $path] {
        if {[lindex $record 0] ne "B" || [lindex $record 1] != 5} {
            continue
        }
        lassign [lrange $record 2 6] x1 y1 x2 y2 text
        set name [property $text name]
        if {$name eq ""} {
            error "[file tail $path]: pin without a name: $record"
        }
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        lappend pins [list $name [property $text dir] $x $y]
    }
    if {$pins eq {}} {
        error "[file tail $path]: no pin"
    }
    return $pins
}

# Properties of the K record
proc symbol::header {path} {
    foreach record [records $path] {
        if {[lindex $record 0] eq "K"} {
            return [lindex $record 1]
        }
    }
    error "[file tail $path]: no K record"
}

# Text of the first T record
proc symbol::first_text {path} {
    foreach record [records $path] {
        if {[lindex $record 0] eq "T"} {
            return [lindex $record 1]
        }
    }
    error "[file tail $path]: no text"
}

# Both ends of every drawn line, as {x y}
proc symbol::line_ends {path} {
    set ends {}
    foreach record [records $path] {
        if {[lindex $record 0] eq "L"} {
            lassign [lrange $record 2 5] x1 y1 x2 y2
            lappend ends [list [expr {double($x1)}] [expr {double($y1)}]] \
                [list [expr {double($x2)}] [expr {double($y2)}]]
        }
    }
    return $ends
}

# SPICE lines with their + continuations joined, comments dropped
proc symbol::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && $lines ne {}} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Ports of the one .subckt line of cell
proc symbol::subckt_ports {path cell} {
    set found {}
    foreach line [spice_lines [read_text $path]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" &&
                [string equal -nocase [lindex $words 1] $cell]} {
            lappend found [lrange $words 2 end]
        }
    }
    if {[llength $found] != 1} {
        error "[file tail $path]: [llength $found] .subckt lines of $cell; expected 1"
    }
    set ports {}
    foreach word [lindex $found 0] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
            break
        }
        lappend ports $word
    }
    return $ports
}

# ---- netlisting ----

# A schematic with the symbol at the origin and a port of the pin's name on every pin
proc symbol::write_schematic {path symbol} {
    variable port_symbols
    variable instance
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" \
        "E {}" "C {$symbol} 0 0 0 0 {name=$instance}"]
    set index 0
    foreach pin [pins $symbol] {
        lassign $pin name direction x y
        if {![dict exists $port_symbols $direction]} {
            error "pin $name has direction '$direction'; expected in, out or inout"
        }
        set port [dict get $port_symbols $direction]
        lappend lines "C {$port} $x $y 0 0 {name=p[incr index] lab=$name}"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The SPICE netlist xschem writes of schematic, in batch and without X
proc symbol::netlist {schematic} {
    variable timeout
    set xschem [auto_execok xschem]
    if {$xschem eq ""} {
        error "xschem is not on PATH"
    }
    set limiter [auto_execok timeout]
    if {$limiter eq ""} {
        error "timeout is not on PATH, so the xschem run cannot be bounded"
    }

    set work [file dirname $schematic]
    set name [file rootname [file tail $schematic]].spice
    set output [file join $work $name]
    set errors [file join $work xschem_stderr.txt]
    set home [file join $work home]
    file mkdir $home
    file delete $output

    # xschem reads and writes its own folder in HOME, so it gets a fresh one here
    set command [list {*}$limiter $timeout {*}$xschem -n -s -q -x -r -o $work -N $name \
        $schematic < /dev/null > [file join $work xschem_stdout.txt] 2> $errors]
    set saved_home [array get ::env HOME]
    set saved_folder [pwd]
    set ::env(HOME) $home
    cd $work
    set code 0
    try {
        if {[catch {exec {*}$command} message options]} {
            set status [dict get $options -errorcode]
            set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        }
    } finally {
        cd $saved_folder
        unset ::env(HOME)
        array set ::env $saved_home
    }

    set stderr [read_text $errors]
    if {$code == 124} {
        error "xschem timed out after $timeout s\n$stderr"
    }
    if {$code != 0} {
        error "xschem exited with code $code\n$stderr"
    }
    foreach pattern {{SKIP RECORD} {unable to open} {Error} {open net}} {
        if {[string first $pattern $stderr] >= 0} {
            error "xschem reported '$pattern'\n$stderr"
        }
    }
    if {![file isfile $output] || [file size $output] == 0} {
        error "xschem wrote no netlist $name\n$stderr"
    }
    return [read_text $output]
}

# Words of the one instance line of name
proc symbol::instance_line {text name} {
    set found {}
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $name]} {
            lappend found $words
        }
    }
    if {$found eq {}} {
        error "no instance line of $name in the netlist\n$text"
    }
    if {[llength $found] > 1} {
        error "[llength $found] instance lines of $name in the netlist\n$text"
    }
    return [lindex $found 0]
}

# ---- checks ----

# Netlist the symbol in a folder of its own and check its nodes against the .subckt ports.
# A planted case is copied in under the cell's name, so it netlists as the cell.
proc symbol::check_order {label path} {
    variable folder
    variable subckt
    variable cell
    variable instance
    set work [file join $folder $label]
    file mkdir $work
    set symbol [file join $work $cell.sym]
    file copy -force $path $symbol
    set schematic [file join $work top.sch]
    write_schematic $schematic $symbol
    set text [netlist $schematic]

    set words [instance_line $text $instance]
    set nodes [lrange $words 1 end-1]
    set model [lindex $words end]
    set ports [subckt_ports $subckt $cell]
    if {$model ne $cell} {
        return -code error -errorcode {SYMBOL CELL} \
            "$instance calls '$model'; expected $cell\n[join $words]"
    }
    if {[llength $nodes] != [llength $ports]} {
        return -code error -errorcode {SYMBOL COUNT} \
            "$instance has [llength $nodes] nodes ($nodes); the .subckt has\
            [llength $ports] ports ($ports)"
    }
    set position 0
    foreach node $nodes port $ports {
        incr position
        if {$node ne $port} {
            return -code error -errorcode {SYMBOL ORDER} [join [list \
                "node $position of $instance is $node where the .subckt has $port" \
                [format "%-14s %s" "$instance nodes:" $nodes] \
                [format "%-14s %s" ".subckt ports:" $ports]] \n]
        }
    }
    return $text
}

# A planted case must say what it is, then be refused for the reason it was planted for
proc symbol::expect_refused {name reason} {
    variable cases
    set path [file join $cases $name]
    set text [first_text $path]
    if {![string match -nocase "*deliberate test case*" $text]} {
        error "$name: first text '$text' does not mark it as a deliberate test case"
    }
    if {![catch {check_order [file rootname $name] $path} message options]} {
        error "$name was accepted"
    }
    set code [dict get $options -errorcode]
    if {$code ne [list SYMBOL $reason]} {
        error "$name was refused for another reason than [string tolower $reason]:\n$message"
    }
}

# ---- report ----

proc symbol_test {name description body} {
    set failure [report::run_test $name $description ::symbol $body]
    report::record $name $failure [string trim $report::message]
}

# ---- cases ----

symbol_test symbol_header "a subcircuit symbol whose format lists the pins in file order" {
    set text [header $symbol]
    foreach {key want} {
        type     subcircuit
        format   {@name @pinlist @symname}
        template name=x1
    } {
        set got [property $text $key]
        if {$got ne $want} {
            error "$key is '$got'; expected '$want'"
        }
    }

    # spice_sym_def makes xschem take the pin order from the .subckt, hiding a wrong one
    if {[property $text spice_sym_def] ne ""} {
        error "spice_sym_def is set"
    }
}

symbol_test symbol_directions "every port of the .subckt as a pin, with its direction" {
    set got {}
    foreach pin [pins $symbol] {
        dict set got [lindex $pin 0] [lindex $pin 1]
    }
    set ports [subckt_ports $subckt $cell]
    if {[lsort [dict keys $got]] ne [lsort $ports]} {
        error "pins [dict keys $got]; the .subckt has $ports"
    }
    dict for {name want} $directions {
        if {[dict get $got $name] ne $want} {
            error "$name is '[dict get $got $name]'; expected $want"
        }
    }
}

symbol_test symbol_drawing "pins on the 10 grid, at the end of a line, on their side" {
    set pins [pins $symbol]
    set xs {}
    set ys {}
    foreach pin $pins {
        lappend xs [lindex $pin 2]
        lappend ys [lindex $pin 3]
    }
    set edges [dict create \
        left   [list 2 [tcl::mathfunc::min {*}$xs]] \
        right  [list 2 [tcl::mathfunc::max {*}$xs]] \
        top    [list 3 [tcl::mathfunc::min {*}$ys]] \
        bottom [list 3 [tcl::mathfunc::max {*}$ys]]]
    set ends [line_ends $symbol]
    set misses {}
    foreach pin $pins {
        lassign $pin name direction x y
        if {fmod($x, 10) != 0 || fmod($y, 10) != 0} {
            lappend misses "$name at ($x, $y) is off the 10 grid"
        }
        if {[list $x $y] ni $ends} {
            lappend misses "$name at ($x, $y) is at the end of no line"
        }
        if {![dict exists $sides $name]} {
            lappend misses "$name is no port of the macro"
            continue
        }
        set side [dict get $sides $name]
        lassign [dict get $edges $side] index edge
        if {[lindex $pin $index] != $edge} {
            lappend misses "$name at ($x, $y) is not on the $side side"
        }
    }
    if {$misses ne {}} {
        error [join $misses \n]
    }
}

symbol_test symbol_order "x1 nodes in the order of the .subckt ports" {
    check_order real $symbol
}

symbol_test symbol_no_stub "no empty .subckt of the macro in the netlist" {
    set text [check_order stub $symbol]
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" &&
                [string equal -nocase [lindex $words 1] $cell]} {
            error "the netlist defines $cell: $line"
        }
    }
}

symbol_test planted_swapped_pins "a symbol with RUN and LP swapped is refused" {
    expect_refused symbol_swapped_pins.sym ORDER
}

symbol_test planted_missing_pin "a symbol without DVDD is refused" {
    expect_refused symbol_missing_pin.sym COUNT
}

# ---- summary ----

report::note_listed_not_run
report::finish
