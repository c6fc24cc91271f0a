donau-refbuf datasheet
======================

1. Description
--------------

donau-refbuf buffers a 1.2 V reference into the capacitor DAC of a 10-bit SAR ADC on IHP SG13G2.
After each bit trial's 1 pF charge kick its output recovers to within 0.6 mV in at most 400 ns, from
a 3.0 to 3.6 V analog supply, -40 to 85 C. A two-stage Miller amplifier in unity gain drives the
CDAC. Its nulling resistor is a triode sg13_hv NMOS whose gate a replica bias sets, so that Rz
tracks 1/gm6 across corners.

The buffer has two modes. In normal mode it draws 220.5 uA at tt; in low-power mode (LP high) the
reference's current falls to 0.61 of its normal value and half of the second stage's and the
replica's sources are opened, so that it draws 89.3 uA at tt and settles the kick in at most
198 ns. Every limit of the specification holds in both modes at every locked corner (section 4).
The controller picks the mode from its lp input; a change while running drops ready until the
buffer has recovered (section 7).

The IP has four parts. The analog buffer (spice/refbuf.sp) holds the bias reference refbuf_ibias
and the core refbuf_core. The power-down and mode controller refbuf_ctrl (rtl/refbuf_ctrl.sv) runs
on the 1.2 V logic supply DVDD and is placed and routed with the kit's standard cells. Two
instances of the level shifter refbuf_ls (spice/refbuf_ls.sp) carry the controller's run and
lp_run to the buffer's PD and LP pins at AVDD. The reference, the core and the level shifter are
each drawn from the kit's PCells (layout/refbuf_ibias.py, refbuf_core.py, refbuf_ls.py), and every
row is simulated with all three extracted. The analog blocks are placed and wired as one macro,
refbuf_macro (section 19), with TopMetal1 supply stripes, its own fill, a LEF abstract, a
Liberty per corner, a Verilog black box, an xschem symbol and a real-number model on its pins; the
controller goes into the microcontroller's digital top, and an integration run places and routes
the macro beside it (section 21). The real-number model refbuf_rnm (model/refbuf_rnm.sv) stands in
for the buffer in the chip's simulations.

2. Pins
-------

The IP's pins are listed below. run, lp_run, PD and LP are internal: the controller's run and
lp_run drive the IN of one level shifter each; the first one's OUT is the buffer's PD and the
second one's OUTB its LP. The macro, which holds the buffer and the level shifters, takes
the controller's run and lp_run at its pins RUN and LP; its pins and their places are in section 19.

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Type
     - Range
   * - VIN
     - refbuf
     - in
     - analog, a MOS gate
     - 1.2 V; source resistance Rs with Rs C_INP <= 10 ns, so Rs <= 40 kOhm (benches use 10 kOhm of
       rppd)
   * - VOUT
     - refbuf
     - out
     - analog
     - 1.2 V into the CDAC, 5 pF nominal load, 1 pF kicks
   * - AVDD
     - refbuf, refbuf_ls
     - supply
     - analog
     - 3.0 to 3.6 V
   * - AVSS
     - all
     - ground
     -
     - 0 V
   * - DVDD
     - refbuf_ctrl, refbuf_ls
     - supply
     - logic
     - 1.08 to 1.32 V, or 0 (absent)
   * - clk
     - refbuf_ctrl
     - in
     - DVDD logic
     - at most 50 MHz
   * - rst_n
     - refbuf_ctrl
     - in
     - DVDD logic, low = reset
     - asynchronous
   * - en
     - refbuf_ctrl
     - in
     - DVDD logic, high = run the buffer
     - asynchronous; raised only once AVDD is in range (section 8)
   * - lp
     - refbuf_ctrl
     - in
     - DVDD logic, high = low-power mode
     - asynchronous; synchronised, may change while running (section 7)
   * - ready
     - refbuf_ctrl
     - out
     - DVDD logic, high = VOUT settled
     - N (normal) or N_LP (LP) clock cycles after run rises; N_CHANGE after lp_run changes, or
       the count left if longer (section 7)
   * - run
     - refbuf_ctrl to the first refbuf_ls IN
     - internal
     - DVDD logic, high = run
     -
   * - lp_run
     - refbuf_ctrl to the second refbuf_ls IN
     - internal
     - DVDD logic, high = low-power mode
     - low while run is low
   * - PD
     - first refbuf_ls OUT to refbuf
     - internal
     - AVDD logic, high = power-down
     - 0 or AVDD
   * - LP
     - second refbuf_ls OUTB to refbuf
     - internal
     - AVDD logic, high = low-power mode
     - 0 or AVDD; low without DVDD, when PD holds the buffer off

3. Operating conditions
-----------------------

Unless a table says otherwise, VIN is 1.2 V through 10 kOhm of rppd, VOUT carries 5 pF of
cap_cmim, PD is low, and LP is low (normal mode). The locked corners are listed below. DVDD is the
logic supply of the controller and the level shifters' input side.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - AVDD
     - DVDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - wcs
   * - ss_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 85 C
     - wcs
   * - ff_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - bcs

The supplies may come up in either order, but en must rise only once AVDD is in range. Section 8
gives each order and what the buffer does in it.

4. Figures by corner
--------------------

Every figure of this section comes from one run, called "the refbuf run" in this datasheet:
``signoff run signoff/refbuf.toml`` in the clean-clone CI run of 2026-12-26 at commit dabebaa, after
``make gds``, which passed 55 of 56 rows and left model_lp open (it stands in signoff/pending,
section 9). An earlier run at commit 9324651 printed the same figures to the digits shown for every
row but model, model_lp, setup_slack, hold_slack and wake_change_margin: the model's rows then took
the worse kick only, the slack was that of the controller before its change of section 7, and
wake_change_margin did not exist. The reference, the core and the level shifters were simulated
extracted (C only) from their GDS in build/gds/, and the controller, where it acts, as its routed
gate-level Verilog in d_cosim (Icarus) or, in the case without DVDD, as its gate netlist on the
kit's standard-cell SPICE, without the wiring's parasitics. Each row is named as in
signoff/refbuf.toml, where its bench and figure stand. A row ending in _lp is the same bench with LP
high; its limit is the row's own. The model's own figures are in section 9, the controller's timing
in section 7, noise in section 16 and load range in section 17. The model's default parameters and
the controller bench's wake and recovery times were set from the run at 9324651, whose figures this
run reproduced (section 9).

.. include:: results.rst

The startup rows count ready_us from the end of the AVDD ramp; each cell gives the 1 us ramp, then
the 100 us ramp. A 0 after the 100 us ramp means that VOUT and the supply current were already
within their bands before the ramp ended. The buffer is then ready 65 to 81 us (LP 57 to 73 us)
after the ramp's start, while AVDD is still rising; the bench prints this time from the ramp's
start as ready_from_start_us (2.05 to 3.02 us after the 1 us ramp, LP 2.26 to 3.26 us). The iref
and startup_device rows give the same two ramps in each cell; pd_current, pd_nodvdd and ls_idd
are in uA, so that 0.00218 is 2.18 nA.

The conversion error prints as 0 at the end of every 400 ns trial in both modes, since the kick has
settled by about 200 ns at the latest. ngspice's ``meas`` keeps about 7 significant digits, so the
bench resolves 1 uV at 1.2 V, well under the 0.6 mV limit.

The rows ready_margin, change_up_margin, change_down_margin and wake_change_margin come from one
whole-circuit record per mode (section 7); each cell gives the record that starts in normal mode,
then the one that starts in LP. lp_change_up and lp_change_down come from one record that changes
the mode both ways. The rows psrr_1m and psrr_1m_lp are stretch rows. pm_mismatch gives the range of
its 20 samples (section 5).

AVSS rejection at 1 MHz is printed but has no row: 19.8, 18.8, 17.8 and 21.2 dB at tt, ss_cold,
ss_hot and ff_hot (LP 17.2, 16.2, 15.2 and 18.6 dB). The flow's hold slack of 0.130 ns is the fast
Liberty corner's; at the slow corner it is 0.404 ns.

At tt the extracted core's operating point with PD high does not converge directly, and ngspice
falls back to a transient operating point (signoff notes it for the wake bench). The wake figure
there starts from that powered-down state.

5. Mismatch
-----------

The offset and phase-margin rows draw fixed-seed mismatch samples in the refbuf run.

.. list-table::
   :header-rows: 1

   * - Row
     - Samples
     - Corner
     - Result
     - Limit
   * - offset (vos_mv)
     - 40
     - tt
     - mean +0.08 mV, sigma 1.65 mV, mean +- 3 sigma -4.87 to +5.02 mV
     - within +-9 mV
   * - offset_lp (vos_mv), LP
     - 40
     - tt
     - mean -0.16 mV, sigma 1.65 mV, mean +- 3 sigma -5.10 to +4.79 mV
     - within +-9 mV
   * - pm_mismatch (pm_deg), own row
     - 20
     - ff_hot
     - 73.3 to 73.9 deg
     - >= 55 in every sample

