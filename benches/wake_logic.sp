* ---------------------------------------------------------------------------
* wake_logic.sp: whole circuit waking and changing mode under its controller
* ---------------------------------------------------------------------------

* ---- Include ----
* benches/cosim.tcl runs this deck: it adds the corner's header, the cells (reference, core,
* level shifter) and the kit's std-cell SPICE, and builds ctrl.vvp from the committed gate
* netlist flow/refbuf_ctrl_final.v in the run folder.
.include ../spice/refbuf.sp

* ---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param tck=20n              $ 50 MHz, the controller's stated maximum clock
.param tup=1u               $ AVDD and DVDD ramp up together from 0
.param trst=1.5u            $ rst_n released
.param ten=2.0037u          $ en rises, not aligned with the clock
.param twake=8.5u           $ lp moves: 240 counts (4.8 us) and 3.7 us more
.param tchange=5u           $ and moves back: 75 counts (1.5 us) and 3.5 us more
.param toff=3u              $ en low: power-down before the second wake
.param tearly=0.1u          $ lp moves this long after en's second rise, early in that wake
.param twake2=7u            $ 240 counts (4.8 us) and 2.2 us more; the run ends there
.param tch1={ten+twake}
.param tch2={tch1+tchange}
.param tend={tch2+tchange}
.param ten2={tend+toff}
.param tch3={ten2+tearly}
.param tend2={ten2+twake2}
.param rs_l=77u             $ 10 kOhm rppd source resistance of the reference (2 um wide, 38.5 squares)
.csparam dvdd={dvdd}
.csparam ten={ten}
.csparam tch1={tch1}
.csparam tch2={tch2}
.csparam tend={tend}
.csparam ten2={ten2}
.csparam tend2={tend2}

* ---- Force ----
VDD  avdd 0 pwl(0 0 {tup} {vdd})
VDV  dvdd 0 pwl(0 0 {tup} {dvdd})
VCK  cksrc 0 pulse(0 {dvdd} {tck/4} 0.3n 0.3n {tck/2-0.3n} {tck})
VRST rstsrc 0 pwl(0 0 {trst} 0 {trst+0.3n} {dvdd})
VEN  ensrc 0 pwl(0 0 {ten} 0 {ten+0.3n} {dvdd} {tend} {dvdd} {tend+0.3n} 0
+                {ten2} 0 {ten2+0.3n} {dvdd})
VLP  lpsrc 0 pwl(0 {lp*dvdd} {tch1} {lp*dvdd} {tch1+0.3n} {(1-lp)*dvdd}
+                {tch2} {(1-lp)*dvdd} {tch2+0.3n} {lp*dvdd}
+                {tch3} {lp*dvdd} {tch3+0.3n} {(1-lp)*dvdd})
XRCK cksrc clk 0 rppd w=1u l=3.6u b=0                      $ about 1 kOhm each
XRRS rstsrc rst_n 0 rppd w=1u l=3.6u b=0
XREN ensrc en 0 rppd w=1u l=3.6u b=0
XRLP lpsrc lpin 0 rppd w=1u l=3.6u b=0

* The controller's routed gates in Icarus. A gap between the input thresholds makes the bridge
* pass an unknown state on every edge, which Verilog takes as a second rising edge, so both
* thresholds sit at DVDD/2. The output bridge's edges are 1 ns: with 0.3 ns the transient
* stopped at ff_hot ('timestep too small') where lp_run rises alone.
.model todigital adc_bridge(in_low={dvdd/2} in_high={dvdd/2})
.model toanalog dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)
.model controller d_cosim simulation="ivlng" sim_args=["ctrl.vvp"]
AIN  [clk rst_n en lpin] [dclk drst den dlp] todigital
ACTL [dclk drst den dlp] [drun dlprun drdy] controller
AOUT [drun dlprun drdy] [runc lprunc ready] toanalog
XDRN run runc dvdd 0 sg13g2_buf_1                           $ the controller's output cells
XDLP lp_run lprunc dvdd 0 sg13g2_buf_1

* LP is the second shifter's OUTB: high with lp_run high, low without DVDD
XLS  run pd pdb dvdd avdd 0 refbuf_ls
XLSL lp_run lpn lp dvdd avdd 0 refbuf_ls
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0                     $ reference source impedance
XDUT vin vout pd lp avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u                        $ 5 pF CDAC load (3330 um2 at 1.5 fF/um2)

