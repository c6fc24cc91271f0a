* ---------------------------------------------------------------------------
* ls.sp: level shifter delay, static current and power-down default
* ---------------------------------------------------------------------------

* ---- Include ----
* sg13g2_buf_1 is the kit's SPICE, which signoff supplies by name.
.include ../spice/refbuf_ls.sp
.include ../spice/refbuf.sp

* ---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param tramp=1e-6           $ AVDD ramp time (the default row also sets 100 us)
.param tup={tramp+4u}       $ power-down default sampled to here, DVDD still at 0
.param tdv={tramp+5u}       $ DVDD ramps up in 1 us
.param ton={tramp+10u}      $ run rises
.param toff={tramp+20u}     $ run falls
.param ton2={tramp+30u}     $ run rises again
.param tlost={tramp+35u}    $ DVDD and run fall together in 1 us
.param tend={tramp+46u}
.param rs_l=77u             $ 10 kOhm rppd source resistance of the reference (2 um wide, 38.5 squares)
.csparam vdd={vdd}
.csparam dvdd={dvdd}
.csparam tramp={tramp}
.csparam tup={tup}
.csparam ton={ton}
.csparam toff={toff}
.csparam ton2={ton2}
.csparam tlost={tlost}
.csparam tend={tend}

* ---- Force ----
* The shifter's AVDD has its own source, so that its current is read apart from the buffer's.
VDD  avdd  0 pwl(0 0 {tramp} {vdd})
VDDL avddl 0 pwl(0 0 {tramp} {vdd})
VDV  dvdd  0 pwl(0 0 {tdv} 0 {tdv+1u} {dvdd} {tlost} {dvdd} {tlost+1u} 0)
VRUN runsrc 0 pwl(0 0 {ton} 0 {ton+0.5n} {dvdd} {toff} {dvdd} {toff+0.5n} 0
+                 {ton2} 0 {ton2+0.5n} {dvdd} {tlost} {dvdd} {tlost+1u} 0)
XRRUN runsrc rund 0 rppd w=1u l=3.6u b=0                    $ about 1 kOhm
XDRV in rund dvdd 0 sg13g2_buf_1                            $ the controller's output cell
XLS  in pd pdb dvdd avddl 0 refbuf_ls
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0                     $ reference source impedance
VLP  lpsrc 0 {lp*vdd}                                      $ mode, AVDD level: 0 normal, 1 low power
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0                        $ LP driver's source resistance, about 1 kOhm
XDUT vin vout pd lp avdd 0 refbuf                              $ load: PD of the reference and the core
XCL  vout 0 cap_cmim w=57.7u l=57.7u                        $ 5 pF CDAC load (3330 um2 at 1.5 fF/um2)

* ---- Probe ----
.save v(in) v(pd) i(vddl)

* ---- Options ----
* trtol=1: with DVDD at 0 the DVDD side floats, and the default step control stalls there
* ('timestep too small') at some corners.
.option method=gear reltol=1e-4 trtol=1

* ---- Control ----
* The delays run from IN at DVDD/2 to PD at AVDD/2, on each edge of run after DVDD is up; an
* edge of PD counts only before the next edge of IN.
* Static currents are the shifter's own AVDD current, averaged over the last 2 us of each
* state. The default is PD in % of AVDD with DVDD at 0: its lowest value from the end of the
* AVDD ramp to tup, and its value 10 us after DVDD and run fell together while running.
* A 5 ns maximum step: with 20 ns the 100 us ramp stopped with "timestep too small" at the
* ff_cold_lowav crossing (node rund, AVDD ramping, DVDD at 0).
.control
set num_threads=1
tran 0.1n $&tend 0 5n uic
let idd = -i(vddl)
let pct = 100 * v(pd) / vdd
let hin = dvdd / 2
let hout = vdd / 2
let twin = 0.5u
* sentinels: a measure that fails keeps these, and its figure does not print
let tr = -1
let tp = -1
let irun = 1
let ipd = 1
let up = -1
let lost = -1
let t1 = ton - twin
let t2 = toff - twin
let trmax = toff - ton
let tpmax = ton2 - toff
meas tran tr trig v(in) val=$&hin rise=1 td=$&t1 targ v(pd) val=$&hout fall=1 td=$&t1 > /dev/null
meas tran tp trig v(in) val=$&hin fall=1 td=$&t2 targ v(pd) val=$&hout rise=1 td=$&t2 > /dev/null
let t3 = toff - 2.1u
let t4 = toff - 0.1u
meas tran irun avg idd from=$&t3 to=$&t4 > /dev/null
let t5 = ton2 - 2.1u
let t6 = ton2 - 0.1u
meas tran ipd avg idd from=$&t5 to=$&t6 > /dev/null
meas tran up min pct from=$&tramp to=$&tup > /dev/null
let t7 = tlost + 10u
meas tran lost find pct at=$&t7 > /dev/null
if (tr gt 0) and (tr lt trmax) and (tp gt 0) and (tp lt tpmax)
  let run_ns = tr * 1e9
  let pd_ns = tp * 1e9
  let worst_ns = run_ns
  if pd_ns gt run_ns
    let worst_ns = pd_ns
  end
  echo "delay_run_ns = $&run_ns"
  echo "delay_pd_ns = $&pd_ns"
  echo "ls_delay_ns = $&worst_ns"
else
  echo "ls: an edge of PD was not seen after its edge of IN: no delays"
end
if (irun lt 1) and (ipd lt 1)
  let run_ua = irun * 1e6
  let pd_ua = ipd * 1e6
  let worst_ua = run_ua
  if pd_ua gt run_ua
    let worst_ua = pd_ua
  end
  echo "idd_run_ua = $&run_ua"
  echo "idd_pd_ua = $&pd_ua"
  echo "ls_idd_ua = $&worst_ua"
else
  echo "ls: the shifter's AVDD current was not read: no currents"
end
if (up ge 0) and (lost ge 0)
  let worst_pct = up
  if lost lt up
    let worst_pct = lost
  end
  echo "default_up_pct = $&up"
  echo "default_lost_pct = $&lost"
  echo "ls_default_pct = $&worst_pct"
else
  echo "ls: PD without DVDD was not read: no default"
end
.endc
.end
