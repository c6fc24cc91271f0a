* ---------------------------------------------------------------------------
* loop_core.sp: loop gain of the drawn core, bench IREF
* ---------------------------------------------------------------------------

* ---- Include ----
.include ../spice/refbuf_core.sp

* ---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param rs_l=77u          $ 10 kOhm rppd source resistance (2 um wide, 38.5 squares)

* ---- Force ----
VDD  avdd 0 {vdd}
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0                      $ reference source impedance
VPD  pdsrc 0 0                                             $ running throughout
XRPD pdsrc pd 0 rppd w=1u l=3.6u b=0                        $ PD driver's source resistance, about 1 kOhm
VLP  lpsrc 0 {lp*vdd}                                        $ mode, AVDD level: 0 normal, 1 low power
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0                          $ LP driver's source resistance, about 1 kOhm
IBIAS avdd nir dc {10u - 4u*lp}                              $ bench reference current, 6 uA in LP
XRI  nir iref 0 rppd w=2u l=77u b=0                          $ its source resistance, 10 kOhm
XC   vin fb vout iref pd lp avdd 0 refbuf_core
VX   fb vout dc 0 ac 1                                       $ injection between VOUT and FB
XCL  vout 0 cap_cmim w=57.7u l=57.7u                         $ 5 pF CDAC load

* ---- Probe ----
.save v(vout) v(fb) v(vin)

* ---- Options ----
.option method=gear reltol=1e-4

* ---- Control ----
* The same measures as loop.sp (a test holds the two sections equal).
.control
set num_threads=1
op
let vos = (v(vout) - v(vin)) * 1e3
echo "vout_minus_vin_mv = $&vos"
ac dec 40 1 1g
let t = -v(vout)/v(fb)
let tdb = db(t)
let tph = 180/pi*cph(t)
* sentinels: a failed meas keeps its old value
let tdc = -1e9
let ph1 = -1e9
let fu = -1
let phu = -1e9
meas ac tdc find tdb at=1
meas ac ph1 find tph at=1
meas ac fu when tdb=0
meas ac phu find tph when tdb=0
* negative feedback: T is positive and real at 1 Hz (its phase near 0, not 180 degrees)
if (ph1 gt -30) and (ph1 lt 30)
  let gdb = tdc
  echo "gain_db = $&gdb"
  if (fu gt 0) and (phu gt -1e8)
    let ugf = fu/1e6
    let pm = 180 + phu
    echo "ugf_mhz = $&ugf"
    echo "pm_deg = $&pm"
  else
    echo "loop: |T| never crosses 1, no ugf_mhz or pm_deg"
  end
else
  echo "loop: the phase of T at 1 Hz is $&ph1 degrees, not a negative-feedback loop; no figures"
end
.endc
.end