signoff prints the two 3 sigma bounds of each row; the mean and sigma were worked out from them. The
nominal offset without mismatch is 0.003 mV in normal mode and -0.23 mV in LP at tt (section 9,
vos_mv).

6. Schematic against extracted
------------------------------

The same benches were run on the schematic netlists (no wire loads) in both modes with
``signoff sim signoff/refbuf.toml kick loop psrr --corner tt,ss_cold,ss_hot,ff_hot --at lp=0,1
--schematic --samples 0 -j 2`` into a folder of its own, 2026-12-26, at commit 9324651;
the extracted figures are the refbuf run's, with the reference, the core and the level shifters
extracted. The layout costs at most 0.68 deg of phase margin and 0.85% of UGF (LP at ff_hot),
against targets of 3 deg and 10%. Each cell gives normal mode, then LP.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - settle_ns
     - schematic
     - | 77.7
       | LP 148.3
     - | 93.5
       | LP 198.7
     - | 101.4
       | LP 180.2
     - | 61.7
       | LP 110.3
   * - settle_ns
     - extracted
     - | 76.9
       | LP 147.3
     - | 92.5
       | LP 197.7
     - | 100.4
       | LP 179.0
     - | 61.1
       | LP 109.5
   * - pm_deg
     - schematic
     - | 75.78
       | LP 74.86
     - | 76.49
       | LP 76.14
     - | 78.00
       | LP 76.63
     - | 74.23
       | LP 73.03
   * - pm_deg
     - extracted
     - | 75.21
       | LP 74.19
     - | 75.91
       | LP 75.47
     - | 77.45
       | LP 75.99
     - | 73.64
       | LP 72.35
   * - ugf_mhz
     - schematic
     - | 9.486
       | LP 6.882
     - | 8.463
       | LP 6.160
     - | 7.524
       | LP 5.437
     - | 11.118
       | LP 8.048
   * - ugf_mhz
     - extracted
     - | 9.425
       | LP 6.829
     - | 8.411
       | LP 6.116
     - | 7.482
       | LP 5.401
     - | 11.041
       | LP 7.980
   * - psrr100k_db
     - schematic
     - | 87.3
       | LP 91.9
     - | 85.8
       | LP 90.1
     - | 84.3
       | LP 88.7
     - | 89.0
       | LP 93.5
   * - psrr100k_db
     - extracted
     - | 86.5
       | LP 88.8
     - | 85.0
       | LP 87.0
     - | 83.4
       | LP 85.6
     - | 88.3
       | LP 90.6

The reference's own figures, schematic against extracted, are in section 12.

N1, the first stage's output, carries 24.2 fF of extracted wiring (budget 30 fF) and 183 to 193 fF
in all (budget 250 fF), most of it M6's gate; rows n1_wiring and n1_cap of the refbuf run, normal
mode. The whole core's extracted wiring capacitance (refbuf_core.wiring_fF, core run of section 11)
is 718.8 fF, 33 fF more than before the port stubs were drawn to the core's edges.

7. Power-down and mode controller
---------------------------------

refbuf_ctrl sequences the buffer's wake-up and its mode. A two-flop synchroniser takes en into the
clock domain, and run rises at the second rising clock edge after en. lp passes through a two-flop
synchroniser of its own, clocked at the same edges, so that lp_run reaches the level shifter with
run when the buffer wakes in LP. A counter then counts N clock cycles (N_LP in LP) and raises ready.
A change of lp while running reaches lp_run two edges later. At that edge ready falls, and the
counter counts N_CHANGE cycles before ready rises again, the same in both directions. A change that
arrives before ready, while more than N_CHANGE cycles are still to count, lets the count run on, so
a change early in a wake never shortens it. While en or rst_n is low, the synchronisers and the
counter are cleared at once, run, lp_run and ready are low, and the level shifters hold the buffer
in power-down. A glitch on en therefore restarts the whole wake. run is low out of reset.

Each count must cover the slowest time that it waits for, with margin, at the fastest clock:

    N_x >= 1.5 x t_x,worst x f_clk

with f_clk the stated maximum clock, 50 MHz. The worst times are the refbuf run's, on the extracted
core (section 4):

.. list-table::
   :header-rows: 1

   * - Count
     - Covers
     - Worst time
     - 1.5 x t x 50 MHz
     - Used
     - Row held to N / (1.5 x 50 MHz)
   * - N
     - wake in normal mode (wake)
     - 2.29 us, ss_hot
     - 172
     - 200
     - wake <= 2.667 us
   * - N_LP
     - wake in LP (wake_lp)
     - 2.56 us, ss_cold
     - 192
     - 240
     - wake_lp <= 3.2 us
   * - N_CHANGE
     - mode change while running, either direction (lp_change_up, lp_change_down)
     - 0.59 us, normal to LP at ss_hot
     - 45
     - 75
     - lp_change_up, lp_change_down <= 1.0 us

Each row is held to the time that its count covers at 50 MHz with the margin of 1.5, so a slower
wake or recovery fails the sign-off before it can outrun the count. At a slower clock the counts
last longer and the margin grows. N_CHANGE = 75 holds more than twice the margin that the formula
asks for, which leaves the mode-change rows room at 1.0 us.

The whole circuit acting (benches/wake_logic.sp, rows ready_margin, change_up_margin,
change_down_margin and wake_change_margin) wakes the buffer in one mode at 2.0037 us, changes the
mode at 10.5 us and changes it back at 15.5 us. It then holds en low for 3 us, which leaves VOUT
within 22 mV of AVSS and IREF under 1 nA, and wakes the buffer again at 23.5037 us with lp moved
0.1 us after en, into the other mode. The controller runs as its routed gate-level Verilog in
d_cosim, with the two level shifters, the reference and the extracted core, and a 50 MHz clock at
every corner. Each margin is ready's rise less VOUT's last exit from its 0.6 mV band. A negative
margin, or a ready that is not low within 0.2 us of a span's start, fails the row. In the refbuf
run ready rose 4.02 us after en in normal mode and 4.82 us in LP, and 1.52 us after each change
of lp; the margins were 1.78 us or more for the wake and 1.09 us or more for a change (section 4).

The second wake of the refbuf run is shown below. The column "lp" gives the mode in which the
wake began; lp then moves into the other mode 0.1 us after en.

.. list-table::
   :header-rows: 1

   * - Corner
     - lp
     - ready after en
     - VOUT's last exit after en
     - wake_change_margin
   * - tt
     - 0
     - 4.02 us
     - 1.90 us
     - 2.13 us
   * - tt
     - 1
     - 4.82 us
     - 1.62 us
     - 3.20 us
   * - ss_cold
     - 0
     - 4.02 us
     - 2.55 us
     - 1.47 us
   * - ss_cold
     - 1
     - 4.82 us
     - 2.02 us
     - 2.81 us
   * - ss_hot
     - 0
     - 4.02 us
     - 2.48 us
     - 1.54 us
   * - ss_hot
     - 1
     - 4.82 us
     - 2.24 us
     - 2.58 us
   * - ff_hot
     - 0
     - 4.02 us
     - 1.45 us
     - 2.57 us
   * - ff_hot
     - 1
     - 4.82 us
     - 1.29 us
     - 3.54 us

The controller's timing is given below, for the clock at 50 MHz.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - clock frequency
     - at most 50 MHz
     - stated; constraints of flow/refbuf_ctrl.sdc
   * - en rise to run rise
     - 2 rising clock edges (20 to 40 ns)
     - ctrl bench
   * - run rise to ready rise
     - N = 200 clock cycles (4.0 us), in LP N_LP = 240 (4.8 us)
     - ctrl bench; whole-circuit wake
   * - en rise to ready rise
     - 4.02 us, in LP 4.82 us
     - wake_logic bench, every corner
   * - lp edge to ready low
     - 2 rising clock edges (20 to 40 ns), as lp_run moves
     - ctrl bench; wake_logic bench
   * - lp edge to ready rise, once ready
     - 1.52 us (N_CHANGE = 75 cycles after lp_run moves)
     - wake_logic bench, every corner
   * - lp edge to ready rise, before ready
     - N_CHANGE cycles after lp_run moves, or the count left if that is longer; lp moved early in
       a wake leaves ready 4.02 us after en (4.82 us for a wake begun in LP)
     - ctrl bench; wake_logic bench, every corner
   * - en or rst_n low to run, lp_run and ready low
     - asynchronous clear; the RTL bench checks run and ready low 1 ns after it
     - ctrl bench
   * - en low pulse that restarts the wake
     - 3 ns in the bench (any pulse that clears the synchroniser restarts it)
     - ctrl bench, cases "glitch once ready" and "glitch mid-count"

