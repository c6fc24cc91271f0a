* ---------------------------------------------------------------------------
* wake.sp: wake-up from power-down with AVDD steady
* ---------------------------------------------------------------------------

*---- Include ----
.include ../spice/refbuf.sp

*---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param tpd=2u            $ PD falling edge (the Control section repeats it)
.param rs_l=77u          $ 10 kOhm rppd source resistance of the reference (2 um wide, 38.5 squares)

*---- Force ----
VDD  avdd 0 {vdd}
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0                     $ reference source impedance
VPD  pdsrc 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2n} 0)           $ power-down released, 2 ns edge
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
* The transient starts from the operating point with PD high (the settled powered-down
* state); PD falls at 2 us (2 ns edge). ready_us is the time from the PD edge to the last
* exit of VOUT from +-0.6 mV of its final value or of the AVDD current from +-1% of its final
* value, whichever is later; final values are averages over the last 2 us of a run that
* goes on 40 us after the edge. Valid as startup: at the end |VOUT - VIN| < 10 mV and IREF
* within the window of the mode.
.control
set num_threads=1
* IREF window of the mode: 5 to 20 uA, in LP 3 to 12 uA
let irlo = 5 - 2 * lp
let irhi = 20 - 8 * lp
let tpd = 2u
let tend = tpd + 40u
tran 10n $&tend 0 50n
let tf = tend - 2u
let idd = -i(vdd)
* sentinels: a vector that cannot be made keeps these, and ready_us does not print
let last = 1
let dv = 1e9
meas tran vf avg v(vout) from=$&tf to=$&tend > /dev/null
meas tran vinf avg v(vin) from=$&tf to=$&tend > /dev/null
meas tran idf avg idd from=$&tf to=$&tend > /dev/null
meas tran irf avg i(v.xdut.viref) from=$&tf to=$&tend > /dev/null
meas tran vpd find v(vout) at=$&tpd > /dev/null
let dv = (vf - vinf) * 1e3
let iref = irf * 1e6
let vpd_mv = vpd * 1e3
echo "wake: VOUT at the PD edge $&vpd_mv mV; final VOUT - VIN $&dv mV, IREF $&iref uA, AVDD current $&idf A"
let out = (abs(v(vout) - vf) gt 0.6m) or (abs(idd - idf) gt 0.01 * abs(idf))
let last = vecmax(time * out)
if (abs(dv) lt 10) and (iref ge irlo) and (iref le irhi)
  if last le tend - 10u
    if last gt tpd
      let ready = (last - tpd) * 1e6
      echo "ready_us = $&ready"
    else
      echo "wake: nothing left its band after the PD edge, so the edge was not seen: no ready_us"
    end
  else
    echo "wake: VOUT or the AVDD current still moves within 10 us of the run's end: no ready_us"
  end
else
  echo "wake: not woken to a valid state (final VOUT - VIN $&dv mV, IREF $&iref uA): no ready_us"
end
.endc
.end
