* startup_settle: known last band exits of VOUT and of the AVDD current after the startup
* bench's AVDD ramp (0 to 3.3 V in tramp). All times are absolute.
* VOUT: 0 at time 0, overshoots to vf + ov at 0.5 us, holds vf + dvh from 1 us to tv and steps
*   to vf in 10 ns (with |dvh| = 0.9 mV it leaves the +-0.6 mV band last at tv + 3.3 ns).
*   vf = 1.2 V + vos; VIN is 1.2 V.
* AVDD current (an ideal sink): 0 at time 0, isurge at 0.5 us, holds idf (1 + ri) from 1 us to
*   ti and steps to idf in 10 ns (with |ri| = 1.5 % it leaves the +-1 % band last at ti + 3.3 ns).
* IREF: the current of XDUT.VIREF, 1 nA at time 0 and iref from 0.5 us.
* Start-up device: the current of VSUC, the meter of the bench's copy of XMSU, 30 uA from 0.2 us
*   to 0.5 us (the kick) and isu from 1 us.
* The case supplies tramp ov dvh tv vos isurge ri ti idf iref isu.
.lib cornerMOShv.lib mos_tt
.param vf={1.2+vos}
.csparam tramp={tramp}
VDD  avdd 0 pwl(0 0 {tramp} 3.3)
IDD  avdd 0 pwl(0 0 0.5u {isurge} 1u {idf*(1+ri)} {ti} {idf*(1+ri)} {ti+10n} {idf})
VIN  vin 0 1.2
VOUT vout 0 pwl(0 0 0.5u {vf+ov} 1u {vf+dvh} {tv} {vf+dvh} {tv+10n} {vf})
VPD  pd 0 0
VDDI vddi 0 3.3                        $ the IREF meter's own rail, not AVDD
XDUT vddi stub_refbuf
.subckt stub_refbuf vddi
VIREF vddi iref 0                      $ the IREF meter of spice/refbuf.sp
XI iref stub_ref
.ends stub_refbuf
.subckt stub_ref vddi
ROUT  vddi d 1                         $ the reference's output; IREF = IB
IB    d 0 pwl(0 1n 0.5u {iref})
.ends stub_ref
VSU   su 0 3.3                         $ the copy's own rail, outside the IREF meter
VSUC  su sudc 0                        $ the bench's meter of XMSU's copy
IS    sudc 0 pwl(0 0 0.2u 30u 0.5u 30u 1u {isu})
.save v(vout) v(vin) i(vdd) i(v.xdut.viref) i(vsuc)