The ctrl bench (benches/ctrl.tcl with benches/ctrl_tb.sv, Icarus) runs the RTL around two instances
of the model, one woken by run and one awake from the start as the settled value. It starts with
rst_n, en and lp unknown, then checks reset with en unknown, a wake, en dropped mid-count, a 3 ns
glitch on en once ready and mid-count, reset mid-count, a change from normal to LP and back, a wake
in LP, en dropped mid-count in LP, a change during the wake, a change during a change and a short
pulse on lp, all at 50 MHz. Two wakes move lp early: 15 ns after en, with en 5 ns before a clock
edge so that lp_run moves one edge after run, and 65 ns after run (60 ns would fall on a clock edge
in this zero-delay bench). It fails on a ready that rises before the model's VOUT is within 0.6 mV
of its settled value, on a ready that is high inside a mode change's recovery, on a run, lp_run or
ready at a wrong clock edge, and on any unknown output once reset is applied. The model carries the
worst wake of the transistors in each mode (2.30 us, 2.56 us in LP) and the worst recovery after a
change (0.48 us from LP to normal, 0.60 us into LP), each the refbuf run's worst rounded up, so its
VOUT settles later than the extracted buffer's at any corner. Run at commit 5203072 (``tclsh
benches/ctrl.tcl``), it printed no failure. ready rose 4.03 to 4.04 us after the wake began (4.84 us
in LP), 4.03 and 4.04 us after en in the two wakes with lp moved early, 2.03 us after a change at
half the wake's count and 1.53 to 1.55 us after each other change.

The controller is synthesised and routed by the kit's stock OpenROAD flow (flow/flow.tcl, platform
ihp-sg13g2, slow and fast Liberty corners, 5% derate). The flow bench of the refbuf run ran the
flow afresh and gave the figures below; the kit's KLayout DRC was run on the routed GDS without
the global density rules, which judge a chip after its fill and were not run on this block. The
bench found 0 lines of difference between its fresh gate netlists (Verilog and SPICE) and the ones
committed in flow/ (row netlist_diff), which the other benches simulate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells (synthesis, before buffering and fill)
     - 81 cells, 1279 um2, 13 flip-flops
   * - cell instances in the routed gate netlist (fill left out)
     - 93
   * - worst setup slack, slow / fast
     - 14.74 / 15.38 ns
   * - worst hold slack, slow / fast
     - 0.404 / 0.130 ns
   * - routing, antenna and DRC violations left
     - 0

8. Level shifter and supply order
---------------------------------

refbuf_ls turns run at DVDD into PD at AVDD, with PD high while run is low; a second instance turns
lp_run into LP, taken from its OUTB, so that LP is low while lp_run is low or DVDD is absent. A low
input means either "off" or "no DVDD", and both give power-down. The input pair (sg13_hv NMOS, gates
at DVDD) sets a cross-coupled PMOS latch. While DVDD is absent, three long PMOS devices in series
pull the latch's power-down side up from AVDD, and the latch holds power-down with no static
current. The pull is overridden by the input while running, where it draws about 60 nA. Its figures
at the four corners are in section 4, rows ls_delay, ls_idd and ls_default; the bench drives the
shifter that carries run.

The same bench was run at seven crossings of the ranges outside the locked corners by ``make
crossings``, 2026-12-26, at commit e81f401, every block extracted (the document "Crossings",
section 2). The slowest edge took 2.39 ns (ss, 85 C, AVDD 3.6 V, DVDD 1.08 V) and the largest
static current was 0.093 uA (the same at -40 C), where the ratio of the two supplies is largest,
and PD stood at 99.98% of AVDD or more without DVDD. The whole circuit with DVDD at 0 (bench
nodvdd, ``signoff sim benches/crossings.toml nodvdd`` at the seven crossings, same day and commit)
drew at most 1.9 nA (ff_hot_wcs, 1 us ramp).

The supplies may come up in any order, and the buffer stays in power-down until the logic asks for
it. en must rise only once AVDD is within its range, because the controller counts from en and
cannot see AVDD. The cases below were simulated on the extracted buffer with the level shifter.

.. list-table::
   :header-rows: 1

   * - Order
     - What the buffer does
     - Run
   * - AVDD first, DVDD absent
     - PD at 99.98% of AVDD or more from the end of the AVDD ramp (1 us and 100 us ramps); the
       whole circuit draws at most 1.9 nA and VOUT stays at 0 V
     - nodvdd and ls benches, four corners and seven crossings
   * - DVDD lost while running
     - PD back at 100% of AVDD within 10 us
     - ls bench, four corners
   * - both up, then en
     - normal wake; VOUT settles 1.31 to 2.24 us after en (LP 1.45 to 2.55 us) and ready rises
       4.02 us after en (LP 4.82 us), 1.78 us or more after VOUT
     - wake_logic bench, four corners

Two further orders are not simulated by any bench in the repository, so this datasheet gives no
figure for them: DVDD first with run low and AVDD ramping afterwards, and AVDD rising after en,
which is not allowed: the controller counts from en, so ready may then rise before VOUT has settled.

No bench of the repository ramps DVDD slowly while run is high, so no threshold or current is
given for that case. Near its switching point the shifter's input pair and latch conduct at once,
as in any such shifter; in use run is low until rst_n is released, after DVDD is up, so the case
does not arise.

9. Real-number model
--------------------

refbuf_rnm is a real-number SystemVerilog model of the buffer for the chip's simulations (Icarus).
Its ports are real ``vin`` (V), real ``iload`` (the current drawn from VOUT by the CDAC, A, positive
out of VOUT), logic ``pd`` (high or unknown = power-down), logic ``lp`` (high = low-power mode,
unknown = power-down) and real ``vout`` (V). It steps every 0.1 ns.

The model is the two-stage amplifier itself, reduced to its elements, with one set of parameters
per mode:

- The first stage steers its tail current, i1 = I_tail tanh(gm1 vd / I_tail), with I_tail = SR Cc
  in each direction, so its slew rate is I_tail / Cc.
- N1 has no capacitance of its own, and Cc with the nulling resistor Rz couples it to VOUT, so the
  zero lies at 1 / (2 pi Cc (Rz - 1/gm6)).
- The second stage is M6 in square law at I6 with output conductance go into CL, and ``iload``
  is drawn from the same node.

The elements come from the parameters: gm1 = 2 pi GBW Cc, gm6 = 2 pi p2 CL, A2 = gm6 / go and
A0 = gm1 gm6 / (g1 go), where g1 is N1's conductance to AVSS. The offset is added to vin. When pd
falls, the amplifier stays off for the mode's bias wake-up time while VOUT floats on CL, and then
runs from the state it finds. In power-down VOUT is pulled to AVSS through 100 kOhm. A change of
lp while running restarts the loop at the new mode's operating point and adds an excursion of
10 mV that decays through the 0.6 mV band exactly at the mode's measured recovery time
(change_up_us from LP to normal, change_down_us into LP), so a ready that the controller raises
inside a recovery is seen in the model as in the transistors.

The model bench (benches/model.tcl, a command bench) derives the parameters at each corner and in
each mode from the extracted buffer, by the model's own equations and not by a search over the
loop's curve: the loop deck measures A0, A2 (from N1), the crossing, the phase margin and Cc,
and CL is the measured load; with the zero left out (Rz = 1/gm6 within 1e-9), gm6 is the larger
root of a quadratic that the crossing and the phase margin give, and gm1 follows in closed form.
The slew limits come from the slope of a VIN step from 1.2 to 0.7 V and back, and I6 from the
recharge rate after the kick's droop, each as the one root of a monotonic equation, found by
bisection. The bench then replays the kick bench's 1 pF kick on the model, with the kick
capacitor's charge through ``iload`` and its capacitance left on VOUT. It compares the settling
time after each kick with the transistors' at the same corner, the downward kick into the
discharged capacitor and the upward kick from the capacitor precharged to 2.4 V, each on its own.
The larger of the two errors is the figure of rows model and model_lp. The table below is from
the model bench of the refbuf run; each cell gives normal mode, then LP.

.. include:: model_table.rst

In normal mode the model's settling lies within 2.8 to 9.3% of the transistors' after both kicks
at every corner, and in LP within 8.5 to 12.9% after the downward kick. After the upward kick in
LP the model settles 31.1 to 41.2% sooner than the transistors (78.4 against 122.8 ns at tt), so
row model_lp is not met. It stands in signoff/pending with its best figure, 41.2% at ss_cold. The
transistors' N1 follows the upward kick about 5 ns late and overshoots, so that VOUT undershoots
by 53 mV (tt, LP) and comes back through a lobe of +4 mV at 80 ns. The model's N1 has no
capacitance and follows at once, and its VOUT undershoots by 18 mV without a lobe. Part of the
miss lies outside the model: with VIN held by an ideal source instead of 10 kOhm, the transistors'
upward kick in LP settles 31% sooner at ss_hot (100.9 against 145.4 ns), since the pair's source
node couples the kick into VIN's source, and the model's vin is an input that draws nothing. The
document "Design failures", section 5, gives the four changes of the model that were tried. The
two-pole fit puts the phase of the nulling zero, N1 and the first stage into p2, so the model's
gm6 is 1.2 times M6's at tt (1.7 times in LP) and its closed-loop output impedance is 0.71 to 0.73
of the transistors' from 1 to 10 MHz at tt in normal mode and 0.47 to 0.58 at ss_hot in LP (an AC
run on the extracted buffer outside the benches, against the model's elements). In normal
mode the errors at the 0.3 and 1.2 mV bands stay within 2.6 points of the row's, except at ff_hot,
where a lobe of the model crosses the 0.3 mV band (27.7%). The model's crossing and phase margin
equal the transistors' by construction. Cc is not fitted: it is the
cap_cmim of Cc's drawn size as the loop deck measures it at the corner (1.50 pF at tt, 1.65 pF with
wcs passives). I6 from the recharge rate is 0.61 to 0.79 of M7's units times IREF in normal mode and
0.83 to 0.89 in LP (the document "Design failures", section 5, gives why the model takes the
recharge's current). The model's nominal offset is the systematic one; an offset of the mismatch
spread in section 5 is set through the parameter vos_mv. The defaults in model/refbuf_rnm.sv are the
tt fit of each mode of the refbuf run, with the worst corner's bias wake-up (2.17 us, LP 2.17 us,
both at ss_hot) and the worst recovery after a change rounded up (0.48 us, 0.60 us into LP).