* ---- Probe ----
.save v(vout) v(vin) v(ready) v(lp) i(v.xdut.viref)

* ---- Options ----
.option method=gear reltol=1e-4

* ---- Control ----
* The supplies ramp from 0 with every node at 0 (uic); rst_n holds the controller cleared
* until 1.5 us. Four spans follow: the wake from en to tch1 in the mode lp, a span after each
* move of lp, and a second wake after en was low for toff, in which lp moves tearly after en
* and the span's mode is the other one. In each span ready must be low within 0.2 us of its start, rise once and
* stay high; VOUT must leave +-0.6 mV of the span's final value after the start and stay
* inside for the last 2 us; the final state must be valid (|VOUT - VIN| < 10 mV, IREF in the
* window of the span's mode). Final values are averages over the span's last 1 us. The
* margin is ready's rise (DVDD/2) less VOUT's last exit; negative is an early ready.
.control
set num_threads=1
* parameters read before the run: after it, lp and dvdd name nodes
let hin = dvdd / 2
let starts = vector(4)
let ends = vector(4)
let modes = vector(4)
let starts[0] = ten
let starts[1] = tch1
let starts[2] = tch2
let starts[3] = ten2
let ends[0] = tch1
let ends[1] = tch2
let ends[2] = tend
let ends[3] = tend2
let modes[0] = lp
let modes[1] = 1 - lp
let modes[2] = lp
let modes[3] = 1 - lp
tran 1n $&tend2 0 10n uic
let low = v(ready) lt hin
* sentinels for the log line alone: -1 V and -1 A where a measure fails
let voff = -1
let iroff = -1
meas tran voff find v(vout) at=$&ten2 > /dev/null
meas tran iroff find i(v.xdut.viref) at=$&ten2 > /dev/null
let voff_mv = voff * 1e3
let iroff_ua = iroff * 1e6
echo "wake_logic: at en's second rise VOUT $&voff_mv mV, IREF $&iroff_ua uA"
let k = 0
while k lt 4
  let ts = starts[k]
  let te = ends[k]
  let mode = modes[k]
  let tf = te - 1u
  let tq = te - 2u
  let tdrop = ts + 0.2u
  if k eq 0
    set span = ready_margin_us
  end
  if k eq 3
    set span = wake_change_margin_us
  end
  if (k eq 1) or (k eq 2)
    if mode eq 1
      set span = change_down_margin_us
    else
      set span = change_up_margin_us
    end
  end
* IREF window of the mode: 5 to 20 uA, in LP 3 to 12 uA
  let irlo = 5 - 2 * mode
  let irhi = 20 - 8 * mode
* sentinels: a measure that fails keeps these, and the span prints no figure
  let vf = -1
  let vinf = 1
  let irf = 0
  meas tran vf avg v(vout) from=$&tf to=$&te > /dev/null
  meas tran vinf avg v(vin) from=$&tf to=$&te > /dev/null
  meas tran irf avg i(v.xdut.viref) from=$&tf to=$&te > /dev/null
  let dv = (vf - vinf) * 1e3
  let iref = irf * 1e6
  let inside = (time ge ts) and (time le te)
  let fell = vecmin(time + 1 - inside * low)
  let after = (time gt fell) and inside
  let rose = vecmin(time + 1 - after * (1 - low))
  let lastlow = vecmax(time * after * low)
  let out = abs(v(vout) - vf) gt 0.6m
  let last = vecmax(time * inside * out)
  let rose_us = (rose - ts) * 1e6
  let last_us = (last - ts) * 1e6
  echo "wake_logic: span $&k from $&ts s, mode $&mode: ready rises $&rose_us us, VOUT last leaves its band $&last_us us after the start; final VOUT - VIN $&dv mV, IREF $&iref uA"
  if (abs(dv) lt 10) and (iref ge irlo) and (iref le irhi)
    if (fell le tdrop) and (rose lt te) and (lastlow lt rose)
      if (last gt ts) and (last le tq)
        let margin = (rose - last) * 1e6
        echo "$span = $&margin"
      else
        echo "wake_logic: span $&k: VOUT did not leave its band after the start, or still moves within 2 us of the span's end: no $span"
      end
    else
      echo "wake_logic: span $&k: ready did not fall at the start, rise once and stay high: no $span"
    end
  else
    echo "wake_logic: span $&k: not in a valid state at the end: no $span"
  end
  let k = k + 1
end
.endc
.end
