# ------------------------------------------------------------------------------
# n1_cap.tcl: extracted wiring and device capacitance on N1
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval n1_cap {
    variable cell    refbuf_core
    variable bias    refbuf_ibias
    variable net     n1
    variable ngspice ngspice
    variable timeout 600

    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

    # the kit's MOS subcircuits and the PSP instance inside each
    variable models {
        sg13_hv_nmos nsg13_hv_nmos
        sg13_hv_pmos nsg13_hv_pmos
    }
    variable terminals {d g s b}

    # PSP names its operating-point values by the electrical drain and source, which are the
    # netlist's source and drain when sdint = -1, so each pair below is mapped before it is used
    variable intrinsic {
        cdd cdg cds cdb cgd cgg cgs cgb csd csg css csb cbd cbg cbs cbb
    }
    variable extrinsic {
        g s cgsol
        g d cgdol
        s b cjs
        d b cjd
        g b cgbov
    }
    variable others {sdint mult nf lp_cgbov}
}

# ---- netlist ----

# Lines of a SPICE file with comments taken out and continuations joined
proc n1_cap::logical_lines {path} {
    if {![file isfile $path]} {
        error "no netlist at '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        regsub {;.*$} $line {} line
        regsub {(^|\s)\$.*$} $line {} line
        regsub -all {\s*=\s*} $line = line
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {$lines eq {}} {
                error "a continuation line with no line before it: '$line'"
            }
            lset lines end "[lindex $lines end] $rest"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Element lines of the cell's first definition, as lists of lower-case words
proc n1_cap::cell_elements {lines cell} {
    set inside 0
    set depth 0
    set elements {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {$words eq {}} {
            continue
        }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$inside} {
                incr depth
            } elseif {[lindex $words 1] eq $cell} {
                set inside 1
            }
            continue
        }
        if {$first eq ".ends"} {
            if {$inside && $depth > 0} {
                incr depth -1
            } elseif {$inside} {
                return $elements
            }
            continue
        }
        if {$inside && $depth == 0} {
            lappend elements $words
        }
    }
    if {$inside} {
        error "subckt $cell has no .ends"
    }
    error "no subckt $cell in the netlist"
}

# SPICE number with an optional scale and an optional farad unit (1.5f, 2pF, 1.018e-14)
proc n1_cap::spice_number {text} {
    variable scale
    set pattern {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(f)?$}
    if {![regexp $pattern [string tolower $text] -> mantissa prefix unit]} {
        error "'$text' is no SPICE number"
    }
    set value [scan $mantissa %g]
    if {$prefix ne ""} {
        set value [expr {$value * [dict get $scale $prefix]}]
    }
    return $value
}

# Nodes and value of a capacitor line
proc n1_cap::capacitor {words} {
    if {[llength $words] < 4} {
        error "capacitor line '[join $words]' has no value"
    }
    lassign $words name plus minus value
    regexp {^c=(.*)$} $value -> value
    if {[catch {spice_number $value} farads]} {
        error "capacitor $name: $farads"
    }
    foreach word [lrange $words 4 end] {
        if {![regexp {^m=(.+)$} $word -> multiplier] || [catch {spice_number $multiplier} count]} {
            error "capacitor $name: '$word' cannot be read"
        }
        set farads [expr {$farads * $count}]
    }
    if {$farads < 0} {
        error "capacitor $name has a negative value, [join $words]"
    }
    return [list [list $plus $minus] $farads]
}

# Nodes and subcircuit of an instance line
proc n1_cap::instance {words} {
    set positional {}
    set parameters 0
    foreach word [lrange $words 1 end] {
        if {$word eq "params:"} {
            continue
        }
        if {[string first = $word] >= 0} {
            set parameters 1
        } elseif {$parameters} {
            error "instance line '[join $words]' cannot be read"
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] < 2} {
        error "instance line '[join $words]' has no nodes"
    }
    return [list [lrange $positional 0 end-1] [lindex $positional end]]
}

