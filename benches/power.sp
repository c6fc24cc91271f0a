* ---------------------------------------------------------------------------
* power.sp: AVDD current of the whole IP (bias reference and core), PD low, from a transient
* ---------------------------------------------------------------------------

*---- Include ----
.include ../spice/refbuf.sp

*---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param tup=1u            $ AVDD ramp time
.param rs_l=77u          $ 10 kOhm rppd source resistance of the reference (2 um wide, 38.5 squares)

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

*---- Probe ----
.save v(vout) v(vin) i(vdd) i(v.xdut.viref)

*---- Options ----
.option method=gear reltol=1e-4

*---- Control ----
* AVDD ramps from 0 in 1 us, every node starting at 0 (uic); idd_ua is the average AVDD
* current over 35 to 40 us. Valid only if the IP runs (|VOUT - VIN| < 10 mV, IREF read by
* VIREF within 5 to 20 uA, in LP 3 to 12 uA) and the current has settled (the averages
* over 30 to 35 us and 35 to 40 us agree within 0.5%).
.control
set num_threads=1
* IREF window of the mode: 5 to 20 uA, in LP 3 to 12 uA
let irlo = 5 - 2 * lp
let irhi = 20 - 8 * lp
tran 10n 40u 0 100n uic
let idd = -i(vdd)
meas tran ia avg idd from=30u to=35u > /dev/null
meas tran ib avg idd from=35u to=40u > /dev/null
meas tran vo avg v(vout) from=35u to=40u > /dev/null
meas tran vi avg v(vin) from=35u to=40u > /dev/null
meas tran ir avg i(v.xdut.viref) from=35u to=40u > /dev/null
let dv = (vo - vi) * 1e3
let iref = ir * 1e6
let drift = abs(ib - ia) / abs(ib)
if (abs(dv) lt 10) and (iref ge irlo) and (iref le irhi) and (drift lt 0.005)
  let idd_ua = ib * 1e6
  echo "idd_ua = $&idd_ua"
else
  echo "power: not running or not settled (VOUT - VIN $&dv mV, IREF $&iref uA, drift $&drift): no idd_ua"
end
.endc
.end
