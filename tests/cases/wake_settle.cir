* wake_settle: known last band exits of VOUT and of the AVDD current after the wake bench's
* PD edge (2 us), AVDD steady at 3.3 V. All times are absolute.
* VOUT: vpdo in PD, overshoots to vf + ov 0.5 us after the edge, holds vf + dvh from 1 us after
*   the edge to tv and steps to vf in 10 ns (with |dvh| = 0.9 mV it leaves the +-0.6 mV band
*   last at tv + 3.3 ns). vf = 1.2 V + vos; VIN is 1.2 V.
* AVDD current (an ideal sink): ipdo in PD, isurge 0.5 us after the edge, holds idf (1 + ri)
*   from 1 us after the edge to ti and steps to idf in 10 ns (with |ri| = 1.5 % it leaves the
*   +-1 % band last at ti + 3.3 ns).
* IREF (the current of XDUT.VIREF) is 1 nA in PD and iref from 0.5 us after
* the edge. Needs the kit (-kit 1).
* The case supplies vpdo ov dvh tv vos ipdo isurge ri ti idf iref.
.lib cornerMOShv.lib mos_tt
.param te=2u vf={1.2+vos}
VDD  avdd 0 3.3
IDD  avdd 0 pwl(0 {ipdo} {te} {ipdo} {te+0.5u} {isurge} {te+1u} {idf*(1+ri)} {ti} {idf*(1+ri)}
+ {ti+10n} {idf})
VIN  vin 0 1.2
VOUT vout 0 pwl(0 {vpdo} {te} {vpdo} {te+0.5u} {vf+ov} {te+1u} {vf+dvh} {tv} {vf+dvh} {tv+10n} {vf})
VDDI vddi 0 3.3                        $ the IREF device's own rail, not AVDD
XDUT vddi stub_refbuf
.subckt stub_refbuf vddi
VIREF vddi iref 0                      $ the IREF meter of spice/refbuf.sp
XI iref stub_ref
.ends stub_refbuf
.subckt stub_ref vddi
ROUT  vddi d 1                         $ the reference's output; IREF = IB
IB    d 0 pwl(0 1n {te} 1n {te+0.5u} {iref})
.ends stub_ref
.save v(vout) v(vin) i(vdd) i(v.xdut.viref)
