* ---------------------------------------------------------------------------
* pdown.sp: AVDD current and VOUT in power-down
* ---------------------------------------------------------------------------

*---- Include ----
.include ../spice/refbuf.sp

*---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param tup=1u            $ AVDD ramp time
.param tpd=15u           $ PD rising edge
.param rs_l=77u          $ 10 kOhm rppd source resistance of the reference (2 um wide, 38.5 squares)

*---- Force ----
VDD  avdd 0 pwl(0 0 {tup} {vdd})
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0                     $ reference source impedance
VPD  pdsrc 0 pwl(0 0 {tpd} 0 {tpd+2n} {vdd})               $ power-down, 2 ns edge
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
* AVDD ramps from 0 in 1 us (uic, every node at 0) with PD low; the IP runs, then PD rises
* at 15 us (2 ns edge, AVDD level). idd_pd_ua is the average AVDD current over 35 to 40 us,
* vout_pd_mv the average VOUT there. Valid only if the IP ran before PD (|VOUT - VIN| < 10 mV
* and IREF within 5 to 20 uA at 14 us) and the powered-down state has settled (VOUT moves
* less than 1 mV between 30 and 40 us).
.control
set num_threads=1
* IREF window of the mode: 5 to 20 uA, in LP 3 to 12 uA
let irlo = 5 - 2 * lp
let irhi = 20 - 8 * lp
tran 10n 40u 0 100n uic
let idd = -i(vdd)
meas tran vo_on find v(vout) at=14u > /dev/null
meas tran vi_on find v(vin) at=14u > /dev/null
meas tran ir_on find i(v.xdut.viref) at=14u > /dev/null
meas tran v30 find v(vout) at=30u > /dev/null
meas tran v40 find v(vout) at=40u > /dev/null
meas tran ipd avg idd from=35u to=40u > /dev/null
meas tran vpd avg v(vout) from=35u to=40u > /dev/null
let dv = (vo_on - vi_on) * 1e3
let iref = ir_on * 1e6
let mv = abs(v40 - v30) * 1e3
if (abs(dv) lt 10) and (iref ge irlo) and (iref le irhi) and (mv lt 1)
  let idd_pd_ua = ipd * 1e6
  let vout_pd_mv = vpd * 1e3
  echo "idd_pd_ua = $&idd_pd_ua"
  echo "vout_pd_mv = $&vout_pd_mv"
else
  echo "pdown: not running before PD or not settled in PD (VOUT - VIN $&dv mV, IREF $&iref uA, VOUT moved $&mv mV): no figures"
end
.endc
.end