model/refbuf_macro.sv puts the model on the macro's pins (section 19): real ``vin``, ``vout``,
``dvdd``, ``avdd``, ``avss`` and logic ``run``, ``lp``, in the order of spice/refbuf_macro.sp. It
holds power-down while DVDD is under 0.6 V, AVDD is under 2.7 V above AVSS or run is low or
unknown, and holds LP low while DVDD is under 0.6 V, as the level shifters do; the load current is
set by the testbench on the instance (``iload``), since the macro has no pin for it.
tests/cases/macro_model_tb.sv checks each of these cases.

10. Long record on the model
----------------------------

``make long_record`` (outside CI) converts every code of a 10-bit SAR ramp on the model, with the
normal mode's parameters fitted at ss_hot, two 1 pF kick capacitors taking turns as in the
conversion bench, and the reference error read 1 ns before each of the 10240 decisions. Its run
of 2026-12-25 at commit 6a87dfc converted all 1024 codes correctly, with no decision flipped
against the settled VOUT. The worst reference error at a decision was 1.2e-13 V, the numerical
floor of the model, and the slowest kick settled in 98.1 ns. The model carries no slow tail (the
recovery of INP through the source resistance, a thermal tail, switch charge injection), so the
record does not show one; the conversion rows hold those on the transistors at tt. The record was
not run in LP. The whole record is in the document "donau-refbuf long record: SAR ramp on the
model", sections 2 to 5.

11. Layout
----------

Three cells are drawn from the kit's SG13_dev PCells by scripts in layout/, which share their
drawing helpers (layout/draw.py); ``make gds`` draws them and then the macro (section 19).