# Wiring capacitance on the net, and the MOS devices with a terminal on it
proc n1_cap::scan_cell {elements net} {
    variable models
    variable terminals
    set wiring 0.0
    set devices {}
    set touched 0
    foreach words $elements {
        set name [lindex $words 0]
        switch -glob -- $name {
            .param* - .model* {
                continue
            }
            .* {
                error "line '[join $words]' inside the cell cannot be read"
            }
            c* {
                lassign [capacitor $words] nodes farads
                if {$net ni $nodes} {
                    continue
                }
                incr touched
                if {[lindex $nodes 0] ne [lindex $nodes 1]} {
                    set wiring [expr {$wiring + $farads}]
                }
            }
            x* {
                lassign [instance $words] nodes model
                if {$net ni $nodes} {
                    continue
                }
                incr touched
                if {![dict exists $models $model] || [llength $nodes] != 4} {
                    error "$name ($model) is on $net, and its capacitance cannot be read"
                }
                set on {}
                foreach index [lsearch -all -exact $nodes $net] {
                    lappend on [lindex $terminals $index]
                }
                lappend devices [list $name $model $on]
            }
            default {
                if {$net in [lrange $words 1 end]} {
                    error "$name is on $net, and only capacitors and sg13_hv MOS are read"
                }
            }
        }
    }
    if {!$touched} {
        error "no net $net in the cell"
    }
    return [dict create wiring $wiring devices $devices]
}

# ---- device capacitance ----

# Operating-point values read for each device; the gate-bulk overlap is computed from lp_cgbov
proc n1_cap::parameters {} {
    variable others
    variable intrinsic
    variable extrinsic
    set names [concat $others $intrinsic]
    foreach {first second name} $extrinsic {
        if {$name ne "cgbov"} {
            lappend names $name
        }
    }
    return $names
}

proc n1_cap::probe {device parameter} {
    variable models
    lassign $device name model
    return "@n.xc.$name.[dict get $models $model]\[$parameter\]"
}

# Capacitance of one device's terminals on the net, from its operating-point values
proc n1_cap::device_capacitance {on values} {
    variable extrinsic
    set electrical [dict create d d g g s s b b]
    if {[dict get $values sdint] < 0} {
        dict set electrical d s
        dict set electrical s d
    }
    set external [dict create]
    dict for {terminal mapped} $electrical {
        dict set external $mapped $terminal
    }
    dict set values cgbov [expr {[dict get $values lp_cgbov] * [dict get $values mult]
                                 * [dict get $values nf]}]

    set total 0.0
    foreach x $on {
        set ex [dict get $electrical $x]
        set total [expr {$total + abs([dict get $values c$ex$ex])}]
        foreach y $on {
            if {$y ne $x} {
                set total [expr {$total - [dict get $values c$ex[dict get $electrical $y]]}]
            }
        }
    }
    foreach {first second name} $extrinsic {
        set inside [expr {([dict get $external $first] in $on)
                          + ([dict get $external $second] in $on)}]
        if {$inside == 1} {
            set total [expr {$total + abs([dict get $values $name])}]
        }
    }
    return $total
}

# The mode from the header's .param lp (rows in LP set it to 1); 0 where the header sets none
proc n1_cap::mode {header} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    set mode 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\s+lp\s*=\s*(\S+)\s*$} $line -> value]} {
            if {![string is double -strict $value] || ($value != 0 && $value != 1)} {
                error "the header sets lp = $value, neither 0 nor 1"
            }
            set mode [expr {$value == 0 ? 0 : 1}]
        }
    }
    return $mode
}

proc n1_cap::deck {header netlist devices mode} {
    set probes {}
    foreach device $devices {
        foreach parameter [parameters] {
            lappend probes "print [probe $device $parameter]"
        }
    }
    return [join [list \
        "* n1_cap: operating point of the unity-gain follower" \
        "" \
        "*---- Include ----" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "" \
        "*---- Parameters ----" \
        ".param rs_l=77u          \$ 10 kOhm rppd source resistance (2 um wide, 38.5 squares)" \
        "" \
        "*---- Force ----" \
        "VDD  avdd 0 {vdd}" \
        "VREF vref 0 1.2" \
        "XRS  vref vin 0 rppd w=2u l={rs_l} b=0" \
        "VPD  pdsrc 0 0" \
        "XRPD pdsrc pd 0 rppd w=1u l=3.6u b=0" \
        "VLP  lpsrc 0 {$mode*vdd}" \
        "XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0" \
        "XI   iref pd lp avdd 0 refbuf_ibias" \
        "XC   vin vout vout iref pd lp avdd 0 refbuf_core" \
        "XCL  vout 0 cap_cmim w=57.7u l=57.7u" \
        "" \
        "*---- Options ----" \
        ".option method=gear reltol=1e-4" \
        "" \
        "*---- Control ----" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "print v(xc.n1)" \
        {*}$probes \
        ".endc" \
        ".end" \
        ""] \n]
}

