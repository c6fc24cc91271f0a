* ---------------------------------------------------------------------------
* lp_change.sp: recovery after a change of mode while running
* ---------------------------------------------------------------------------

*---- Include ----
.include ../spice/refbuf.sp

*---- Parameters ----
.param lp=0             $ mode (rows in LP set 1); here the mode before the first edge
.csparam lp={lp}
.param tlp1=2u           $ LP moves to the other mode (2 ns edge)
.param tspan=40u         $ and back as long after; the run ends as long after again
.param tlp2={tlp1+tspan}
.param tend={tlp2+tspan}
.param rs_l=77u          $ 10 kOhm rppd source resistance of the reference (2 um wide, 38.5 squares)
.csparam tlp1={tlp1}
.csparam tlp2={tlp2}
.csparam tend={tend}

*---- Force ----
VDD  avdd 0 {vdd}
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0                     $ reference source impedance
VPD  pdsrc 0 0                                             $ running throughout
XRPD pdsrc pd 0 rppd w=1u l=3.6u b=0                        $ PD driver's source resistance, about 1 kOhm
VLP  lpsrc 0 pwl(0 {lp*vdd} {tlp1} {lp*vdd} {tlp1+2n} {(1-lp)*vdd}
+                {tlp2} {(1-lp)*vdd} {tlp2+2n} {lp*vdd})     $ mode, AVDD level: 0 normal, 1 low power
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0                        $ LP driver's source resistance, about 1 kOhm
XDUT vin vout pd lp avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u                        $ 5 pF CDAC load (3330 um2 at 1.5 fF/um2)

*---- Probe ----
.save v(vout) v(vin) i(vdd) i(v.xdut.viref)

*---- Options ----
.option method=gear reltol=1e-4

*---- Control ----
* The transient starts from the operating point in the mode lp. Each span runs from an LP
* edge to the next edge or the end. Its recovery is the time from the edge to the last exit
* of VOUT from +-0.6 mV of its final value or of the AVDD current from +-1% of its final
* value, whichever is later; final values are averages over the span's last 2 us. A span
* counts only if both settle 10 us before its end and its final state is valid: |VOUT - VIN|
* < 10 mV and IREF in the window of its mode. change_down_us is the span into LP,
* change_up_us the span out of it.
.control
set num_threads=1
* parameters read before the run: after it, lp names a node
let starts = vector(2)
let ends = vector(2)
let modes = vector(2)
let starts[0] = tlp1
let starts[1] = tlp2
let ends[0] = tlp2
let ends[1] = tend
let modes[0] = 1 - lp
let modes[1] = lp
tran 10n $&tend 0 50n
let idd = -i(vdd)
let k = 0
while k lt 2
  let ts = starts[k]
  let te = ends[k]
  let mode = modes[k]
  let tf = te - 2u
  let tq = te - 10u
  if mode eq 1
    set span = change_down_us
  else
    set span = change_up_us
  end
* IREF window of the mode: 5 to 20 uA, in LP 3 to 12 uA
  let irlo = 5 - 2 * mode
  let irhi = 20 - 8 * mode
* sentinels: a measure that fails keeps these, and the span prints no figure
  let vf = -1
  let vinf = 1
  let idf = 0
  let irf = 0
  meas tran vf avg v(vout) from=$&tf to=$&te > /dev/null
  meas tran vinf avg v(vin) from=$&tf to=$&te > /dev/null
  meas tran idf avg idd from=$&tf to=$&te > /dev/null
  meas tran irf avg i(v.xdut.viref) from=$&tf to=$&te > /dev/null
  let dv = (vf - vinf) * 1e3
  let iref = irf * 1e6
  let inside = (time ge ts) and (time le te)
  let out = (abs(v(vout) - vf) gt 0.6m) or (abs(idd - idf) gt 0.01 * abs(idf))
  let last = vecmax(time * inside * out)
  echo "lp_change: span $&k from $&ts s into mode $&mode: final VOUT - VIN $&dv mV, IREF $&iref uA, AVDD current $&idf A"
  if (abs(dv) lt 10) and (iref ge irlo) and (iref le irhi) and (idf gt 0)
    if last le tq
      if last gt ts
        let recovery = (last - ts) * 1e6
        echo "$span = $&recovery"
      else
        echo "lp_change: span $&k: nothing left its band after the edge, so the edge was not seen: no $span"
      end
    else
      echo "lp_change: span $&k: VOUT or the AVDD current still moves within 10 us of the span's end: no $span"
    end
  else
    echo "lp_change: span $&k: not in a valid state at the end: no $span"
  end
  let k = k + 1
end
.endc
.end
