* conversion_trials: a known VOUT through the conversion bench's ten bit trials, no switches.
* VOUT rises from 0 to vs = 1.2 V + vos by 1 us and holds it to t0 = 30 us (the bench's first
* trial). Trial k spans t0 + k 400 ns to t0 + (k + 1) 400 ns: VOUT is kicked by +kick (even k)
* or -kick (odd k) 5 ns after the trial starts, is at vs + ek 300 ns after and holds that to the
* trial's end. So the error 1 ns before trial k's end is |ek|, and worst_err_mv = 1e3 max |ek|.
* VIN is 1.2 V. IREF is the current of XDUT.VIREF fed iref.
* Needs the kit (-kit 1). The case supplies vos kick e0 ... e9 iref.
.lib cornerMOShv.lib mos_tt
.param t0=30u vs={1.2+vos}
VDD  avdd 0 pwl(0 0 1u 3.3)
VIN  vin 0 1.2
VOUT vout 0 pwl(0 0 1u {vs} {t0} {vs} {t0+5n} {vs+kick}
+ {t0+300n} {vs+e0} {t0+400n} {vs+e0} {t0+400n+5n} {vs-kick} {t0+400n+300n} {vs+e1}
+ {t0+800n} {vs+e1} {t0+800n+5n} {vs+kick} {t0+800n+300n} {vs+e2} {t0+1200n} {vs+e2}
+ {t0+1200n+5n} {vs-kick} {t0+1200n+300n} {vs+e3} {t0+1600n} {vs+e3} {t0+1600n+5n} {vs+kick}
+ {t0+1600n+300n} {vs+e4} {t0+2000n} {vs+e4} {t0+2000n+5n} {vs-kick} {t0+2000n+300n} {vs+e5}
+ {t0+2400n} {vs+e5} {t0+2400n+5n} {vs+kick} {t0+2400n+300n} {vs+e6} {t0+2800n} {vs+e6}
+ {t0+2800n+5n} {vs-kick} {t0+2800n+300n} {vs+e7} {t0+3200n} {vs+e7} {t0+3200n+5n} {vs+kick}
+ {t0+3200n+300n} {vs+e8} {t0+3600n} {vs+e8} {t0+3600n+5n} {vs-kick} {t0+3600n+300n} {vs+e9}
+ {t0+4000n} {vs+e9})
VDDI vddi 0 3.3                        $ the IREF device's own rail
XDUT vddi stub_refbuf
.subckt stub_refbuf vddi
VIREF vddi iref 0                      $ the IREF meter of spice/refbuf.sp
XI iref stub_ref
.ends stub_refbuf
.subckt stub_ref vddi
ROUT  vddi d 1                         $ the reference's output; IREF = iref
IB    d 0 {iref}
.ends stub_ref
.save v(vout) v(vin) i(v.xdut.viref)
