* ---------------------------------------------------------------------------
* wake_logic.sp: whole circuit waking under its controller
* ---------------------------------------------------------------------------

* ---- Include ----
* The controller's routed gates come from the flow (make flow writes build/flow); their
* sg13g2 cells are the kit's SPICE, which signoff supplies by name.
.include ../spice/refbuf_ls.sp
.include ../spice/refbuf.sp
.include ../build/flow/refbuf_ctrl_gates.spice

* ---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param tck=20n              $ 50 MHz, the controller's stated maximum clock
.param tup=1u               $ AVDD and DVDD ramp up together from 0
.param trst=1.5u            $ rst_n released
.param ten=2.0037u          $ en rises, not aligned with the clock
.param tend=10u
.param rs_l=77u             $ 10 kOhm rppd source resistance of the reference (2 um wide, 38.5 squares)
.csparam dvdd={dvdd}
.csparam ten={ten}
.csparam tend={tend}

* ---- Force ----
VDD  avdd 0 pwl(0 0 {tup} {vdd})
VDV  dvdd 0 pwl(0 0 {tup} {dvdd})
VCK  cksrc 0 pulse(0 {dvdd} {tck/4} 0.3n 0.3n {tck/2-0.3n} {tck})
VRST rstsrc 0 pwl(0 0 {trst} 0 {trst+0.3n} {dvdd})
VEN  ensrc 0 pwl(0 0 {ten} 0 {ten+0.3n} {dvdd})
XRCK cksrc clk 0 rppd w=1u l=3.6u b=0                      $ about 1 kOhm each
XRRS rstsrc rst_n 0 rppd w=1u l=3.6u b=0
XREN ensrc en 0 rppd w=1u l=3.6u b=0
XCTL clk rst_n en run ready dvdd 0 refbuf_ctrl
XRDY readyb ready dvdd 0 sg13g2_inv_1                       $ the ADC's input on ready
XLS  run pd pdb dvdd avdd 0 refbuf_ls
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0                     $ reference source impedance
VLP  lpsrc 0 {lp*vdd}                                      $ mode, AVDD level: 0 normal, 1 low power
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0                        $ LP driver's source resistance, about 1 kOhm
XDUT vin vout pd lp avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u                        $ 5 pF CDAC load (3330 um2 at 1.5 fF/um2)

* ---- Probe ----
.save v(vout) v(vin) v(ready) v(pd) i(v.xdut.viref)

* ---- Options ----
* reltol=1e-3 with a 0.5 ns step limit (tran). At 1e-4 the controller's 658 transistors cost
* 100 s per simulated us; at ss_hot VOUT's last exit and ready's rise, counted from en, came
* within 1 ns of a run at 1e-4. With a 2 ns limit ngspice stopped at ff_hot ('timestep too
* small' at a clock edge).
.option method=gear reltol=1e-3

* ---- Control ----
* The supplies ramp from 0 with every node at 0 (uic), since no operating point of the
* controller's latches converges; rst_n holds the controller cleared until 1.5 us. Final
* values are averages over the last 1 us. ready_margin_us is the time of ready's rise
* (DVDD/2) less the time of VOUT's last exit from +-0.6 mV of its final value; it needs
* ready to rise once, after en, VOUT to have left the band after en and to stay
* inside it for the last 4 us, and a valid final state (|VOUT - VIN| < 10 mV and IREF
* within 5 to 20 uA).
.control
set num_threads=1
* IREF window of the mode: 5 to 20 uA, in LP 2.5 to 12 uA
let irlo = 5 - 2.5 * lp
let irhi = 20 - 8 * lp
tran 0.1n $&tend 0 0.5n uic
let tf = tend - 1u
let hin = dvdd / 2
* sentinels: a measure that fails keeps these, and ready_margin_us does not print
let vf = -1
let vinf = 1
let irf = 0
let trdy = -1
let trdyl = -1
meas tran vf avg v(vout) from=$&tf to=$&tend > /dev/null
meas tran vinf avg v(vin) from=$&tf to=$&tend > /dev/null
meas tran irf avg i(v.xdut.viref) from=$&tf to=$&tend > /dev/null
meas tran trdy when v(ready)=$&hin rise=1 > /dev/null
meas tran trdyl when v(ready)=$&hin rise=last > /dev/null
let dv = (vf - vinf) * 1e3
let iref = irf * 1e6
let out = abs(v(vout) - vf) gt 0.6m
let last = vecmax(time * out)
let ready_us = trdy * 1e6
let last_us = last * 1e6
echo "wake_logic: ready rises at $&ready_us us, VOUT last leaves its band at $&last_us us; final VOUT - VIN $&dv mV, IREF $&iref uA"
if (abs(dv) lt 10) and (iref ge irlo) and (iref le irhi)
  if (trdy gt ten) and (abs(trdyl - trdy) lt 1e-12)
    if (last gt ten) and (last le tend - 4u)
      let margin = (trdy - last) * 1e6
      echo "ready_margin_us = $&margin"
    else
      echo "wake_logic: VOUT did not leave its band after en, or still moves within 4 us of the end: no ready_margin_us"
    end
  else
    echo "wake_logic: ready did not rise once after en: no ready_margin_us"
  end
else
  echo "wake_logic: not woken to a valid state: no ready_margin_us"
end
.endc
.end
