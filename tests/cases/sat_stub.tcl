# ------------------------------------------------------------------------------
# sat_stub.tcl: writes sat_stub.cir, the sat bench's device list as stubs
# ------------------------------------------------------------------------------
# Run: tclsh tests/cases/sat_stub.tcl (writes tests/cases/sat_stub.cir beside it).

# ---- the bench's list, in its order: block, instance, type
set listed {
    XC XAMP XM1 p   XC XAMP XM2 p   XC XAMP XM3 n   XC XAMP XM4 n   XC XAMP XM6 n
    XC XBIAS XMPT p   XC XBIAS XMPTC p   XC XBIAS XM7A p   XC XBIAS XM7CA p
    XC XBIAS XMP1 p   XC XBIAS XMP1C p   XC XBIAS XMP2 p   XC XBIAS XMPRA p
    XC XBIAS XMN1 n   XC XBIAS XMN1C n   XC XBIAS XMN2 n   XC XBIAS XMN2C n
    XC XBIAS XMN3 n   XC XBIAS XMN3C n   XC XREP XMR1 n   XC XREP XMR2 n
    XI - XMN1 n   XI - XMN2A n   XI - XMN2B n   XI - XMN2C n   XI - XMN2D n
    XI - XMNC1 n   XI - XMNC2 n   XI - XMP1 p   XI - XMP2 p
    XI - XMPC1 p   XI - XMPC2 p   XI - XMP5 p   XI - XMOUT p
    XC XBIAS XM7B p   XC XBIAS XM7CB p   XC XBIAS XMPRB p
}

# ---- one biased device a place
proc device {name type place} {
    set node [string tolower [string range $name 1 end]]
    set lines {}
    if {$type eq "p"} {
        lappend lines [format "%-6s d%s g%s avdd avdd sg13_hv_pmos w=10u l=1u   \$ list place %d" $name $node $node $place]
        lappend lines [format "VD%-5s avdd d%s {pick==%d ? vtri : vsat+%d*10m}" $node $node $place $place]
        lappend lines [format "VG%-5s avdd g%s {vg}" $node $node]
    } else {
        lappend lines [format "%-6s d%s g%s 0 0 sg13_hv_nmos w=10u l=1u   \$ list place %d" $name $node $node $place]
        lappend lines [format "VD%-5s d%s 0 {pick==%d ? vtri : vsat+%d*10m}" $node $node $place $place]
        lappend lines [format "VG%-5s g%s 0 {vg}" $node $node]
    }
    return $lines
}

set blocks [dict create]
set place 0
foreach {top block name type} $listed {
    incr place
    dict lappend blocks "$top $block" {*}[device $name $type $place]
}

# ---- MZ, the switches and their segments
dict lappend blocks "XC XCOMP" \
    "XMZ    dz gz 0 0 sg13_hv_nmos w=10u l=1u   \$ triode by design: VDS = vzds" \
    "VDZ    dz 0 {vzds}" \
    "VGZ    gz 0 {vg}"
dict lappend blocks "XI -" \
    "XSR0   dsr0 gsw 0 0 sg13_hv_nmos w=20u l=0.5u   \$ switch on: VDS = vsw" \
    "VDSR0  dsr0 0 {vsw}" \
    "XSRN   dsrn gsw 0 0 sg13_hv_nmos w=20u l=0.5u" \
    "VDSRN  dsrn 0 {vsw}" \
    "XSRC   dsrc gswp avdd avdd sg13_hv_pmos w=40u l=0.5u" \
    "VDSRC  avdd dsrc {vsw}" \
    "VGSW   gsw 0 {vgsw}" \
    "VGSWP  avdd gswp {vgsw}" \
    "XR0L   r0l 0 0 rppd w=2u l=28.5u b=0   \$ segment at VSEG = vseg" \
    "VR0L   r0l 0 {vseg}" \
    "XRNL   rnl 0 0 rppd w=1u l=40u b=0" \
    "VRNL   rnl 0 {vseg}" \
    "XRCL   rcl 0 0 rppd w=1u l=35u b=0" \
    "VRCL   rcl 0 {vseg}"

# ---- hierarchy as the bench reads it
set text {
* sat_stub: the buffer's hierarchy of schematic names (XDUT.XC.XAMP, .XBIAS, .XREP, .XCOMP and
* XDUT.XI), one kit device per listed name, each biased alone by its own sources: VGS 1 V (VSG
* for the PMOS), W 10u L 1u, VDS = vsat + k * 10 mV for device k (its place in the bench's list,
* 1 = XAMP.XM1 ... 34 = XI.XMOUT, 35 to 37 the halves B), except device k = pick, which gets
* VDS = vtri (triode). MZ sits at VDS = vzds with VGS 1 V; the reference's switches at VDS = vsw
* with VGS = vgsw, their rppd segments at vseg. Written by sat_stub.tcl. Needs the kit (-kit 1).
* The case supplies pick, vsat, vtri, vzds, vsw, vgsw, vseg.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=3.3 vg=1.0
VDD avdd 0 {vdd}
XDUT avdd stub_refbuf
.subckt stub_refbuf avdd
XC avdd stub_core
XI avdd stub_ibias
.ends stub_refbuf
.subckt stub_core avdd
XAMP  avdd stub_amp
XBIAS avdd stub_mirrors
XREP  avdd stub_replica
XCOMP avdd stub_comp
.ends stub_core
}
set names {"XC XAMP" stub_amp "XC XBIAS" stub_mirrors "XC XREP" stub_replica
           "XC XCOMP" stub_comp "XI -" stub_ibias}
foreach {key subckt} $names {
    append text ".subckt $subckt avdd\n"
    append text [join [dict get $blocks $key] \n] \n
    append text ".ends $subckt\n"
}

set out [open [file join [file dirname [file normalize [info script]]] sat_stub.cir] w]
puts -nonewline $out [string trimleft $text \n]
close $out
