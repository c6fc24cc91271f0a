* ---------------------------------------------------------------------------
* nodvdd.sp: whole circuit with AVDD up and DVDD absent
* ---------------------------------------------------------------------------

* ---- Include ----
* The controller's routed gates, committed beside the flow that generates them; their
* sg13g2 cells are the kit's SPICE, which signoff supplies by name.
.include ../spice/refbuf_ls.sp
.include ../spice/refbuf.sp
.include ../flow/refbuf_ctrl_gates.spice

* ---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param tramp=1e-6           $ AVDD ramp time (the row also sets 100 us)
.param rs_l=77u             $ 10 kOhm rppd source resistance of the reference (2 um wide, 38.5 squares)
.csparam vdd={vdd}
.csparam tramp={tramp}

* ---- Force ----
* DVDD is held at 0 and so are the controller's inputs, which come from the same domain.
VDD  avdd 0 pwl(0 0 {tramp} {vdd})
VDV  dvdd 0 0
VCK  cksrc 0 0
VRST rstsrc 0 0
VEN  ensrc 0 0
VLP  lpsrc 0 0
XRCK cksrc clk 0 rppd w=1u l=3.6u b=0                      $ about 1 kOhm each
XRRS rstsrc rst_n 0 rppd w=1u l=3.6u b=0
XREN ensrc en 0 rppd w=1u l=3.6u b=0
XRLP lpsrc lpin 0 rppd w=1u l=3.6u b=0
XCTL clk rst_n en lpin run lp_run ready dvdd 0 refbuf_ctrl
XRDY readyb ready dvdd 0 sg13g2_inv_1                       $ the ADC's input on ready
XLS  run pd pdb dvdd avdd 0 refbuf_ls
XLSL lp_run lpn lp dvdd avdd 0 refbuf_ls                     $ LP is OUTB: low without DVDD
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0                     $ reference source impedance
XDUT vin vout pd lp avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u                        $ 5 pF CDAC load (3330 um2 at 1.5 fF/um2)

* ---- Probe ----
.save v(vout) v(pd) i(vdd)

* ---- Options ----
* trtol=1: with DVDD at 0 the DVDD side floats, and the default step control stalls there
* ('timestep too small') at some corners.
.option method=gear reltol=1e-4 trtol=1

* ---- Control ----
* AVDD ramps from 0 with every node at 0 (uic). idd_nodvdd_ua is the AVDD current averaged
* over the last 5 us of a run 30 us past the ramp; VOUT and PD (in % of AVDD) are averaged
* over the same window and printed beside it. Steps are at most 10 ns: with 50 ns the run stopped
* at ss_cold, 35 us into the 100 us ramp, at the controller's output lp_run (its logic has no
* supply) once the level shifters were extracted.
.control
set num_threads=1
let tend = tramp + 30u
tran 10n $&tend 0 10n uic
let tf = tend - 5u
let idd = -i(vdd)
* sentinels: a measure that fails keeps these, and its figure does not print
let ia = 1
let vo = -1
let vp = -1
meas tran ia avg idd from=$&tf to=$&tend > /dev/null
meas tran vo avg v(vout) from=$&tf to=$&tend > /dev/null
meas tran vp avg v(pd) from=$&tf to=$&tend > /dev/null
if ia lt 1
  let ia_ua = ia * 1e6
  echo "idd_nodvdd_ua = $&ia_ua"
else
  echo "nodvdd: the AVDD current was not read: no idd_nodvdd_ua"
end
if (vo gt -1) and (vp gt -1)
  let vo_mv = vo * 1e3
  let pd_pct = 100 * vp / vdd
  echo "vout_nodvdd_mv = $&vo_mv"
  echo "pd_nodvdd_pct = $&pd_pct"
else
  echo "nodvdd: VOUT or PD was not read"
end
.endc
.end
