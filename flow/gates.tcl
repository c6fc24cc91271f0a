# ------------------------------------------------------------------------------
# gates.tcl: routed refbuf_ctrl as SPICE on the kit's cells
# ------------------------------------------------------------------------------

# ---- setting
set design    refbuf_ctrl
set ports     {clk rst_n en run ready}
set supplies  {VDD VSS}
set work      $::env(REFBUF_WORK)
set database  [file join $work results ihp-sg13g2 $design base 6_final.odb]
set output    [file join $work ${design}_gates.spice]
set cells     [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# ---- kit subcircuits
# Pin order of every cell, as the kit's SPICE declares it
proc read_pin_orders {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set orders [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set words {}
            foreach word [regexp -all -inline {\S+} $pins] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend words $word
            }
            dict set orders $name $words
        }
    }
    return $orders
}

# Net names that ngspice reads as they are: count\[2\] becomes count_2
proc node_name {name} {
    set name [string map {\\ "" \[ _ \] ""} $name]
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# ---- netlist
read_db $database
set block  [ord::get_db_block]
set orders [read_pin_orders $cells]

foreach name [concat $ports $supplies] {
    if {[$block findBTerm $name] eq "NULL"} {
        error "$design has no port $name"
    }
}
if {[llength [$block getBTerms]] != [llength $ports] + [llength $supplies]} {
    error "$design has ports beyond [concat $ports $supplies]"
}

set lines {}
set count 0
set left_out 0
set seen [dict create]
foreach instance [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} \
        [$block getInsts]] {
    set master [$instance getMaster]
    set cell [$master getName]

    # Fill and decap cells have supply pins only
    set signal 0
    foreach terminal [$master getMTerms] {
        if {[$terminal getSigType] ni {POWER GROUND}} {
            set signal 1
        }
    }
    if {!$signal} {
        incr left_out
        continue
    }
    if {![dict exists $orders $cell]} {
        error "$cell ([$instance getName]) has no subcircuit in $cells"
    }

    set nodes {}
    foreach pin [dict get $orders $cell] {
        set terminal [$instance findITerm $pin]
        if {$terminal eq "NULL"} {
            error "$cell has pin $pin in the kit's SPICE and not in its LEF"
        }
        set net [$terminal getNet]
        if {$net eq "NULL"} {
            lappend nodes [node_name "open_[$instance getName]_$pin"]
        } else {
            lappend nodes [node_name [$net getName]]
        }
    }
    set element X[node_name [$instance getName]]
    if {[dict exists $seen $element]} {
        error "two instances are written as $element"
    }
    dict set seen $element 1
    lappend lines "$element [join $nodes] $cell"
    incr count
}

# ---- writing
set channel [open $output w]
puts $channel "* $design: routed gates (6_final.odb) on the kit's sg13g2_stdcell SPICE"
puts $channel "* $count cells; $left_out fill cells left out; supplies [join $supplies]"
puts $channel ""
puts $channel ".subckt $design [join [concat $ports $supplies]]"
puts $channel [join $lines \n]
puts $channel ".ends $design"
close $channel
puts "gates: $count cells in $output ($left_out fill cells left out)"
