* pdown_supply: known AVDD current and VOUT around the pdown bench's PD edge (15 us).
* AVDD ramps from 0 in 1 us. The IP is an ideal current sink from AVDD: ion until 15 us,
* then imid (the PD transient) to 34 us and ipd from 35 us, so the 35 to 40 us average is ipd.
* VOUT = VIN + vos until 15 us, falls to vpd0 by 20 us, stays to 30 us and moves linearly
* by dvpd to 40 us: VOUT moves |dvpd| between 30 and 40 us, and its 35 to 40 us average is
* vpd0 + 0.75 dvpd. IREF (the current of XDUT.VIREF) is iref until
* 15 us and 1 nA from 15.1 us: the reference is off in PD. Needs the kit (-kit 1).
* The case supplies ion imid ipd vos vpd0 dvpd iref.
.lib cornerMOShv.lib mos_tt
VDD  avdd 0 pwl(0 0 1u 3.3)
IDD  avdd 0 pwl(0 {ion} 15u {ion} 15.1u {imid} 34u {imid} 35u {ipd})
VIN  vin 0 1.2
VOUT vout 0 pwl(0 0 1u {1.2+vos} 15u {1.2+vos} 20u {vpd0} 30u {vpd0} 40u {vpd0+dvpd})
VDDI vddi 0 3.3                        $ the IREF device's own rail, not AVDD
XDUT vddi stub_refbuf
.subckt stub_refbuf vddi
VIREF vddi iref 0                      $ the IREF meter of spice/refbuf.sp
XI iref stub_ref
.ends stub_refbuf
.subckt stub_ref vddi
ROUT  vddi d 1                         $ the reference's output; IREF = iref, then 1 nA in PD
IB    d 0 pwl(0 {iref} 15u {iref} 15.1u 1n)
.ends stub_ref
.save v(vout) v(vin) i(vdd) i(v.xdut.viref)
