* ---------------------------------------------------------------------------
* startup.sp: start-up of the whole buffer after an AVDD ramp
* ---------------------------------------------------------------------------

* ---- Include ----
.include ../spice/refbuf.sp

* ---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param tramp=1e-6        $ AVDD ramp time (the row sets 1 us and 100 us)
.param rs_l=77u          $ 10 kOhm rppd source resistance of the reference (2 um wide, 38.5 squares)
.csparam tramp={tramp}

* ---- Force ----
VDD  avdd 0 pwl(0 0 {tramp} {vdd})
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0                     $ reference source impedance
VPD  pdsrc 0 0                                             $ running throughout
XRPD pdsrc pd 0 rppd w=1u l=3.6u b=0                        $ PD driver's source resistance, about 1 kOhm
VLP  lpsrc 0 {lp*vdd}                                      $ mode, AVDD level: 0 normal, 1 low power
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0                        $ LP driver's source resistance, about 1 kOhm
XDUT vin vout pd lp avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u                        $ 5 pF CDAC load (3330 um2 at 1.5 fF/um2)

* ---- start-up device's current, read off its terminals
* The reference is drawn and extracted, so its devices have no schematic names to probe. A copy of
* XMSU (size as in spice/refbuf_ibias.sp) sees the voltages of its gate SU, drain PC and source NC
* through unity-gain VCVS, which load nothing; VSUC reads the copy's drain current.
ESUG sug 0 xdut.xi.su 0 1
ESUD sud 0 xdut.xi.pc 0 1
ESUS sus 0 xdut.xi.nc 0 1
VSUC sud sudc 0
XSUC sudc sug sus 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of XMSU

* ---- Probe ----
* IREF is read by VIREF in spice/refbuf.sp, positive into the core. A missing node of the
* reference is an ngspice error, which voids the run.
.save v(vout) v(vin) i(vdd) i(v.xdut.viref) i(vsuc)

* ---- Options ----
.option method=gear reltol=1e-4

* ---- Control ----
* Final values are averages over the last 2 us of a run 40 us past the ramp. ready_us is the
* last exit of VOUT from +-0.6 mV or of the AVDD current from +-1% of final, counted from the
* ramp's end (0 if ready before it ends); ready_from_start_us counts the same from time 0.
* Both need |VOUT - VIN| < 10 mV and IREF within 5 to 20 uA at the end, since a follower gives
* VOUT = VIN at almost any bias. istart_pct is the current of XMSU's copy in % of IREF at the end.
.control
set num_threads=1
* IREF window of the mode: 5 to 20 uA, in LP 3 to 12 uA
let irlo = 5 - 2 * lp
let irhi = 20 - 8 * lp
let tend = tramp + 40u
tran 10n $&tend 0 50n uic
let tf = tend - 2u
let idd = -i(vdd)
let iref = i(v.xdut.viref)
* sentinels: a vector that cannot be made keeps these, and ready_us does not print
let valid = 0
let last = 1
meas tran vf avg v(vout) from=$&tf to=$&tend > /dev/null
meas tran vinf avg v(vin) from=$&tf to=$&tend > /dev/null
meas tran idf avg idd from=$&tf to=$&tend > /dev/null
meas tran irf avg iref from=$&tf to=$&tend > /dev/null
let dv = (vf - vinf) * 1e3
let iref_ua = irf * 1e6
echo "iref_ua = $&iref_ua"
echo "startup: final VOUT - VIN $&dv mV, AVDD current $&idf A"
* last exit from either band, after the ramp
let out = (abs(v(vout) - vf) gt 0.6m) or (abs(idd - idf) gt 0.01 * abs(idf))
let last = vecmax(time * out)
let valid = (abs(dv) lt 10) and (iref_ua ge irlo) and (iref_ua le irhi)
if valid = 1
  if last le tend - 10u
    let ready = 0
    if last gt tramp
      let ready = (last - tramp) * 1e6
    end
    echo "ready_us = $&ready"
    let ready_from_start = last * 1e6
    echo "ready_from_start_us = $&ready_from_start"
  else
    echo "startup: VOUT or the AVDD current still moves within 10 us of the run's end: no ready_us or ready_from_start_us"
  end
else
  echo "startup: not started to a valid state (final VOUT - VIN $&dv mV, IREF $&iref_ua uA): no ready_us or ready_from_start_us"
end
* start-up device, running: its current at the end in % of IREF
let isuv = abs(i(vsuc))
meas tran isu avg isuv from=$&tf to=$&tend > /dev/null
if irf gt 0
  let pct = 100 * isu / irf
  echo "istart_pct = $&pct"
else
  echo "startup: IREF is not positive: no istart_pct"
end
.endc
.end
