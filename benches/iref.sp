* ---------------------------------------------------------------------------
* iref.sp: IREF of the drawn reference alone, into an NMOS diode
* ---------------------------------------------------------------------------

* ---- Include ----
.include ../spice/refbuf_ibias.sp

* ---- Options ----
.option method=gear reltol=1e-4

* ---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.param tramp=1u         $ AVDD ramp
.param tsettle=20u      $ from the ramp's end to the end of the run
.param tstop={tramp+tsettle}
.csparam tstop={tstop}

* ---- Force ----
VDD   avdd 0 pwl(0 0 {tramp} {vdd})
VPD   pdsrc 0 0                                                       $ running throughout
XRPD  pdsrc pd 0 rppd w=1u l=3.6u b=0                                 $ PD driver's source resistance, about 1 kOhm
VLP   lpsrc 0 pwl(0 0 {tramp} {lp*vdd})                               $ mode, AVDD level, rising with AVDD
XRLP  lpsrc lp 0 rppd w=1u l=3.6u b=0                                 $ LP driver's source resistance, about 1 kOhm
XDUT  iref pd lp avdd 0 refbuf_ibias
VIREF iref ld 0                                                       $ reads IREF, positive into the load
XLD   ld ld 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ next block's NMOS diode

* ---- Probe ----
.save v(avdd) i(viref)

* ---- Control ----
* AVDD ramps from 0 with every node at 0 (uic), so the start-up must act; IREF is the average
* over the last 2 us of the run.
.control
set num_threads=1
tran 10n $&tstop 0 20n uic

* a run that stopped early measures nothing
let tlast = time[length(time) - 1]
if tlast < 0.999 * tstop
  echo "iref: transient stopped at $&tlast s, no figure"
  quit 1
end

* sentinel: a failed meas leaves its vector unchanged
let ifin = -1
let t_a = tstop - 2u
meas tran ifin avg i(viref) from=$&t_a to=$&tstop
if ifin > 0
  let v = ifin * 1e6
  echo "iref_ua = $&v"
end
quit 0
.endc
.end
