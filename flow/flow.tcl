# ------------------------------------------------------------------------------
# flow.tcl: refbuf_ctrl through ORFS, DRC and the gate netlist
# ------------------------------------------------------------------------------

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build flow]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}

# ---- stock flow
# ORFS keeps finished stages; a fresh folder each run keeps the reports of this RTL only
file delete -force $work
file mkdir $work
set start [clock seconds]
set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $here config.mk] \
    WORK_HOME=$work NUM_CORES=3]
if {[catch {exec {*}$make finish >@ stdout 2>@ stderr} message]} {
    puts stderr "flow: ORFS failed: $message"
    exit 1
}

# ---- DRC
# The kit's deck as the flow's own drc target runs it, without the global density rules
# (Activ, GatPoly and metal density over the die), which hold for a chip after its fill
set reports [file join $work reports ihp-sg13g2 refbuf_ctrl base]
set logs    [file join $work logs ihp-sg13g2 refbuf_ctrl base]
set deck    [file join $::env(FLOW_HOME) platforms ihp-sg13g2 drc sg13g2_minimal.lydrc]
set gds     [file join $work results ihp-sg13g2 refbuf_ctrl base 6_final.gds]
set drc [list klayout -b -rd in_gds=$gds -rd report_file=[file join $reports refbuf_drc.lyrdb] \
    -rd densityRules=false -rd threads=1 -r $deck]
if {[catch {exec {*}$drc > [file join $logs refbuf_drc.log] 2>@ stderr} message]} {
    puts stderr "flow: DRC failed: $message"
    exit 1
}

# ---- gate netlist
set netlist [list openroad -no_init -no_splash -exit [file join $here gates.tcl]]
set ::env(REFBUF_WORK) $work
if {[catch {exec {*}$netlist >@ stdout 2>@ stderr} message]} {
    puts stderr "flow: the gate netlist failed: $message"
    exit 1
}

puts "flow: done in [expr {[clock seconds] - $start}] s, results under $work"
