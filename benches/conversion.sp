* ---------------------------------------------------------------------------
* conversion.sp: the whole IP from power-up through one 10-bit conversion
* ---------------------------------------------------------------------------

*---- Include ----
.include ../spice/refbuf.sp

*---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param tup=1u            $ AVDD ramp time
.param t0=30u            $ first trial (the Control section repeats it)
.param rs_l=77u          $ 10 kOhm rppd source resistance of the reference (2 um wide, 38.5 squares)
* the code, one bit a trial: 0 precharges to AVSS (VOUT droops), 1 to 2.4 V (VOUT rises)
.param b0=1 b1=0 b2=0 b3=1 b4=1 b5=0 b6=1 b7=0 b8=1 b9=1

*---- Force ----
VDD  avdd 0 pwl(0 0 {tup} {vdd})
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0                     $ reference source impedance
VPD  pdsrc 0 0                                             $ running throughout
XRPD pdsrc pd 0 rppd w=1u l=3.6u b=0                        $ PD driver's source resistance, about 1 kOhm
VLP  lpsrc 0 {lp*vdd}                                      $ mode, AVDD level: 0 normal, 1 low power
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0                        $ LP driver's source resistance, about 1 kOhm
XDUT vin vout pd lp avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u                        $ 5 pF CDAC load (3330 um2 at 1.5 fF/um2)
* kick capacitors and their kit switches
XCKA cka 0 cap_cmim w=25.8u l=25.8u                         $ 1 pF (666 um2)
XCKB ckb 0 cap_cmim w=25.8u l=25.8u                         $ 1 pF
XSCA vout gca cka 0 sg13_hv_nmos w=10u l=0.45u              $ connecting switch A, about 300 Ohm on
XSCB vout gcb ckb 0 sg13_hv_nmos w=10u l=0.45u              $ connecting switch B
XSPA cka gpa pra 0 sg13_hv_nmos w=10u l=0.45u               $ precharge switch A
XSPB ckb gpb prb 0 sg13_hv_nmos w=10u l=0.45u               $ precharge switch B
* connecting gates: on 2 ns after the trial starts, off at its end (2 ns edges), 800 ns period
VGCA gca 0 pulse(0 {vdd} {t0+2n} 2n 2n 396n 800n)
VGCB gcb 0 pulse(0 {vdd} {t0+402n} 2n 2n 396n 800n)
* precharge: while the capacitor is off, 10 ns clear of its connecting edges
VPPA ppa 0 pulse(0 {vdd} {t0-390n} 2n 2n 376n 800n)
VPPB ppb 0 pulse(0 {vdd} {t0+10n} 2n 2n 376n 800n)
* precharge levels, changed only while the precharge switch is off
VPRA pra 0 pwl(0 {2.4*b0} {t0+404n} {2.4*b0} {t0+406n} {2.4*b2} {t0+1204n} {2.4*b2} {t0+1206n} {2.4*b4}
+ {t0+2004n} {2.4*b4} {t0+2006n} {2.4*b6} {t0+2804n} {2.4*b6} {t0+2806n} {2.4*b8})
VPRB prb 0 pwl(0 {2.4*b1} {t0+804n} {2.4*b1} {t0+806n} {2.4*b3} {t0+1604n} {2.4*b3} {t0+1606n} {2.4*b5}
+ {t0+2404n} {2.4*b5} {t0+2406n} {2.4*b7} {t0+3204n} {2.4*b7} {t0+3206n} {2.4*b9})
* precharge gates ride the level (bootstrapped, as a CDAC's switch is): VGS = vdd when on
BGPA gpa 0 v = v(ppa) * (1 + v(pra) / {vdd})
BGPB gpb 0 v = v(ppb) * (1 + v(prb) / {vdd})

*---- Probe ----
.save v(vout) v(vin) i(v.xdut.viref)

*---- Options ----
.option method=gear reltol=1e-4

*---- Control ----
* AVDD ramps from 0 in 1 us (uic, every node at 0), PD low; from t0 = 30 us, ten bit
* trials of 400 ns. Each trial begins with a 1 pF cap_cmim kick through a sg13_hv_nmos
* switch: two kick capacitors in ping-pong (A on trials 0 2 4 6 8, B on 1 3 5 7 9), each
* precharged, while the other is connected, to AVSS (code bit 0) or to 2.4 V (bit 1).
* Trial k spans t0 + k*400n to t0 + (k+1)*400n: the previous capacitor is disconnected
* (2 ns edge), then the next one connected (2 ns edge), and it stays on to the trial's end.
* worst_err_mv: worst |V(VOUT) - Vsettled| 1 ns before each trial's end, Vsettled = V(VOUT)
* 1 ns before t0. Valid only if at that time |VOUT - VIN| < 10 mV and IREF (read by VIREF
* in spice/refbuf.sp) lies within the window of its mode, 5 to 20 uA or in LP 3 to 12 uA.
.control
set num_threads=1
* IREF window of the mode: 5 to 20 uA, in LP 3 to 12 uA
let irlo = 5 - 2 * lp
let irhi = 20 - 8 * lp
let t0 = 30u
let tstop = t0 + 4000n
tran 1n $&tstop 0 1n uic
let tb = t0 - 1n
meas tran vs find v(vout) at=$&tb > /dev/null
meas tran vi find v(vin) at=$&tb > /dev/null
meas tran ir find i(v.xdut.viref) at=$&tb > /dev/null
let dv = (vs - vi) * 1e3
let iref = ir * 1e6
echo "vout_minus_vin_mv = $&dv"
echo "iref_ua = $&iref"
* error 1 ns before each trial's end
let worst = 0
let unread = 0
let k = 0
while k lt 10
  let te = t0 + (k + 1) * 400n - 1n
  * sentinel: a trial whose value cannot be read withholds the figure
  let ve = -1e9
  meas tran ve find v(vout) at=$&te > /dev/null
  if ve lt -1e8
    let unread = 1
  end
  let err = abs(ve - vs) * 1e3
  echo "conversion: trial $&k error $&err mV"
  if err gt worst
    let worst = err
  end
  let k = k + 1
end
if (abs(dv) lt 10) and (iref ge irlo) and (iref le irhi) and (unread eq 0)
  echo "worst_err_mv = $&worst"
else
  echo "conversion: not running before the first trial (VOUT - VIN $&dv mV, IREF $&iref uA): no worst_err_mv"
end
.endc
.end