# Values printed by ngspice, or the first line that voids the run
proc n1_cap::read_log {text} {
    set faults {^\s*(error|fatal)\y|aborted|not available|no such|singular|too small|transient op}
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase $faults $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc n1_cap::simulate {header netlist folder devices mode} {
    variable ngspice
    variable timeout
    set deck [file join $folder n1_cap.sp]
    set log [file join $folder n1_cap.log]
    set channel [open $deck w]
    puts -nonewline $channel [deck $header $netlist $devices $mode]
    close $channel

    set command [list $ngspice -b $deck]
    set limiter [auto_execok timeout]
    if {$limiter ne ""} {
        set command [list {*}$limiter $timeout {*}$command]
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$command >& $log} message]
    cd $here

    set text ""
    if {[file isfile $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    set values [read_log $text]
    if {$failed} {
        error "ngspice failed ($message), see $log"
    }
    return $values
}

# One value, numeric and finite
proc n1_cap::read_value {values name} {
    if {![dict exists $values $name]} {
        error "ngspice printed no $name"
    }
    set text [dict get $values $name]
    if {![string is double -strict $text] || !(abs($text) <= 1e300)} {
        error "$name = $text is no number"
    }
    return $text
}

# ---- run ----

proc n1_cap::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc n1_cap::figure {name value} {
    return [format "%s = %.6g" $name $value]
}

proc n1_cap::main {arguments} {
    variable cell
    variable bias
    variable net

    set netlist_only 0
    foreach word $arguments {
        if {$word eq "-netlist-only"} {
            set netlist_only 1
        } else {
            error "unknown argument '$word'"
        }
    }

    set netlist [environment SIGNOFF_NETLIST]
    set lines [logical_lines $netlist]
    set found [scan_cell [cell_elements $lines $cell] $net]
    set wiring_ff [expr {[dict get $found wiring] * 1e15}]
    set devices [dict get $found devices]

    set report {}
    if {$netlist_only} {
        foreach device $devices {
            lassign $device name model on
            lappend report "$net device $name $model [join $on]"
        }
        lappend report [figure n1_wiring_ff $wiring_ff]
        puts [join $report \n]
        return
    }
    if {$devices eq {}} {
        error "no MOS device on $net"
    }

    # the follower needs the bias block, so the bench's cell list must name it too
    if {[catch {cell_elements $lines $bias}]} {
        error "no subckt $bias in the netlist"
    }

    set header [file normalize [environment SIGNOFF_HEADER]]
    set folder [environment SIGNOFF_DIR]
    if {![file isfile $header]} {
        error "no header at '$header'"
    }
    set values [simulate $header [file normalize $netlist] $folder $devices [mode $header]]
    set level [read_value $values v(xc.$net)]

    # n1_total_ff holds the wiring to every other net and each device's own capacitance at its N1
    # terminals (intrinsic, overlap and junction) at the operating point. It leaves out Cc, which
    # MZ's channel links to N1, and the Miller multiplication of M6's gate-drain capacitance.
    set devices_ff 0.0
    lappend report [format "%s operating point %.6f V" $net $level]
    foreach device $devices {
        lassign $device name model on
        set read [dict create]
        foreach parameter [parameters] {
            dict set read $parameter [read_value $values [string tolower [probe $device $parameter]]]
        }
        set farads [device_capacitance $on $read]
        set devices_ff [expr {$devices_ff + $farads * 1e15}]
        lappend report [format "%s %s %s %s %.4f fF" $net $name $model [join $on] [expr {$farads * 1e15}]]
    }
    lappend report [figure n1_wiring_ff $wiring_ff]
    lappend report [figure n1_devices_ff $devices_ff]
    lappend report [figure n1_total_ff [expr {$wiring_ff + $devices_ff}]]
    puts [join $report \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {n1_cap::main $::argv} message]} {
        puts stderr "n1_cap: $message"
        exit 1
    }
}
