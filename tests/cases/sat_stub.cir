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
.subckt stub_amp avdd
XM1    dm1 gm1 avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 1
VDm1    avdd dm1 {pick==1 ? vtri : vsat+1*10m}
VGm1    avdd gm1 {vg}
XM2    dm2 gm2 avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 2
VDm2    avdd dm2 {pick==2 ? vtri : vsat+2*10m}
VGm2    avdd gm2 {vg}
XM3    dm3 gm3 0 0 sg13_hv_nmos w=10u l=1u   $ list place 3
VDm3    dm3 0 {pick==3 ? vtri : vsat+3*10m}
VGm3    gm3 0 {vg}
XM4    dm4 gm4 0 0 sg13_hv_nmos w=10u l=1u   $ list place 4
VDm4    dm4 0 {pick==4 ? vtri : vsat+4*10m}
VGm4    gm4 0 {vg}
XM6    dm6 gm6 0 0 sg13_hv_nmos w=10u l=1u   $ list place 5
VDm6    dm6 0 {pick==5 ? vtri : vsat+5*10m}
VGm6    gm6 0 {vg}
.ends stub_amp
.subckt stub_mirrors avdd
XMPT   dmpt gmpt avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 6
VDmpt   avdd dmpt {pick==6 ? vtri : vsat+6*10m}
VGmpt   avdd gmpt {vg}
XMPTC  dmptc gmptc avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 7
VDmptc  avdd dmptc {pick==7 ? vtri : vsat+7*10m}
VGmptc  avdd gmptc {vg}
XM7A   dm7a gm7a avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 8
VDm7a   avdd dm7a {pick==8 ? vtri : vsat+8*10m}
VGm7a   avdd gm7a {vg}
XM7CA  dm7ca gm7ca avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 9
VDm7ca  avdd dm7ca {pick==9 ? vtri : vsat+9*10m}
VGm7ca  avdd gm7ca {vg}
XMP1   dmp1 gmp1 avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 10
VDmp1   avdd dmp1 {pick==10 ? vtri : vsat+10*10m}
VGmp1   avdd gmp1 {vg}
XMP1C  dmp1c gmp1c avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 11
VDmp1c  avdd dmp1c {pick==11 ? vtri : vsat+11*10m}
VGmp1c  avdd gmp1c {vg}
XMP2   dmp2 gmp2 avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 12
VDmp2   avdd dmp2 {pick==12 ? vtri : vsat+12*10m}
VGmp2   avdd gmp2 {vg}
XMPRA  dmpra gmpra avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 13
VDmpra  avdd dmpra {pick==13 ? vtri : vsat+13*10m}
VGmpra  avdd gmpra {vg}
XMN1   dmn1 gmn1 0 0 sg13_hv_nmos w=10u l=1u   $ list place 14
VDmn1   dmn1 0 {pick==14 ? vtri : vsat+14*10m}
VGmn1   gmn1 0 {vg}
XMN1C  dmn1c gmn1c 0 0 sg13_hv_nmos w=10u l=1u   $ list place 15
VDmn1c  dmn1c 0 {pick==15 ? vtri : vsat+15*10m}
VGmn1c  gmn1c 0 {vg}
XMN2   dmn2 gmn2 0 0 sg13_hv_nmos w=10u l=1u   $ list place 16
VDmn2   dmn2 0 {pick==16 ? vtri : vsat+16*10m}
VGmn2   gmn2 0 {vg}
XMN2C  dmn2c gmn2c 0 0 sg13_hv_nmos w=10u l=1u   $ list place 17
VDmn2c  dmn2c 0 {pick==17 ? vtri : vsat+17*10m}
VGmn2c  gmn2c 0 {vg}
XMN3   dmn3 gmn3 0 0 sg13_hv_nmos w=10u l=1u   $ list place 18
VDmn3   dmn3 0 {pick==18 ? vtri : vsat+18*10m}
VGmn3   gmn3 0 {vg}
XMN3C  dmn3c gmn3c 0 0 sg13_hv_nmos w=10u l=1u   $ list place 19
VDmn3c  dmn3c 0 {pick==19 ? vtri : vsat+19*10m}
VGmn3c  gmn3c 0 {vg}
XM7B   dm7b gm7b avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 35
VDm7b   avdd dm7b {pick==35 ? vtri : vsat+35*10m}
VGm7b   avdd gm7b {vg}
XM7CB  dm7cb gm7cb avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 36
VDm7cb  avdd dm7cb {pick==36 ? vtri : vsat+36*10m}
VGm7cb  avdd gm7cb {vg}
XMPRB  dmprb gmprb avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 37
VDmprb  avdd dmprb {pick==37 ? vtri : vsat+37*10m}
VGmprb  avdd gmprb {vg}
.ends stub_mirrors
.subckt stub_replica avdd
XMR1   dmr1 gmr1 0 0 sg13_hv_nmos w=10u l=1u   $ list place 20
VDmr1   dmr1 0 {pick==20 ? vtri : vsat+20*10m}
VGmr1   gmr1 0 {vg}
XMR2   dmr2 gmr2 0 0 sg13_hv_nmos w=10u l=1u   $ list place 21
VDmr2   dmr2 0 {pick==21 ? vtri : vsat+21*10m}
VGmr2   gmr2 0 {vg}
.ends stub_replica
.subckt stub_comp avdd
XMZ    dz gz 0 0 sg13_hv_nmos w=10u l=1u   $ triode by design: VDS = vzds
VDZ    dz 0 {vzds}
VGZ    gz 0 {vg}
.ends stub_comp
.subckt stub_ibias avdd
XMN1   dmn1 gmn1 0 0 sg13_hv_nmos w=10u l=1u   $ list place 22
VDmn1   dmn1 0 {pick==22 ? vtri : vsat+22*10m}
VGmn1   gmn1 0 {vg}
XMN2A  dmn2a gmn2a 0 0 sg13_hv_nmos w=10u l=1u   $ list place 23
VDmn2a  dmn2a 0 {pick==23 ? vtri : vsat+23*10m}
VGmn2a  gmn2a 0 {vg}
XMN2B  dmn2b gmn2b 0 0 sg13_hv_nmos w=10u l=1u   $ list place 24
VDmn2b  dmn2b 0 {pick==24 ? vtri : vsat+24*10m}
VGmn2b  gmn2b 0 {vg}
XMN2C  dmn2c gmn2c 0 0 sg13_hv_nmos w=10u l=1u   $ list place 25
VDmn2c  dmn2c 0 {pick==25 ? vtri : vsat+25*10m}
VGmn2c  gmn2c 0 {vg}
XMN2D  dmn2d gmn2d 0 0 sg13_hv_nmos w=10u l=1u   $ list place 26
VDmn2d  dmn2d 0 {pick==26 ? vtri : vsat+26*10m}
VGmn2d  gmn2d 0 {vg}
XMNC1  dmnc1 gmnc1 0 0 sg13_hv_nmos w=10u l=1u   $ list place 27
VDmnc1  dmnc1 0 {pick==27 ? vtri : vsat+27*10m}
VGmnc1  gmnc1 0 {vg}
XMNC2  dmnc2 gmnc2 0 0 sg13_hv_nmos w=10u l=1u   $ list place 28
VDmnc2  dmnc2 0 {pick==28 ? vtri : vsat+28*10m}
VGmnc2  gmnc2 0 {vg}
XMP1   dmp1 gmp1 avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 29
VDmp1   avdd dmp1 {pick==29 ? vtri : vsat+29*10m}
VGmp1   avdd gmp1 {vg}
XMP2   dmp2 gmp2 avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 30
VDmp2   avdd dmp2 {pick==30 ? vtri : vsat+30*10m}
VGmp2   avdd gmp2 {vg}
XMPC1  dmpc1 gmpc1 avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 31
VDmpc1  avdd dmpc1 {pick==31 ? vtri : vsat+31*10m}
VGmpc1  avdd gmpc1 {vg}
XMPC2  dmpc2 gmpc2 avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 32
VDmpc2  avdd dmpc2 {pick==32 ? vtri : vsat+32*10m}
VGmpc2  avdd gmpc2 {vg}
XMP5   dmp5 gmp5 avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 33
VDmp5   avdd dmp5 {pick==33 ? vtri : vsat+33*10m}
VGmp5   avdd gmp5 {vg}
XMOUT  dmout gmout avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 34
VDmout  avdd dmout {pick==34 ? vtri : vsat+34*10m}
VGmout  avdd gmout {vg}
XSR0   dsr0 gsw 0 0 sg13_hv_nmos w=20u l=0.5u   $ switch on: VDS = vsw
VDSR0  dsr0 0 {vsw}
XSRN   dsrn gsw 0 0 sg13_hv_nmos w=20u l=0.5u
VDSRN  dsrn 0 {vsw}
XSRC   dsrc gswp avdd avdd sg13_hv_pmos w=40u l=0.5u
VDSRC  avdd dsrc {vsw}
VGSW   gsw 0 {vgsw}
VGSWP  avdd gswp {vgsw}
XR0L   r0l 0 0 rppd w=2u l=28.5u b=0   $ segment at VSEG = vseg
VR0L   r0l 0 {vseg}
XRNL   rnl 0 0 rppd w=1u l=40u b=0
VRNL   rnl 0 {vseg}
XRCL   rcl 0 0 rppd w=1u l=35u b=0
VRCL   rcl 0 {vseg}
.ends stub_ibias
