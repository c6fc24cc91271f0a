* sat_stub: the core's hierarchy of schematic names (XDUT.XC.XAMP, .XBIAS, .XREP, .XCOMP)
* with one kit device per listed name, each biased alone by its own sources: VGS 1 V
* (VSG for the PMOS), W 10u L 1u, VDS = vsat + k * 10 mV for device k (its place in the
* bench's list, 1 = XAMP.XM1 ... 21 = XREP.XMR2), except device k = pick, which gets
* VDS = vtri (triode). MZ sits at VDS = vzds with VGS 1 V. Needs the kit (-kit 1).
* The case supplies pick, vsat, vtri, vzds.
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 vg=1.0
VDD avdd 0 {vdd}
XDUT avdd stub_refbuf
.subckt stub_refbuf avdd
XC avdd stub_core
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
XM7    dm7 gm7 avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 8
VDm7    avdd dm7 {pick==8 ? vtri : vsat+8*10m}
VGm7    avdd gm7 {vg}
XM7C   dm7c gm7c avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 9
VDm7c   avdd dm7c {pick==9 ? vtri : vsat+9*10m}
VGm7c   avdd gm7c {vg}
XMP1   dmp1 gmp1 avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 10
VDmp1   avdd dmp1 {pick==10 ? vtri : vsat+10*10m}
VGmp1   avdd gmp1 {vg}
XMP1C  dmp1c gmp1c avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 11
VDmp1c  avdd dmp1c {pick==11 ? vtri : vsat+11*10m}
VGmp1c  avdd gmp1c {vg}
XMP2   dmp2 gmp2 avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 12
VDmp2   avdd dmp2 {pick==12 ? vtri : vsat+12*10m}
VGmp2   avdd gmp2 {vg}
XMPR   dmpr gmpr avdd avdd sg13_hv_pmos w=10u l=1u   $ list place 13
VDmpr   avdd dmpr {pick==13 ? vtri : vsat+13*10m}
VGmpr   avdd gmpr {vg}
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
