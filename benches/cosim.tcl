# ------------------------------------------------------------------------------
# cosim.tcl: whole-circuit deck with the routed controller in Icarus
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval cosim {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable iverilog iverilog
    variable ngspice  ngspice
    variable netlist  flow/refbuf_ctrl_final.v

    # d_cosim's ivlng maps scalar ports in this order, inputs first
    variable inputs   {clk rst_n en lp}
    variable outputs  {run lp_run ready}

    # lines of an ngspice log that void the run
    variable faults {^\s*(error|fatal)\y|aborted|not available|no such|singular|too small|cannot|unable|failed}
}

# ---- files ----

proc cosim::read_text {path} {
    if {![file isfile $path]} {
        error "no file at '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc cosim::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc cosim::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# ---- controller ----

# Scalar ports and a time scale: a vector port, or none, leaves d_cosim's outputs unknown
proc cosim::wrapper {} {
    variable inputs
    variable outputs
    set ports [concat [lmap name $inputs {string cat "input " $name}] \
                      [lmap name $outputs {string cat "output " $name}]]
    set connections [lmap name [concat $inputs $outputs] {string cat . $name ( $name )}]
    return "`timescale 1ns / 10ps\nmodule wrap ([join $ports {, }]);\n    refbuf_ctrl controller\
        ([join $connections {, }]);\nendmodule\n"
}

# ctrl.vvp in folder, from the committed gate netlist and the kit's cell models
proc cosim::compile {folder} {
    variable root
    variable iverilog
    variable netlist
    set models [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set wrap [file join $folder wrap.v]
    write_text $wrap [wrapper]
    set program [file join $folder ctrl.vvp]
    file delete $program
    set command [list $iverilog -o $program -s wrap $wrap [file join $root $netlist] \
        [file join $models sg13g2_stdcell.v] [file join $models sg13g2_udp.v]]
    set log [file join $folder compile.log]

    # The kit's models draw "sorry: ifnone" warnings from Icarus; the program is still written
    catch {exec {*}$command >& $log}
    if {![file isfile $program]} {
        error "iverilog wrote no ctrl.vvp, see $log"
    }
}

# ---- deck ----

# The bench deck with the header, the cells and the kit's std cells added, its includes made
# absolute, and its own .param lines left out where the header sets the same name
proc cosim::deck {bench header netlist} {
    set cells [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice \
        sg13g2_stdcell.spice]
    set given {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.param\s+(\w+)\s*=} [read_text $header]] {
        lappend given [string tolower $name]
    }

    set lines [split [read_text $bench] \n]
    set body [list [lindex $lines 0] \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$cells\""]
    set folder [file dirname [file normalize $bench]]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^(\s*\.include\s+)"?([^"\s]+)"?\s*$} $line -> head path]} {
            set line "$head\"[file normalize [file join $folder $path]]\""
        } elseif {[regexp -nocase {^\s*\.param\s+(\w+)\s*=[^=]*$} $line -> name]
                  && [string tolower $name] in $given} {
            set line "* $line (the header's)"
        }
        lappend body $line
    }
    return [join $body \n]
}

# ---- run ----

# Figures of the log (name = number) and the lines that the deck echoed; an error for a
# line that voids the run
proc cosim::read_log {text} {
    variable faults
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase $faults $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^\s*([A-Za-z_]\w*) = (\S+)\s*$} $line]
                || [regexp {^\w+: } $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

proc cosim::run {bench} {
    variable ngspice
    set folder [file normalize [environment SIGNOFF_DIR]]
    set header [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    file mkdir $folder

    compile $folder
    set deck [file join $folder run.sp]
    write_text $deck [deck $bench $header $netlist]
    set log [file join $folder run.log]

    # ngspice finds ctrl.vvp in its working folder
    set here [pwd]
    cd $folder
    set failed [catch {exec $ngspice -b $deck >& $log} message]
    cd $here
    set lines [read_log [read_text $log]]
    if {$failed} {
        error "ngspice failed ($message), see $log"
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "cosim: usage: tclsh benches/cosim.tcl DECK"
        exit 1
    }
    if {[catch {cosim::run [lindex $::argv 0]} message]} {
        puts stderr "cosim: $message"
        exit 1
    }
}
