* wake_logic_ready: known VOUT, ready and IREF around the wake_logic bench's en edge (ten).
* The bench's own parameter lines come first (ten, tend). All times are absolute.
* VOUT: v0 until 50 ns after en, overshoots to vf + ov 0.5 us after en, holds vf + dvh from
*   1 us after en to tv and steps to vf in 10 ns (with |dvh| = 0.9 mV it leaves the +-0.6 mV
*   band last at tv + 3.3 ns). vf = 1.2 V + vos; VIN is 1.2 V.
* ready: a pulse of ag at tg (20 ns wide, none with ag = 0), then a 1 ns rise to DVDD at tr
*   (it crosses DVDD/2 at tr + 0.5 ns).
* IREF (the current of XDUT.VIREF) is 1 nA until 0.5 us after en and iref
*   from 1 us after en. Needs the kit (-kit 1).
* The case supplies v0 ov dvh tv vos tg ag tr iref, and dvdd for the bench's .csparam lines.
.lib cornerMOShv.lib mos_tt
.param vf={1.2+vos}
VIN  vin   0 1.2
VOUT vout  0 pwl(0 {v0} {ten+50n} {v0} {ten+0.5u} {vf+ov} {ten+1u} {vf+dvh} {tv} {vf+dvh}
+                {tv+10n} {vf})
VRDY ready 0 pwl(0 0 {tg} 0 {tg+1n} {ag} {tg+20n} {ag} {tg+21n} 0 {tr} 0 {tr+1n} {dvdd})
VDDI vddi  0 3.3                       $ the IREF device's own rail
XDUT vddi stub_refbuf
.subckt stub_refbuf vddi
VIREF vddi iref 0                      $ the IREF meter of spice/refbuf.sp
XI iref stub_ref
.ends stub_refbuf
.subckt stub_ref vddi
ROUT  vddi d 1                         $ the reference's output; IREF = IB
IB    d 0 pwl(0 1n {ten+0.5u} 1n {ten+1u} {iref})
.ends stub_ref
.save v(vout) v(vin) v(ready) i(v.xdut.viref)