The core measures 180 x 93 um (16,670 um2 by signoff's area figure). From the bottom, the rows
hold the NMOS devices on a substrate tie strip, a routing channel, the input pair in its own well
on S, a second channel and the PMOS devices between two well tie strips; Cc sits to the right, the
decoupling caps on the left. The pair is drawn on a common centroid in one row (dummy, M1, M2, M2,
M1, dummy), the mirror load interdigitated with dummies (dummy, M3, M4, M4, M3, dummy), with M6,
MZ, MR2 and MR1 beside them. M7 and the replica source are drawn in two halves each in the PMOS
row, with the LP switches SL and SR beside them. IREF, PD and LP leave as Metal2 stubs at the left
edge, VIN and FB at the right edge, and VOUT on Metal5 from Cc's bottom plate to the right edge.

The reference measures 110 x 93 um (10,184 um2), as tall as the core. Its NMOS row holds MN1 and
the four MN2 on a common centroid (dummy, MN2, MN2, MN1, MN2, MN2, dummy) beside the LP switches
XSR0 and XSRN; its PMOS row holds MP1, MP2 and MP5 in one row between dummies, then the cascodes.
Between the rows, R0, RN and RC run as straight rppd segments in series, each LP segment a device
of its own beside its switch: R0 is two segments of 36.75 um and R0L one of 28.5 um (2 um wide),
RN four of 37.5 um and RNL two of 20 um, RC four of 32.5 um and RCL two of 17.5 um (1 um wide). The
decoupling caps XCPB and XCPC sit beside the resistors. Each joint between segments adds two
contact heads that the schematic's single device does not have, so R0 is drawn in as few pieces as
the band holds; IREF comes out about 0.6% under the schematic's (section 12).

The level shifter measures 102 x 18 um (1,834 um2). Its two thin-oxide devices on DVDD sit in an
NWell of their own, about 9 um from the AVDD latch's well (the kit asks for 1.8 um), and the
ThickGateOx marker covers the thick-oxide devices only. The three 0.15 x 100 um pull devices run
under the AVDD rail across the cell's width, which they set.

Each cell was run through signoff on its own, each ending SIGNOFF PASS but the core's, which ends
SIGNOFF OPEN on its two 'tool:' rows only (section 22):

.. list-table::
   :header-rows: 1

   * - Cell and run
     - LVS
     - Row on the cell alone
     - Planted faults
   * - refbuf_core, ``signoff run signoff/refbuf_core.toml`` (2026-12-26, commit 9324651)
     - 39 devices, 8 ports
     - loop_core: pm at least 74.4 deg (ff_hot)
     - centroid of the pair broken (lvs)
   * - refbuf_ibias, ``signoff run signoff/refbuf_ibias.toml`` (2026-12-25, commit 72e65ae)
     - 37 devices, 5 ports
     - IREF into an NMOS diode: 7.71 to 13.10 uA, LP 4.70 to 8.01 uA
     - a segment of R0 left out (lvs); XMSU's gate on AVSS (iref_drawn)
   * - refbuf_ls, ``signoff run signoff/refbuf_ls.toml`` (2026-12-25, commit 72e65ae)
     - 16 devices, 6 ports
     - ls_delay into 123 fF: 1.00 to 2.24 ns (ff_hot, ss_hot)
     - XMPI's well merged into the AVDD well (lvs)

The level shifter's own bench (benches/ls_cell.sp) loads OUT with 123 fF of cmim: the charge on PD
over a full edge was 0.336 pC at tt (102 fF at 3.3 V) on the extracted core and the reference's
schematic, and the rest allows for the macro's PD wire. The project's own measure (``make rules``,
layout/rule_check.py) finds no LU.b violation and no space beside a wide line under its limit in
any of the three cells or in the macro; the farthest N+ point lies 11.6 um from a substrate tie.

.. image:: plots/layout.png
   :alt: drawn core

Made by ``make plots`` (layout/plot_core.py) on 2026-12-26 from the GDS that layout/refbuf_core.py
draws at commit f3a1789.

12. The bias reference alone (refbuf_ibias)
-------------------------------------------

The reference is a beta multiplier, K = 4, with R0 rppd 2/73.5 um in normal mode (about 9.5 kOhm
with its switch), so that I = 1/(2 beta1 R0^2) and gm(MN1) = 1/R0. Both branches are cascoded with
resistor-biased cascode gates. In LP a switch opens beside each of three further rppd segments: R0
grows by 28.5 um, and RN and RC, which bias the cascodes, grow with it so that MN1, MN2, MP1 and
MP2 stay saturated at the lower current. The reference runs in moderate inversion, so R0 1.39 times
longer gives 0.61 of the current and not the 0.52 of square law; the segments were sized by
simulation. The start-up device XMSU fires while NB is low and is reverse-biased once the
reference runs. Bench ibias drives IREF into an NMOS diode after a 1 us AVDD ramp, holds PD high
for 10 us and releases it; ibias_out sweeps the IREF pin from 0.6 to 1.9 V and steps AVDD. The
table gives the schematic (``signoff sim signoff/refbuf.toml ibias ibias_out --corner
tt,ss_cold,ss_hot,ff_hot --at lp=0,1 --schematic --samples 0``, 2026-12-26, at commit 9324651)
against the extracted reference of the refbuf run; each cell gives normal mode, then LP.
The drawn reference gives 0.4 to 0.6% less IREF than its schematic, the contact heads of its
segment joints (section 11). Its ready time after the ramp moves by at most 0.02 us, its restart
after PD grows by 0.05 to 0.11 us, and IREF's change per volt of AVDD at 100 kHz grows by up to
0.8 %/V in normal mode and 1.0 %/V in LP, through the wiring's capacitance to AVDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - IREF (uA)
     - schematic
     - 10.06 / 6.15
     - 7.75 / 4.71
     - 10.12 / 6.21
     - 13.18 / 8.04
   * - IREF (uA)
     - extracted
     - 10.00 / 6.13
     - 7.71 / 4.70
     - 10.07 / 6.19
     - 13.10 / 8.01
   * - ready after the ramp (us)
     - schematic
     - 1.36 / 1.51
     - 1.74 / 1.90
     - 1.99 / 2.19
     - 1.04 / 1.22
   * - ready after the ramp (us)
     - extracted
     - 1.37 / 1.51
     - 1.76 / 1.92
     - 2.01 / 2.19
     - 1.06 / 1.21
   * - restart after PD (us)
     - schematic
     - 1.56 / 1.66
     - 1.94 / 2.05
     - 2.19 / 2.30
     - 1.29 / 1.37
   * - restart after PD (us)
     - extracted
     - 1.63 / 1.74
     - 2.02 / 2.15
     - 2.28 / 2.41
     - 1.34 / 1.43
   * - AVDD current in PD (nA)
     - schematic
     - 0.68 / 0.68
     - 0.43 / 0.43
     - 0.83 / 0.83
     - 1.49 / 1.52
   * - AVDD current in PD (nA)
     - extracted
     - 0.59 / 0.58
     - 0.39 / 0.39
     - 0.75 / 0.74
     - 1.04 / 1.06
   * - IREF change per volt of AVDD, DC (%/V)
     - schematic
     - 0.29 / 0.20
     - 0.28 / 0.15
     - 0.41 / 0.10
     - 0.36 / 0.48
   * - IREF change per volt of AVDD, DC (%/V)
     - extracted
     - 0.29 / 0.21
     - 0.28 / 0.15
     - 0.41 / 0.10
     - 0.36 / 0.48
   * - IREF change per volt of AVDD, 100 kHz (%/V)
     - schematic
     - 2.92 / 1.87
     - 3.72 / 2.47
     - 2.86 / 1.85
     - 2.32 / 1.50
   * - IREF change per volt of AVDD, 100 kHz (%/V)
     - extracted
     - 3.12 / 2.66
     - 3.99 / 3.51
     - 3.06 / 2.63
     - 2.46 / 2.08

Each mode switch is a MOS device in series with or beside an rppd segment; its on-resistance
share of the resistance it sits in, printed by the sat bench of the schematic run (section 14),
is at most 3.6% (XSRC at ss_hot). IREF's change per volt of AVDD at 100 kHz is three times what it
was before the mode switches were added (0.91 %/V at tt, schematic) and remains small beside the
buffer's own rejection rows (section 4).

13. Plots
---------

These plots were made by ``make plots`` (doc/plots/make_plots.py, layout/plot_core.py and
plot_macro.py) on 2026-12-26 at commit f3a1789, from benches kick, loop and psrr at the four
locked corners in both modes, offset's 40 samples at tt and noise in both modes, with every block
extracted; the circuit is that of the run at commit 9324651. Each plot's footer names the run
folder that made it.

.. image:: plots/kick.png
   :alt: kick recovery

The first panel shows the whole of kick 1, the 1 pF capacitor discharged to AVSS. VOUT droops by
about 175 mV, and once the loop has pulled it back it overshoots by 46 to 54 mV in normal mode and
71 to 98 mV in LP (overshoot_mv of the kick bench, refbuf run) before it settles inside 0.6 mV. The
droop drives the pair hard to one side and pulls N1 down, so that M6, the NMOS second stage, nearly
cuts off and M7's current alone recharges VOUT (the recharge rate of section 9). N1 has to come back
up through Cc before M6 takes M7's current again, and until it has, VOUT rises past its level. In LP
the first stage's slew limit is about 5 V/us against 12 V/us in normal mode, so N1 comes back later
and the overshoot is larger. The overshoot is part of the settling that the settle rows judge, and
the 0.6 mV band is reached in 100 ns at the slowest corner in normal mode and 198 ns in LP. The
second and third panels show both kicks near the band.

.. image:: plots/loop.png
   :alt: loop gain and phase

.. image:: plots/psrr.png
   :alt: supply rejection against frequency

.. image:: plots/offset.png
   :alt: offset histogram

.. image:: plots/noise.png
   :alt: output noise density

The layout plot is in section 11, the macro's floorplan in section 19, and the noise plot is
explained in section 16.

14. Sizes and sensitivities
---------------------------

The hand analysis below was checked against the tt runs.

- UGF = gm1 / (2 pi Cc): gm1 93 uS at 10 uA a side (simulated), Cc 1.5 pF: 9.9 MHz by hand, 9.42 MHz
  simulated. Cc +10% lowers UGF by 9%; with Cc = 2 pF the ideal-current runs gave 5.5 MHz at ss_hot.
  In LP the tail falls to about 12 uA and UGF to 6.83 MHz at tt and 5.40 MHz at ss_hot, the least
  of any row; a quarter of the tail would have given about 3.8 MHz there, below the 5 MHz limit.
- Second pole p2 = gm6 / CL: gm6 0.92 mS (simulated), CL 5 pF: 29 MHz. Rz = 1/(uCox (W/L)Z Vov,Z)
  puts the zero on p2 at Rz gm6 = 1 + CL/Cc = 4.3. (W/L)Z 3.3 is a simulated choice. In design-time
  runs of the core with an ideal 10 uA in place of refbuf_ibias (not part of CI), (W/L)Z 4.0 lowered
  the margin at tt by 3.8 deg and 2.7 raised it by 4.6 deg, with UGF moving by under 5%.
- The third pole p3 = 1 / (2 pi Rz C1), with Rz near 4.7 kOhm and C1 = N1's 187 fF, lies near
  180 MHz at tt by hand, which is why the extracted margin stays within 0.7 deg of the schematic's.
- The replica's source is halved with M7 in LP, so MR1 stays at M6's current density and Rz follows
  1/gm6 into the new mode: Rz doubles (4.7 to 9.4 kOhm at tt) while Rz gm6 moves only from 4.39 to
  4.16.

The schematic configuration (``signoff run signoff/refbuf_schematic.toml``, 2026-12-26, at commit
9324651, rows saturation, saturation_lp and rz_gm6) reads the operating points of the
schematic netlist, reference included; each cell gives normal mode, then LP.

.. list-table::
   :header-rows: 1

   * - Figure (printed name)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - least saturation margin of the signal-path MOS, mV (sat_margin_mv; >= 50)
     - 113.6 / 73.5
     - 103.5 / 68.7
     - 115.3 / 70.8
     - 118.9 / 83.7
   * - Rz gm6 (rzgm6; 3.47 to 5.2)
     - 4.39 / 4.16
     - 4.33 / 4.23
     - 4.44 / 4.12
     - 4.44 / 4.12
   * - Rz, kOhm (rz_kohm)
     - 4.73 / 9.35
     - 5.00 / 10.23
     - 5.47 / 10.55
     - 4.44 / 8.57
   * - MZ's overdrive VGS - VT, mV (mz_vov_mv)
     - 516 / 294
     - 431 / 248
     - 578 / 324
     - 624 / 353
   * - on-switch share, XSR0 / XSRN / XSRC, % (sw_*_pct), normal mode
     - 2.07 / 0.98 / 2.63
     - 1.66 / 0.90 / 3.18
     - 2.56 / 1.39 / 3.59
     - 2.44 / 1.09 / 2.35
   * - off-switch leakage share, largest, % (sw_*_leak_pct), LP
     - 8.5e-7
     - 9.5e-10
     - 1.5e-5
     - 1.8e-4

An on-switch's share is its on-resistance over the segment that it shorts; an off switch's share
is the part of the branch current that leaks past its open segment. MZ's overdrive was chosen above
0.3 V in normal mode so that MZ stays in triode on a kick; in LP it is 248 to 353 mV, below that
guide at ss_cold and tt. The LP rows settle_lp and pm_lp are met all the same, with the larger
overshoot of section 13; no row holds the guide itself.

Supply current 220.5 uA at tt in normal mode: by the design split, the reference about 31 uA (with
the 10 uA IREF it sources), the core's two PMOS bias branches 20 uA, tail 20 uA, replica 30 uA and
second stage 120 uA. In LP the same split scales with IREF's 0.61, and the replica and second stage
lose half of their units besides: by that split about 19, 12, 12, 9 and 37 uA, 89 uA in all,
against the 89.3 uA simulated.

15. Low-power mode
------------------

LP is an AVDD-level pin, high for low-power mode, driven by the second level shifter from the
controller's lp_run. It changes three things:

- The reference's current falls to 0.61 of its normal value (section 12): IREF 6.13 uA at tt
  against 10.00 uA. Every current mirrored from IREF falls with it, the tail included: the tail
  stays two units, about 12 uA at tt, so that UGF stays above the locked 5 MHz at ss_hot (5.40 MHz,
  row ugf_lp) and the AVSS rejection at 100 kHz above 30 dB (34.9 dB at ss_hot).
- M7, the second stage's current source, is drawn as two halves of six units; a PMOS switch (XSL)
  in series with half B's cascode opens in LP, leaving six units.
- The replica source that biases MZ is split the same way (XSR), so that MR1 stays at M6's current
  density and Rz keeps tracking 1/gm6 in both modes.

Supply current at tt (rows power and power_lp) is 220.5 uA in normal mode and 89.3 uA in LP,
within the 100 uA of power_lp; the aim of 80 uA is not met. Every row of the specification has an
LP twin in signoff/refbuf.toml at the same corners and on the extracted core, and all of them are
met but model_lp (section 9). The table below sets the main figures of both modes side by side at
the worst corner of each row, from the refbuf run.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Normal
     - LP
     - Limit
   * - supply current at tt, uA (power)
     - 220.5
     - 89.3
     - <= 400; LP <= 100
   * - kick settling, worst corner, ns (settle)
     - 100.4 (ss_hot)
     - 197.7 (ss_cold)
     - <= 400
   * - UGF, least, MHz (ugf)
     - 7.48 (ss_hot)
     - 5.40 (ss_hot)
     - >= 5
   * - phase margin, least, deg (pm)
     - 73.6 (ff_hot)
     - 72.4 (ff_hot)
     - >= 55
   * - supply rejection at 100 kHz, least, dB (psrr_100k)
     - 83.4 (ss_hot)
     - 85.6 (ss_hot)
     - >= 30
   * - AVSS rejection at 100 kHz, least, dB (avss_rej_100k)
     - 37.6 (ss_hot)
     - 34.9 (ss_hot)
     - >= 30
   * - offset, mean +- 3 sigma at tt, mV (offset)
     - -4.87 to +5.02
     - -5.10 to +4.79
     - within +-9
   * - wake after PD falls, worst, us (wake)
     - 2.29 (ss_hot)
     - 2.56 (ss_cold)
     - <= 2.667; LP <= 3.2
   * - power-down current, worst, nA (pd_current)
     - 2.18 (ff_hot)
     - 2.04 (ff_hot)
     - <= 1000

A change of LP while the buffer runs moves its operating point: VOUT leaves the 0.6 mV band and
comes back as the currents settle. Bench lp_change (benches/lp_change.sp) runs the buffer in one
mode, moves LP at 2 us and moves it back 40 us later. The recovery of each span is the time from
the edge to VOUT's last exit from +-0.6 mV of its final value or the supply current's last exit from
+-1% of its final value, whichever is later. In the refbuf run the recovery was, at tt, ss_cold,
ss_hot and ff_hot:

- into LP (lp_change_down): 0.209, 0.440, 0.592 and 0.156 us,
- out of LP (lp_change_up): 0.310, 0.380, 0.474 and 0.198 us,

against the 1.0 us that the controller's N_CHANGE = 75 covers (section 7). The same changes with
the controller acting are rows change_up_margin and change_down_margin.

16. Output noise
----------------

Bench noise (benches/noise.sp) runs ngspice's .noise from VOUT with VIN driven by an ideal 1.2 V
source, so that only the buffer's own noise and that of its resistors count, with the 5 pF load.
It integrates the output density from 0.1 Hz to 100 MHz (row noise, <= 150 uVrms, own row) and
prints the 0.1 to 10 Hz band and the spot density at 1 kHz and 100 kHz. The figures below are the
refbuf run's; each cell gives normal mode, then LP.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0.1 Hz to 100 MHz, uVrms (vn_uvrms)
     - 119.2 / 114.7
     - 99.9 / 95.8
     - 127.2 / 121.3
     - 137.5 / 132.8
   * - 0.1 to 10 Hz, uVrms (vn_lf_uvrms)
     - 13.7 / 13.2
     - 11.7 / 11.3
     - 16.0 / 15.4
     - 15.3 / 14.6
   * - spot at 1 kHz, nV/rtHz (spot_1k_nv)
     - 167 / 163
     - 141 / 139
     - 196 / 192
     - 185 / 180
   * - spot at 100 kHz, nV/rtHz (spot_100k_nv)
     - 28.1 / 31.1
     - 24.4 / 27.1
     - 33.3 / 37.0
     - 30.4 / 33.6

.. image:: plots/noise.png
   :alt: output noise density

Flicker noise rules below about 10 kHz, and the flat part from 10 kHz to the loop's crossing is
thermal noise; above the crossing the loop no longer
holds VOUT and the density falls with the load. Most of the integrated noise lies in that
wide-band plateau, so the total follows the crossing frequency: LP, with its lower crossing, is a
little quieter in total although its plateau is higher. The limit of 150 uVrms is met at every
corner with 12 uVrms or more to spare. The design's aim of 100 uVrms is met only at ss_cold; it
is an aim, not a limit of the specification. The 10-bit converter's LSB at a 1.2 V reference is
1.17 mV, so the integrated noise is about a tenth of an LSB. The reference's rppd resistors gave
0.10 to 0.27% of the noise power while the reference was a schematic (the run at commit 6a87dfc,
which read their densities by name); the extracted reference renames them, so the bench no longer
reads that share.

17. Load range
--------------

The load rows run benches loop and kick in normal mode with CL = 2 pF and 10 pF of cap_cmim in
place of the 5 pF, at every corner (rows pm_load and settle_load, own rows, each cell 2 pF / 10 pF
in section 4). From the refbuf run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - phase margin, 2 pF / 10 pF, deg (pm_load, >= 55)
     - 87.0 / 61.6
     - 88.1 / 62.0
     - 89.1 / 63.7
     - 85.3 / 60.2
   * - UGF, 2 pF / 10 pF, MHz
     - 9.93 / 8.36
     - 8.90 / 7.42
     - 7.88 / 6.65
     - 11.62 / 9.80
   * - kick settling, 2 pF / 10 pF, ns (settle_load, <= 400)
     - 96.4 / 125.4
     - 116.4 / 145.2
     - 122.6 / 155.7
     - 76.8 / 105.8

The buffer is specified for loads from 2 pF to 10 pF in normal mode: the least phase margin is
60.2 deg at 10 pF and ff_hot, where the second pole gm6 / CL has moved down and Rz gm6, set for
5 pF, no longer cancels it. A smaller load leaves the zero above the second pole and adds margin.
Loads outside 2 to 10 pF, and the load range in LP, were not simulated, and this datasheet gives
no figure for them.

18. Kick-back into the reference source
---------------------------------------

VIN is a MOS gate, but it is not free of current: on each bit trial the step on VOUT, and so on
the pair's other input, steers the pair and couples through the input device's gate capacitance
onto VIN. Behind the benches' 10 kOhm of rppd the kick bench measures VIN's peak deviation
(vin_kick_mv) and the time until VIN is back within 0.6 mV of its level (vin_recover_ns), at each
corner of the refbuf run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - VIN's peak deviation, mV, normal / LP
     - 99.4 / 98.6
     - 98.6 / 97.9
     - 91.7 / 91.3
     - 103.5 / 103.4
   * - VIN back within 0.6 mV, ns, normal / LP
     - 65.5 / 120.7
     - 76.7 / 155.9
     - 77.4 / 139.2
     - 55.5 / 95.9

The reference source must therefore absorb a charge of about Cgs x 175 mV each trial at the pair's
input, which shows as a step of about 100 mV behind 10 kOhm, and recover from it well inside the
trial: VIN is back within 0.6 mV in at most 78 ns in normal mode and 156 ns in LP, while VOUT needs
up to 100 and 198 ns. A source of lower impedance makes the step smaller in proportion (a capacitor
on VIN would too; no bench simulates one); a source shared with other circuits sees the step, and a
user who shares it must allow for it. The load rows show the same with 2 pF (VIN step up to 193 mV)
and 10 pF (up to 59 mV).

19. The macro (refbuf_macro)
----------------------------

The analog part of the IP is delivered as one macro, refbuf_macro, which a microcontroller's top
level places. layout/refbuf_macro.py reads the three drawn cells and places the reference left of
the core, with their IREF, PD and LP stubs facing each other across a 6 um gap. The level shifters
sit above them, turned so that their AVDD rails face the core's: the one for RUN above the
reference, the one for LP above the core and mirrored, so that both outputs reach the gap, where
two Metal3 risers take PD and LP down to the blocks. FB is joined to VOUT at the core's right edge,
so that the loop senses VOUT at the pin. spice/refbuf_macro.sp is its netlist. The controller is
not part of the macro: its RTL and flow go into the microcontroller's digital top, which drives
RUN and LP (section 21).

The supplies are TopMetal1 stripes across the whole width of the macro: AVSS along the bottom
(6.0 um) and along the top (5.2 um), AVDD above the blocks (11.72 um) and DVDD over the level
shifters (8.3 um), 1.7 um apart. Each block's rails reach their own stripe through via stacks of
their own (Via2 to TopVia1 on a Metal2 band joined to the rails), so that no block's supply current
passes through another block. The two AVSS stripes are also joined inside the macro, on Metal4 and
Metal5 in the gap between the reference and the core, and both are ports of the one AVSS pin. The
stripes keep 0.6 um or more from the MIM plates, which are TopMetal1 too. The macro's extraction
is C only, so the supply path's resistance is judged where it is drawn: ``make gds`` prints it for
every block, from the drawn widths and the kit's sheet and via resistances (typical from the kit's
ITF file, high from the hrhc variant of Magic's extraction rules). The table gives the figures of
that print at commit c2a1d9e.

.. list-table::
   :header-rows: 1

   * - Block, rail
     - Stacks
     - Typical, Ohm
     - High, Ohm
   * - refbuf_ibias AVDD / AVSS
     - 36 / 36
     - 0.065 / 0.064
     - 0.135 / 0.134
   * - refbuf_core AVDD / AVSS
     - 46 / 59
     - 0.051 / 0.040
     - 0.105 / 0.083
   * - refbuf_ls (RUN) AVDD / AVSS / DVDD
     - 33 / 34 / 6
     - 0.070 / 0.067 / 0.428
     - 0.146 / 0.141 / 0.856
   * - refbuf_ls (LP) AVDD / AVSS / DVDD
     - 32 / 33 / 68
     - 0.072 / 0.069 / 0.038
     - 0.150 / 0.145 / 0.076

Every figure is within the aim of 1 Ohm. The largest, the RUN shifter's DVDD, reaches its stripe
over 0.63 squares of Metal2, and DVDD draws at most 6.1 nA while running (the Liberty's
characterisation at ff_hot).

.. image:: plots/macro.png
   :alt: floorplan of the macro

Made by ``make plots`` (layout/plot_macro.py) on 2026-12-26 from the GDS that ``make gds`` draws
at commit 079de10; the fill is not drawn.

The macro measures 295.50 x 122.72 um, 0.0363 mm2 (36,264 um2 by signoff's area figure); the
stripes added 7.09 um of height to the 115.63 um of the macro before them. A prBoundary (189/0) at
origin 0 0 sets its box, and every layer, the implants and ThickGateOx included, lies inside it.
For comparison, the sky130 CF_REFBUF macro takes 0.018 mm2; this macro is 2.0 times larger. Much
of its area is MIM: Cc (1,000 um2) and four decoupling caps (1,600 um2) in the core and the
reference. The reference's rppd segments add up to 0.46 mm of length, and the level shifters, whose
100 um pull devices set their width, take 102 x 18 um each.

The macro's pins are listed below, in the macro's own frame (um). A signal pin of the LEF is a
2 um stub of its wire at the box's edge, the rest of the wire lying under an obstruction; a supply
pin is the whole of its stripes.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer, edge
     - Pin shape (x0, y0, x1, y1)
     - Use
   * - VIN
     - in
     - Metal2, right
     - 293.50, 28.65, 295.50, 28.95
     - reference input, 1.2 V
   * - VOUT
     - out
     - Metal5, right
     - 293.50, 18.40, 295.50, 28.40
     - buffered reference into the CDAC
   * - RUN
     - in
     - Metal2, left
     - 0.00, 108.67, 2.00, 108.97
     - DVDD logic, high = run (the controller's run)
   * - LP
     - in
     - Metal2, right
     - 293.50, 108.67, 295.50, 108.97
     - DVDD logic, high = low-power mode (the controller's lp_run)
   * - DVDD
     - supply
     - TopMetal1, across
     - 0.00, 107.52, 295.50, 115.82
     - 1.08 to 1.32 V, or 0 (absent)
   * - AVDD
     - supply
     - TopMetal1, across
     - 0.00, 94.10, 295.50, 105.82
     - 3.0 to 3.6 V
   * - AVSS
     - ground
     - TopMetal1, across
     - 0.00, 0.00, 295.50, 6.00 and 0.00, 117.52, 295.50, 122.72
     - 0 V

``make lef`` writes the LEF abstract with Magic (layout/lef.tcl): CLASS BLOCK, the seven pins with
their directions and uses, and every other piece of metal under an obstruction. lef.tcl fails
unless each supply PIN covers every stripe of its net and each signal PIN is its stub at the edge.
TopMetal2 is open above the stripes, so that a chip's TopMetal2 straps land on them, and lies
under an obstruction only over the pair, N1 and Cc (one rectangle, 191.91 to 293.60 um by 5.60
to 45.60 um).

The macro comes with these views, each on the same seven pins:

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - GDS, filled
     - build/gds/refbuf_macro.gds
     - ``make gds`` (layout/refbuf_macro.py, layout/fill_macro.py)
   * - LEF abstract
     - build/lef/refbuf_macro.lef
     - ``make lef`` (layout/lef.tcl, Magic)
   * - Liberty, one a corner
     - views/refbuf_macro__tt.lib, __ss_cold, __ss_hot, __ff_hot
     - ``make liberty`` (views/liberty.tcl), committed
   * - Verilog black box
     - views/refbuf_macro.v
     - hand-written
   * - SPICE netlist
     - spice/refbuf_macro.sp
     - hand-written
   * - xschem symbol
     - xschem/refbuf_macro.sym
     - hand-written
   * - Real-number model
     - model/refbuf_macro.sv
     - hand-written

tests/test_pins.tcl checks that the LEF, the four Liberty files, the black box, the symbol and the
netlist name the same pins, with the same directions where a view gives one; a view with a pin
missing or added, or one that cannot be read, fails it. tests/test_symbol.tcl checks, by
netlisting a one-instance schematic with xschem, that the symbol's pins come in the order of
spice/refbuf_macro.sp. The black box keeps its supplies under ```ifdef USE_POWER_PINS``. The model
holds power-down without DVDD or with AVDD below 2.7 V, takes LP low without DVDD, as the level
shifters do, and refers VIN and VOUT to AVSS.

views/liberty.tcl characterises the extracted macro (the netlist of ``signoff extract``) at each
locked corner in ngspice, with VIN at 1.2 V through 10 kOhm of rppd and 5 pF of cap_cmim on VOUT.
Each Liberty has pg_pin AVDD, DVDD and AVSS with a voltage_map, is_macro_cell, the LEF's area, VIN
and VOUT as analog pins, RUN's and LP's capacitance (their charge within 2 ns of a 62.5 ps edge
over DVDD, the mean of both edges) and leakage in three states: RUN low, running in normal mode,
and running in LP, the running current included. It has no timing arc, since RUN and LP act only
on the analog blocks. The figures of ``make liberty`` at commit 23b2204 are these.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - RUN low, nW
     - 0.147
     - 0.0045
     - 0.667
     - 11.14
   * - running, normal mode, uW
     - 727.9
     - 510.1
     - 665.3
     - 1039.5
   * - running, LP, uW
     - 295.2
     - 206.0
     - 270.6
     - 420.7
   * - RUN capacitance, fF
     - 16.3
     - 15.1
     - 15.1
     - 17.2
   * - LP capacitance, fF
     - 26.6
     - 25.5
     - 25.5
     - 27.6

``signoff run signoff/refbuf_liberty.toml`` ("the Liberty run", kind models, without the lock;
figures from the clean-clone CI run at commit 6bfcc12)
judges the Liberty with the macro as a [[cell]]: AVDD at vdd, DVDD at dvdd and AVSS at 0, a
fixture that holds VIN at 1.2 V through its 10 kOhm, RUN and LP driven at DVDD, and VOUT, which
settles at VIN and at no rail, through the kick on the whole macro (the row settle_macro) with a
reason in place of a logic check. OpenSTA and Yosys read the four files with no warning, and their
pins, area and conditions agree with the other views (liberty, 29 of 29). Because a bench stands
in for the cell's logic, signoff compares neither pin capacitance nor leakage with ngspice there
(arcs is not applicable). The committed files are instead held within 1% of a fresh
characterisation in every run (rebuilt), which a planted capacitance of twice the true value
fails. One run outside CI without the stand-in and with ``--only arcs`` compared them: RUN's
capacitance and the powered-down leakage agreed at all four corners (12 of 12), while signoff
simulated neither running state nor LP's capacitance, which no input sequence of that run showed.
A second planted fault leaves LP out of the black box, which tests/test_pins.tcl refuses.

``signoff run signoff/refbuf_macro.toml`` (2026-12-26, commit c2a1d9e, "the macro run") extracts
the whole macro flat, with its stripes and fill, so that its rows see the wiring between the
blocks and the coupling of the stripes and the fill to AVDD, N1, X and the pair; RUN and LP come
through the level shifters from DVDD. It runs DRC with the density rules, LVS (the macro's netlist
against the layout), extraction, the LEF check, and the kick, the loop and the supply rejection at
every corner in both modes. The loop is measured by benches/loop_macro.tcl, which moves the gates
on VOUT (the input pair's FB half, which the macro joins to VOUT) to a port of their own in a copy
of the extracted netlist and injects between VOUT and that port with the measures of
benches/loop.sp. Each cell gives normal mode, then LP.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - settle_ns, ns (limit 400)
     - 76.7 / 147.1
     - 92.3 / 197.5
     - 100.4 / 178.8
     - 61.1 / 109.3
   * - pm_deg, deg (limit 55)
     - 75.1 / 74.0
     - 75.8 / 75.3
     - 77.4 / 75.8
     - 73.5 / 72.1
   * - ugf_mhz, MHz (limit 5)
     - 9.47 / 6.85
     - 8.45 / 6.14
     - 7.52 / 5.42
     - 11.10 / 8.01
   * - psrr100k_db, dB (limit 30)
     - 87.2 / 90.5
     - 85.7 / 88.7
     - 84.2 / 87.2
     - 89.0 / 92.3
   * - psrr1m_db, dB (limit 20)
     - 49.9 / 54.4
     - 48.8 / 53.2
     - 47.6 / 52.1
     - 51.3 / 56.1
   * - overshoot_mv, mV
     - 49.6 / 81.4
     - 53.9 / 97.6
     - 46.2 / 73.9
     - 47.4 / 70.6
   * - vin_kick_mv, mV
     - 98.1 / 97.8
     - 97.3 / 96.6
     - 90.5 / 90.0
     - 102.1 / 102.0

Against the blocks extracted one by one (section 4), the macro's recovery differs by at most
0.2 ns, its phase margin is 0.1 to 0.3 deg lower and its UGF up to 0.1 MHz higher, and its supply
rejection at 100 kHz is 0.7 to 1.7 dB higher. Before the stripes and the fill, the macro matched the
blocks' rejection at tt to 0.01 dB (86.52 against 86.51 dB), so that difference comes with the
stripes, the supply plates and the fill; no figure comes near its limit.
Two planted faults are caught: the via from FB to VOUT left out fails LVS, and an AVDD pin drawn
3 um past its stripe, over DVDD's metal, fails the LEF check.

20. Fill and density
--------------------

The kit's density rules hold over the box of a chip: Activ 35 to 55%, GatPoly at least 15%,
Metal1 to Metal5 35 to 60%, TopMetal1 and TopMetal2 at least 25%. A chip's filler fills the whole
flattened top, and left alone it would fill inside the macro beside N1, on Cc's X plate and over
the pair after the macro was signed off. The macro is therefore filled in its own build:
layout/fill_macro.py runs the kit's filler (libs.tech/klayout/tech/scripts/filler.py) unchanged
on a copy of the macro inside a temporary EdgeSeal frame round its box, since the filler fills only
the holes of a seal ring, then takes the frame off. The kit's no-fill markers lie only over the
nodes whose capacitance the rows judge: no metal fill over the pair and N1 (191.91 to 243.64 um by
5.60 to 45.60 um), X (243.64 to 260.00 um by 30.00 to 34.00 um) and Cc (260.00 to 293.60 um by 6.60
to 40.20 um), and no Activ or GatPoly fill over the pair, N1 and X. Metal plates on the supplies
fill what the filler leaves: on Metal1 to Metal5 under the stripes, and on Metal3, where every
block's risers leave the filler room for its small squares only, over the shifters' free halves,
beside them and under Cc inside its bottom plate.

The macro run's DRC, with the density rules on, gives these densities over the macro's box.

.. list-table::
   :header-rows: 1

   * - Layer
     - Density, %
     - Rule
   * - Activ
     - 35.45
     - 35 to 55
   * - GatPoly
     - 23.12
     - >= 15
   * - Metal1
     - 38.21
     - 35 to 60
   * - Metal2
     - 36.33
     - 35 to 60
   * - Metal3
     - 36.69
     - 35 to 60
   * - Metal4
     - 37.99
     - 35 to 60
   * - Metal5
     - 45.09
     - 35 to 60
   * - TopMetal1
     - 46.70
     - >= 25
   * - TopMetal2
     - 0.00
     - >= 25, not met

TopMetal2 is the chip's: its straps land on the stripes, and the macro keeps none, so the rule
TM2.c is not met over the macro alone and stands in signoff/pending. Three attempts were made and
recorded. The filler's TopMetal2 fill kept everywhere gave 37.9% but closed the stripes to the
chip's straps; kept 3 um clear of the stripes it gave 19.7%, still short of 25%, and would have put
TopMetal2 under obstruction beyond the pair, N1 and Cc; none gives 0%. Over the chip's box the
top's own fill meets the rule (section 21, TopMetal2 42.29%).

Magic reads the fill into its own types as conductors that shield the wiring, but writes no node
for them, so capacitance that ends on the fill is dropped from the extracted netlist rather than
added. From ``signoff extract`` with and without the fill, summing every capacitor on the net: N1,
under the no-fill marker, has 24.35 fF both ways; X had 13.00 fF without fill and 11.44 fF with it
while the metal fill still covered Cc, which is why no metal fill lies there now; all nets together
have 1614.6 fF without fill and 1497.3 fF with it. The rows of the macro run are judged on the
filled and extracted macro, and the nodes they are sensitive to lie under no-fill, so this drop
does not reach them.

21. The macro in a chip's top level
-----------------------------------

flow/top places the macro beside its controller as the microcontroller's digital top would, and
proves that a chip's place-and-route flow takes the macro as delivered. rtl/refbuf_top.sv holds
refbuf_ctrl and one refbuf_macro; the controller's run and lp_run drive the macro's RUN and LP,
and VIN and VOUT go to the top's east edge. flow/top/config.mk runs the kit's stock ORFS flow with
the macro from ADDITIONAL_LEFS (build/lef), ADDITIONAL_GDS (build/gds) and the Liberty of views/,
the flow's slow corner taking the macro's ss_hot, its fast corner ff_hot and synthesis tt. The
die is 380 x 205 um with the core at 25 to 355 um by 25 to 180 um; the macro is placed by
flow/top/macro_place.tcl with its origin at (41.72, 30.36) um, R0, and the rows above it hold the
controller.

flow/top/pdn.tcl is the top's own power grid. The cells' VDD is DVDD, and their VSS and the macro's
AVSS are one ground, to which the level shifters' DVDD side returns; PWR_NETS_VOLTAGES and
GND_NETS_VOLTAGES name DVDD 1.2, AVDD 3.3 and AVSS 0. A ring on TopMetal1 and TopMetal2 (5 um, 2 um
apart) carries DVDD, AVSS and AVDD and is the top's three supply pins. The cells' rails on Metal1
are fed by TopMetal1 stripes of DVDD and AVSS (2.2 um at 75.6 um). The macro grid lays one
TopMetal2 strap, 4.9 um wide, over each of the macro's stripes (AVSS at 3.00 and 120.12 um, AVDD
at 99.31 um, DVDD at 110.57 um above its origin), joined to the stripe by TopVia2, and
flow/top/pdn_join.tcl joins these straps to the cell grid's at the macro's sides. VIN and VOUT are
kept from ORFS's port buffers by set_dont_touch.

flow/top/flow.tcl then fills the routed top with the kit's filler inside a temporary EdgeSeal frame
round the die, with the die's own prBoundary, runs the kit's full KLayout DRC deck (main rules,
density and the extra rules, one thread) on the merged and filled GDS, and extracts it with Magic
for netgen's LVS against its netlist (the routed gates on the kit's cells and
spice/refbuf_macro.sp, the layout's shorted dummies dropped). flow/top_bench.tcl prints the three
figures, and ``signoff run signoff/refbuf_top.toml`` ("the top run", 2026-12-26, commit c2a1d9e)
holds each to 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - top_route_violations (router's markers and antenna nets)
     - 0
     - 0
   * - top_drc (full deck, density included)
     - 0
     - 0
   * - top_lvs (netgen: circuits match uniquely)
     - 0
     - 0

Over the die, the densities are Activ 37.58%, GatPoly 24.92%, Metal1 41.36%, Metal2 39.13%,
Metal3 35.69%, Metal4 37.75%, Metal5 40.72%, TopMetal1 39.55% and TopMetal2 42.29%; Metal3 has the
least margin. The top run took 310 s with three cores.

.. image:: plots/top.png
   :alt: the routed top, controller above the macro

Made by flow/top/plot.py (as ``make top`` runs it) on 2026-12-26 from the routed GDS of the top run
at commit c2a1d9e, before fill.

22. Open items
--------------

signoff/pending lists four rows. Two are of signoff/refbuf_core.toml: the own checks of the kit
rules LU.b and the wide-metal spacing are a command bench that reads the GDS, and signoff refuses a
command bench that does not read its netlist, so both rows stand open with a reason that starts
with 'tool:'. ``make rules`` (layout/rule_check.py) runs them in CI instead, on each drawn cell and
on the filled macro, and fails unless both counts are 0; they are 0 everywhere (section 11). The
third is TopMetal2's density over the macro's own box (section 20), which the chip's fill meets
and three recorded attempts could not meet inside the macro with its stripes kept open to the
chip. The fourth is row model_lp: the model's settling after LP's upward kick is not met, with a
best figure of 41.2% at ss_cold against 15% after four recorded attempts (section 9). Every other
row of the specification is met in both modes with every analog block extracted, and nothing of it
is left unbuilt.

Two aims of the design are not met; neither is a limit of the specification. Supply current in LP
is 89.3 uA at tt against an aim of 80 uA (limit 100 uA), and output noise is 99.9 to 137.5 uVrms
in normal mode against an aim of 100 uVrms (limit 150 uVrms).

signoff compares neither the Liberty's pin capacitance nor its leakage with ngspice in CI, since
a bench stands in for the macro's logic (section 19); the characterisation and the rebuilt check
stand in for it.

CI takes longer than the 20 minutes it aims at: 34 min 33 s on 8 cores for a clean clone at commit
dabebaa, set by signoff/refbuf.toml (rows 1360 s, its seven planted faults 699 s, one after
another). A run pinned to 2 cores was not timed at that commit.
