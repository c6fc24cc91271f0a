* ---------------------------------------------------------------------------
* offset.sp: input offset of the closed-loop buffer, vos_mv = V(VOUT) - V(VIN) in mV
* ---------------------------------------------------------------------------

*---- Include ----
.include ../spice/refbuf.sp

*---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param rs_l=77u          $ 10 kOhm rppd source resistance of the reference (2 um wide, 38.5 squares)

*---- Force ----
VDD  avdd 0 {vdd}
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0                     $ reference source impedance
VPD  pdsrc 0 0                                             $ running throughout
XRPD pdsrc pd 0 rppd w=1u l=3.6u b=0                        $ PD driver's source resistance, about 1 kOhm
VLP  lpsrc 0 {lp*vdd}                                      $ mode, AVDD level: 0 normal, 1 low power
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0                        $ LP driver's source resistance, about 1 kOhm
XDUT vin vout pd lp avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u                        $ 5 pF CDAC load (3330 um2 at 1.5 fF/um2)

*---- Probe ----
.save v(vout) v(vin) i(v.xdut.viref)

*---- Options ----
.option method=gear reltol=1e-4

*---- Control ----
* One value a run; signoff draws the seeded mismatch samples. The operating point is the
* running one only if IREF (read by VIREF in spice/refbuf.sp) lies within 5 to 20 uA, in LP
* 3 to 12 uA; otherwise no value.
.control
set num_threads=1
* IREF window of the mode: 5 to 20 uA, in LP 3 to 12 uA
let irlo = 5 - 2 * lp
let irhi = 20 - 8 * lp
op
let vos = (v(vout) - v(vin)) * 1e3
let iref_ua = i(v.xdut.viref) * 1e6
if (iref_ua ge irlo) and (iref_ua le irhi)
  echo "vos_mv = $&vos"
else
  echo "offset: IREF $&iref_ua uA is outside 5 to 20 uA, the reference is not running: no vos_mv"
end
.endc
.end
