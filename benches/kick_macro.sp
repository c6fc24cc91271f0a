* ---------------------------------------------------------------------------
* kick_macro.sp: the kick on the whole macro, extracted flat
* ---------------------------------------------------------------------------

*---- Include ----
* refbuf_macro is the configuration's cell, which signoff supplies extracted.

*---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param rs_l=77u          $ 10 kOhm rppd source resistance of the reference (2 um wide, 38.5 squares)
.param t1=2u t2=5u       $ connecting edges of kick 1 and kick 2 (the Control section repeats them)
.param tw=1.5u           $ window searched for the last exit, each kick
.param cl=5p             $ CDAC load

*---- Force ----
VDD  avdd 0 {vdd}
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0                     $ reference source impedance
VDV  dvdd 0 {dvdd}
VRUN runsrc 0 {dvdd}                                       $ running throughout
XRRN runsrc run 0 rppd w=1u l=3.6u b=0                      $ RUN driver's source resistance, about 1 kOhm
VLP  lpsrc 0 {lp*dvdd}                                     $ mode, DVDD level: 0 normal, 1 low power
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0                        $ LP driver's source resistance, about 1 kOhm
XDUT vin vout run lp dvdd avdd 0 refbuf_macro
XCL  vout 0 cap_cmim w={sqrt(cl/1.5e-3)} l={sqrt(cl/1.5e-3)} $ CDAC load, 1.5 fF/um2 (5 pF: 57.7 um square)
* kick capacitor and its two kit switches, 2 ns edges
XCK  ck 0 cap_cmim w=25.8u l=25.8u                          $ 1 pF (666 um2)
XSWC vout gc ck 0 sg13_hv_nmos w=10u l=0.45u                $ connecting switch, about 300 Ohm on
XSWP ck gp pre 0 sg13_hv_nmos w=10u l=0.45u                 $ precharge switch
* precharge level: 0 V for kick 1, 2.4 V for kick 2 (it moves while both switches are open)
VPRE pre 0 pwl(0 0 3.6u 0 3.602u 2.4)
* precharge gate: vdd for kick 1 (on from the start, so that ck is not floating at the operating
* point); for kick 2 it rides 2.4 V above it (bootstrapped, as a CDAC's top-plate switch is), so
* that VGS = vdd once the capacitor is at 2.4 V
VGP  gp 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0 3.7u 0 3.702u {vdd+2.4} 4.6u {vdd+2.4} 4.602u 0)
VGC  gc 0 pwl(0 0 {t1} 0 {t1+2n} {vdd} {t1+tw} {vdd} {t1+tw+2n} 0 {t2} 0 {t2+2n} {vdd})

* operating-point hints for the self-biased reference (its zero-current state is also a solution)
* the macro is extracted flat, so the reference's nodes are xi_nb, not xi.nb
.nodeset v(xdut.xi_nb)=0.8 v(xdut.xi_nc)=1.2 v(xdut.xi_pb)={vdd-0.9} v(xdut.xi_pc)={vdd-1.2}

*---- Probe ----
.save v(vout) v(vin) v(ck)

*---- Options ----
.option method=gear reltol=1e-4

*---- Control ----
* A 1 pF cap_cmim, precharged by one sg13_hv_nmos switch, is connected to VOUT by another.
* Kick 1: precharged to AVSS (VOUT droops, about -200 mV); kick 2: precharged to 2.4 V
* (charge returned by the CDAC, about +200 mV). settle_ns is the worse kick's time from the
* connecting gate edge to the last exit from +-0.6 mV of the pre-kick value; overshoot_mv is
* kick 1's rise above its pre-kick value after its lowest point. Kick-back into
* the source: vin_kick_mv is VIN's worse peak departure from its pre-kick value and
* vin_recover_ns its last exit from +-0.6 mV of it, from the connecting edge.
.control
set num_threads=1
tran 0.2n 6.6u 0 0.2n
* times as in the Parameters section
let t1 = 2u
let t2 = 5u
let tw = 1.5u
let t1b = t1 - 1n
let t2b = t2 - 1n
let t1e = t1 + tw
let t2e = t2 + tw
* pre-kick values, just before each connecting edge
meas tran vpre1 find v(vout) at=$&t1b
meas tran vpre2 find v(vout) at=$&t2b
meas tran vmin1 min v(vout) from=$&t1 to=$&t1e
meas tran vmax2 max v(vout) from=$&t2 to=$&t2e
* last time out of +-0.6 mV within each window (sample resolution, tmax 0.2 ns)
let w1 = (time gt t1) and (time lt t1e)
let w2 = (time gt t2) and (time lt t2e)
let out1 = abs(v(vout) - vpre1) gt 0.6m
let out2 = abs(v(vout) - vpre2) gt 0.6m
let last1 = vecmax(time * out1 * w1)
let last2 = vecmax(time * out2 * w2)
* a kick that never leaves the band, or never comes back into it, is no measurement
let ok1 = (last1 gt t1) and (last1 lt t1e - 10n)
let ok2 = (last2 gt t2) and (last2 lt t2e - 10n)
if ok1 and ok2
  let s1 = (last1 - t1) * 1e9
  let s2 = (last2 - t2) * 1e9
  let sw = s1
  if s2 gt s1
    let sw = s2
  end
  echo "settle_dn_ns = $&s1"
  echo "settle_up_ns = $&s2"
  echo "settle_ns = $&sw"
else
  echo "kick: a kick left no measurable recovery in its window (ok1 $&ok1, ok2 $&ok2)"
end
let d1 = (vmin1 - vpre1) * 1e3
let d2 = (vmax2 - vpre2) * 1e3
echo "droop_mv = $&d1"
echo "rise_mv = $&d2"
* overshoot after the downward kick: VOUT's highest point above its pre-kick value after its
* lowest, in kick 1's window (0 if it never rises above); only for a kick that recovered
if ok1
  let vw1 = v(vout) * w1 + 1e3 * (1 - w1)
  let vlow1 = vecmin(vw1)
  let tlow1 = vecmax(time * (vw1 le vlow1))
  let after1 = w1 and (time ge tlow1)
  let ov1 = vecmax((v(vout) - vpre1) * after1) * 1e3
  echo "overshoot_mv = $&ov1"
end
* kick-back: VIN against its own pre-kick values
meas tran vinpre1 find v(vin) at=$&t1b
meas tran vinpre2 find v(vin) at=$&t2b
let din1 = abs(v(vin) - vinpre1) * w1
let din2 = abs(v(vin) - vinpre2) * w2
let kb = vecmax(din1) * 1e3
if vecmax(din2) * 1e3 gt kb
  let kb = vecmax(din2) * 1e3
end
* a VIN that never leaves the band recovers at once; one still out near the window's end is no measurement
let vlast1 = vecmax(time * (din1 gt 0.6m))
let vlast2 = vecmax(time * (din2 gt 0.6m))
let vr1 = 0
let vr2 = 0
if vlast1 gt 0
  let vr1 = (vlast1 - t1) * 1e9
end
if vlast2 gt 0
  let vr2 = (vlast2 - t2) * 1e9
end
if (vlast1 lt t1e - 10n) and (vlast2 lt t2e - 10n)
  let vrw = vr1
  if vr2 gt vr1
    let vrw = vr2
  end
  echo "vin_kick_mv = $&kb"
  echo "vin_recover_ns = $&vrw"
else
  echo "kick: VIN does not come back within 0.6 mV in a window: no kick-back figures"
end
.endc
.end
