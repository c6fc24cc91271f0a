Design failures
===============

Each failure met while building donau-refbuf, with its cause and fix.

1. Circuits
-----------

- refbuf_mirrors, first operating point: VBN = 0, every current zero. Cause: the IREF port was
  declared but wired to nothing; the cascode diode sat on an internal node. Fix: the cascode diode
  XMN1C takes IREF on its drain and gate, and IREF is the cascode gate line of the NMOS copies.
- refbuf_comp with Cc = 2 pF: UGF 5.5 MHz at ss_hot (design-time run with an ideal 10 uA reference),
  too close to the 5 MHz limit before extraction. Cause: the pair's simulated gm/Id at 10 uA is 9.3,
  not the 11 of the plan. Fix: Cc = 1.5 pF; MZ re-sized to (W/L)Z = 3.3 so that Rz gm6 = 1 + CL/Cc
  stays on the second pole (phase margin 73.5 deg worst, UGF 7.53 MHz worst).
- refbuf_ibias: the PD edge turned the start-up device on (115 uA for about 10 ns). Seen in
  benches/ibias.sp at tt, 1 us ramp. Cause: the start-up pull-up MPU (0.5/100 um) had its gate on PD;
  its channel charge, dumped by the PD edge, kicked the start-up gate SU from 0 to 3.2 V before MND3
  could hold it. Fix: MPU's gate is tied to AVSS and a small PMOS switch MPUS (1/0.5 um, gate PD) in
  series turns the pull-up off. The spike is gone; wake_us moved by 0.01 us.
- refbuf_replica without a series switch (the plan's PD scheme): with VZ pulled to AVDD in PD, the
  replica's two diodes draw 120 uA at tt and 166 uA at ff_hot (benches/pdown.sp, design-time run on
  a copy without MSW). Fix: MSW, a PMOS opened by PD, between VZ and MR2's drain; MR2's gate stays
  on VZ. Power-down current of that first circuit, all schematic, became 0.6 nA (tt) to 6.1 nA
  (ff_hot); the signed-off buffer with its core extracted reads 0.50 to 3.09 nA (make test,
  2026-12-25, datasheet section 4). The planted fault
  tests/faults/replica_switch_always_on.patch keeps this case.

2. Benches
----------

- wake, pdown, ibias: PD came straight from an ideal source (wake, pdown) or through an ideal
  1 kOhm resistor (ibias), while the specification asks for a real source impedance on every
  signal. Fix: PD passes through about 1 kOhm of rppd in all three; wake moved from 2.113 to
  2.115 us at ss_hot, the other figures by less.

- kick: ``meas ... at={t1-1n}`` in the control section failed at every corner. Cause: the control
  language does not evaluate netlist parameters. Fix: the times are vectors in the control section
  (``let t1 = 2u``, ``at=$&t1b``), with a comment that they repeat the Parameters section; a test checks
  that they agree.
- kick at ss_cold: the operating point fell back to ngspice's transient op. Cause: the kick
  capacitor's node was floating at DC (both switches off). Fix: the precharge switch is on from
  t = 0, so the node is tied at the operating point.
- loop: an inverted loop printed pm_deg = 240, which would pass a minimum of 55, and a missing FB
  node printed ugf_mhz = 0. Cause: no check of the loop's sign, and ``meas ... when`` returned 0. Fix
  (found by the measurement tests): figures only when the phase of T at 1 Hz is within 30 deg of 0,
  sentinels before every ``meas``, ugf only when the crossing was found.
- sat: a device that could not be read reused the previous device's margin, and the least margin
  could not exceed 1000 mV. Fix (found by the tests): a sentinel per device withholds the figure,
  and the running minimum starts at 1e6 mV.
- psrr, startup, wake: a gate written ``if valid = 0 ... else <figures>`` printed the figures when
  IREF, VOUT or the supply current could not be read (the gate's vector was never made, and an
  undefined test is false). Found by the measurement tests. Fix: sentinels set before the
  measures, and the figures sit under the positive test (``if valid = 1``, ``if last le tend - 10u``).
- ibias: with the load source missing, ``let iref = i(vload)`` failed and ``iref`` then named the node
  v(iref), printed as a current; and the last entry into the 1% band counted even when IREF left
  the band again before PD or the run's end. Found by the tests. Fix: the vector is ``iload``, and
  each time needs IREF still inside the band at its window's end.
- conversion: a trial whose ``meas`` failed reused the previous trial's value. Fix: a sentinel per
  trial withholds worst_err_mv.
- conversion: every trial's error read 0 and the constant e was overwritten. Cause: the error was
  stored in a vector named ``e``, ngspice's constant. Fix: the vector is ``err``. Checked by reading 30 ns
  into each trial: the errors follow the code (about 24 mV after a 2.4 V kick, 51 mV after a
  discharged one at tt).
- startup: ``meas ... avg abs(@dev[ids])`` is refused (a measure takes a vector, not an expression).
  Fix: ``let`` the absolute value first.
- all decks: every ``meas`` prints ``name = value``, which would be recorded as a figure. Fix: ``meas`` is
  sent to /dev/null in the newer decks and only the figures are echoed.
- n1_cap: PSP 103 names its operating-point capacitances (cdd, css, cjd, cjs, cgdol, cgsol) by the
  electrical drain and source, which are the netlist's source and drain when the device runs
  reversed (sdint = -1). Read by terminal name (css for a source on N1), the two input-pair fingers
  that the extraction writes with their source on N1 would count their channel side (37.2 fF each
  at tt) in place of their drain side (1.9 fF). Seen in a probe run of one PMOS written both ways.
  Fix: each device's values are mapped by sdint, and the kit test holds the bench's sum to N1's
  admittance measured by AC.
- n1_cap: a run given a relative netlist path failed (ngspice runs in the run folder), and the log
  check did not name the cause. Cause: ``\b`` in a Tcl regular expression is a backspace, not a word
  boundary, so no error line matched. Fix: paths are made absolute, and the check uses ``\y``.
- n1_cap in low-power mode: the bench's generated deck held LP at 0, so a run at lp = 1 printed
  normal-mode figures (187.39 fF at tt in both modes). Cause: the deck was written before the LP pin
  existed and ignored the header's lp. Fix: the bench reads ``.param lp`` from the header (0 or 1,
  anything else is an error) and drives LP through 1 kOhm of rppd; LP at tt now reads 175.96 fF.
  tests/test_n1_cap.tcl, cases mode_from_header and mode_refused.
- ibias and ibias_out tied LP to AVSS inside their wrapper, so the reference alone was never run in
  LP. Fix: ``.param lp`` drives LP through 1 kOhm of rppd, as in the other benches; own rows
  ibias_restart_lp and iref_compliance_lp.
- pd_current read "not measured": the power-down current, a fraction of a nA printed in uA, looked
  to signoff like a figure that lacks its unit's prefix. The value is right (the mean of -i(vdd)
  over 35 to 40 us, times 1e6). Fix: the pdown bench's entry lists idd_pd_ua under as_printed.
- tests/faults/ls_pull_on_run_side.patch applied only with a fuzz of 2 after a comment in
  spice/refbuf_ls.sp changed. Fix: the patch was made again against the current file; the planted
  change is the same.
- benches/ls.sp at the ff_cold_lowav crossing (``make crossings``, 100 us ramp): ngspice stopped
  with "timestep too small" at 28.1 us, on node rund, while AVDD ramped with DVDD at 0, so the
  row ls_default gave no value there. The deck had run at every crossing before the LP pin
  was added to the benches. Fix: a 5 ns maximum step instead of 20 ns; the run completes in 39 s
  with PD at 100% of AVDD. The step was found by trial, as for wake_logic.
- benches/conversion.sp, offset.sp, power.sp, psrr.sp and startup.sp kept comments that named
  the reference's output device XMOUT as the source of IREF after every bench had moved to the
  0 V source VIREF, with one window per mode; found on reading the benches. Fix: the comments
  name VIREF and the window of each mode. noise.sp and benches/model.tcl took 2.5 uA as the low
  end of LP's window, the other benches 3 uA; both take 3 uA now.
- kick, loop, loop_core, offset, power, psrr, sat, startup, conversion and the decks that
  benches/model.tcl and benches/n1_cap.tcl write: PD came straight from an ideal 0 V source,
  while LP and the benches of the power-down rows drive their pins through about 1 kOhm of rppd.
  Found on reading the benches. Fix: PD passes through the same 1 kOhm of rppd in every deck.
- benches/crossings_schematic.toml: ``make crossings`` stopped with "there is no corner
  ss_cold_hiav" when the saturation rows ran, since the three level-shifter crossings had been
  added to benches/crossings.toml only. Fix: both files list the same seven corners.
- doc/results.tcl, first table: the offset rows showed no figure in normal mode. Cause: signoff
  writes the condition of a mismatch row as "tt, 3sigma of 40 samples", and the first word, "tt,",
  matched no corner. Fix: the comma is stripped from the corner name.
- benches/noise.sp after the reference was drawn: the share of the reference's resistors was read
  from ngspice's densities of XR0 to XRCL, which the extracted reference renames, so the bench
  would have printed no figure at all. Fix: the figures no longer read any device by name; the share
  (0.10 to 0.27%) stands in the datasheet from the run with the reference as a schematic.
- benches/startup.sp and ibias.sp read the start-up device's current by its probe, which the
  extracted reference no longer has. Fix: a copy of XMSU outside the block sees its gate, drain and
  source voltages through unity-gain VCVS, and a 0 V source reads the copy's current.
- benches/model.tcl, first run with every block extracted: the wake deck's operating point with PD
  high was singular at tt (both modes) at the joints between the reference's rppd segments, and the
  bench refuses a run that warns of a singular matrix. Fix: 1 TOhm from every node to ground
  (rshunt) in that deck only.
- benches/nodvdd.sp, first run with the level shifters extracted: at ss_cold the transient stopped
  35 us into the 100 us AVDD ramp ("timestep too small" at lp_run, the output of the controller's
  unpowered gates). Neither trap integration, a looser reltol, a larger gmin nor maxord 2 got past
  it; a 1 GOhm shunt on every node did, but added 1.6 uA to the measured current. Fix: steps of at
  most 10 ns; every corner and ramp finishes, at about four times the run time.
- tests/test_measures.tcl, Nodvdd.test_current_is_the_window_average, first run after the 10 ns
  steps: 0.29968 uA against an expected 0.3 +- 0.0001 uA. The case's own header gives 0.2996 (its
  10 ns step between 0.1 and 0.5 uA takes 0.1% of the difference off), and the test had passed
  only while 50 ns steps blurred the integral. Fix: the test expects 0.2996 uA, same tolerance.

- The macro's Liberty, first characterisation: RUN 43 fF and LP 61 fF at tt, about 2.8 times too
  much. Cause: the charge was a sum of sampled source current over a 0.2 ns edge with a 10 ns step
  limit. Fix: the solver integrates each pin's charge on 1 pF; rise and fall agree within 0.1%.
- The macro's Liberty, leakage with RUN low: 694 uW in a variant run, since signoff drove VIN as a
  logic input against the fixture's 10 kOhm. Fix: VIN is open in the cell's bias, and the fixture
  holds it.
- The macro's Liberty, leakage with RUN low from a transient: 2.27 nA from AVDD at tt for about
  400 us, against 20.6 pA at the operating point, which signoff's own operating point matches
  (at ss_hot and ff_hot the two agree). The slow part was not traced. Fix: the Liberty takes the
  operating point; the transient figure stays in build/liberty/refbuf_macro__figures.csv.
- The macro's Liberty on the macro with stripes and fill: the powered-down operating point failed
  (singular matrix at rppd joints, gmin and source stepping failed). Fix: source stepping with 100
  steps and 500 iterations (.option srcsteps=100 itl1=500), which changes no element; 20.6 pA as
  before.
- benches/loop_macro, first form: the loop gain from the follower's response, T = H/(1 - H) with
  H = V(vout)/V(vin), gave 79.5 deg at tt against loop.sp's 75.2 deg, since the input pair's
  feedforward and common-mode paths enter H. Fix: a command bench (benches/loop_macro.tcl) moves
  the gates on VOUT, the pair's FB half, to a port of their own in a copy of the extracted netlist
  and injects there as loop.sp does (75.16 deg at tt).

3. Layout
---------

- layout/refbuf_core.py, first run: the script took all 23 GB of memory and was stopped. Cause: a
  device's width was taken from the absolute x of its last strip, so every device placed in a row
  doubled the row's cursor, and the substrate tie strip was asked for 18 m of contacts. Fix: the
  width is measured from the device's own origin.
- layout/refbuf_core.py, its own short check: the risers of the pair's dummies (S) crossed MPR's gate
  riser (VBP) in channel 2, one going up to the S track, the other down to VBP. Fix: S is the lowest
  track of channel 2, so risers from the pair and from the PMOS row never overlap in height there.
- First DRC of the core: 13 LU.a areas (P+ of the short PMOS devices more than 20 um from the only
  well tie, at the top of the row). Fix: a second well tie strip under the PMOS row's gates,
  strapped to the AVDD rail on Metal4.
- First DRC of the core: Via1 and Via2 spacing where the decoupling caps' AVDD straps landed on
  the rail next to the rail's own vias, and Metal2 minimum area on bare via landings. Fix: a
  TopMetal1 rail over the AVDD rail takes the straps without vias, and every via stack gets square
  landings of 0.4 um on its inner metals.
- layout/refbuf_ibias.py, first DRC: NW.e1, the NWell enclosed the well tie by 0.5 um inside
  ThickGateOx where 0.62 um is needed. Fix: the tie strip is inset by 0.7 um.
- layout/refbuf_ibias.py, DRC V2.b twice: a Metal2 to TopMetal1 via stack on the AVDD rail sat
  0.2 um from a PMOS source's rail via, and the Metal4 riser from R0L's AVSS end landed beside an
  NMOS rail riser. Both pairs are one net, so the script's short check, which compares different
  nets only, did not see them. Fix: the rail's TopMetal1 vias stand beyond the rows' ends, and the
  riser's place along the resistor head is the one farthest from the NMOS risers.
- Extracted reference, first run: IREF 1.7% under the schematic with R0 drawn as four segments of
  18.375 um. Each joint adds two contact heads that the schematic's one device lacks; the schematic
  with R0 split the same way gave 9.892 uA against 9.890 uA extracted at tt. Fix: R0 is drawn as two
  segments and R0L as one. About 0.6% remains (10.00 against 10.06 uA at tt).
- layout/refbuf_ls.py, first DRC: M1.d, the pull chain's A contact on a 0.16 um Metal1 strip was
  under the minimum Metal1 area with its via landing. Fix: a 0.30 x 0.35 um Metal1 pad there.
- Extracted level shifter, first run: the delay was 27 to 32% above the schematic's. The wiring of A
  and B, with 3.4 fF between them, slowed the run edge. Fix: the channel's tracks are ordered so
  that neighbouring tracks swing the same way, which took about 10% off (tt 1.37 to 1.24 ns).
- The macro's LEF from Magic 8.3.629: an error in the Tcl script left Magic at its prompt, and with
  its input at /dev/null it exited 0; a label off metal still became a pin. Fix: layout/lef.tcl runs
  inside catch and ends with an explicit exit code, checks metal under each label and reads the LEF
  back; ``make lef`` also tests that the file was written.

- The macro's no-fill markers, first LVS: 48 NMOS in the layout against 41 in the schematic and 79
  nets against 58. Cause: Magic reads the kit's per-layer no-fill layers (x/23, as the NoFillerStack
  cell draws them) into obstruction types on the device and metal planes, which replace devices,
  vias and Cc's TopMetal1 plate where they overlap. Fix: the kit's no-metal-fill layer (160/0) for
  every metal, TopMetal2's own no-fill layer, and Activ and GatPoly no-fill cut back 0.1 um from
  every Activ and GatPoly shape.
- Fill over Cc, first extraction: X lost 8 of its 12.9 fF. Cause: Magic reads the fill as
  conductors with no node, so the wiring's capacitance to the fill is dropped. Fix: no metal fill
  over Cc (Activ and GatPoly fill stay).
- The macro's fill, first density run: Metal3 at 20.7 to 30.7% after the kit's filler, since the
  risers of every block leave room for its small squares only. Fix: Metal3 plates on AVSS and AVDD
  where no block has Metal3 (over the shifters' free halves, beside them, under Cc inside its
  bottom plate), 36.7%.
- The run shifter's DVDD path, first print of the supply resistance: 1.96 Ohm at the high corner
  through one row of three stacks. Fix: the DVDD stripe widened to 8.3 um with two rows of stacks
  and the upper AVSS stripe moved above the shifters, 0.86 Ohm.
- The macro's VOUT label, first drawing with stripes: it lay on no metal, since the strap's height
  was read at the core's box edge, where only ThickGateOx reaches. Fix: read at the core's VOUT
  label.
- The macro's LEF, first cut with stripes: AVSS came out as one via stack's 1.46 um square. Cause:
  Magic takes a port's shape from the tile under its label, and the via stacks split the stripe's
  tile. Fix: layout/lef.tcl widens each supply label to its stripe once every port is made, and
  fails if a written PIN leaves its stripe uncovered.
- The macro in the integration run, first routes: global routing stopped (GRT-0116) at VIN, VOUT,
  RUN and LP. Cause: Magic wrote each signal pin along its whole wire inside the box, in slots of
  obstruction, so the router's access points lay inside the macro. Fix: each signal label becomes
  a 2 um stub of its wire at the box's edge and ``lef write -pinonly`` writes only that as the pin;
  lef.tcl checks it.

4. Layout checks
----------------

- layout/rule_check.py, first version: two 1 um Metal2 lines 0.239 um apart gave no space at all
  (tests/test_rules.tcl, m2_two_wide). Cause: the whole layer was checked against its wide part in
  one separation check with shielding, and the wide neighbour's own edges, lying on its metal
  edges, shielded it. A wide line with a narrow arm 0.3 um away was missed in the same way. Fix: the
  wide part is checked against itself and, apart, against the rest of the layer.
- xschem/refbuf_macro.sym, first netlist of its test: xschem wrote an empty ``.subckt
  refbuf_macro`` into the netlist and looked for a schematic that does not exist, and that stub
  would clash with spice/refbuf_macro.sp in a simulation. Fix: spice_primitive=true in the symbol.
  spice_sym_def was refused, since xschem then reorders the pins to the .subckt line and the test
  could never fail. Comment lines in the symbol's body were each logged as "SKIP RECORD"; the
  banner moved into the header block.
- tests/test_symbol.tcl, first run: four cases failed with "pin VIN has direction 'in'", since the
  report's guard links every namespace variable into each test body and one test's local variable
  overwrote the table of port symbols. Fix: the table has a name of its own.
- tests/cases/ls_cell_edges.cir: the first two stalls meant to stop the transient did not (a
  division by zero in a B-source carried inf along; a reverse diode found a solution through gmin).
  Fix: a B-source whose output flips against its own sensed value, which has no solution.

5. Logic and flow
-----------------

- benches/ls.sp, first version: a PD that failed to fall at the first run edge was read at the
  next edge, 20 us later, as a delay of 20000 ns. A measurement test (tests/test_measures.tcl, Ls)
  found it. Fix: each delay counts only before IN's next edge.
- benches/ls.sp, nodvdd.sp and wake_logic.sp, first versions: each included the kit's
  standard cells as ``.include sg13g2_stdcell.spice`` with no path, which does not resolve from a
  run folder. signoff supplies every sg13g2 cell by name, and an explicit include of the kit's file
  then loads each cell twice (ngspice warns of a redefinition). Fix: the include is gone, and a
  comment in each deck says where the cells come from.
- benches/wake_logic.sp, first run at ss_hot: the check that ready rose exactly once used a measure
  of ready's second rise, which fails in every good run, so signoff voided the run after 1533 s.
  Fix: the time of ready's last rise is compared with its first.
- benches/wake_logic.sp, run time: 1533 s at ss_hot with reltol=1e-4 over 15 us, almost all of it
  in the controller's 658 transistors. Fix: reltol=1e-3 and a 10 us record (rst_n released at
  1.5 us, en at 2.0037 us), giving 527 to 687 s a corner. At ss_hot the settling and ready times,
  counted from en, moved by less than 1 ns.
- benches/wake_logic.sp at ff_hot: with a 2 ns maximum step, ngspice stopped with "timestep too
  small" at 2.025 us, on a clock edge. Trapezoidal integration and a 1e12 Ohm shunt on every node
  also stalled there, inside the gate that drives ready. Fix: a 0.5 ns maximum step, and all four
  corners finish. The step was found by trial, so a change of the gate netlist can bring the stall
  back.
- benches/ctrl_tb.sv, first version: every check of unknown outputs failed on a known run and
  ready. Cause: Icarus 13 returns 1 from ``$isunknown`` on any concatenation (``$isunknown({a, b})``
  with a = 0, b = 1 gives 1 in a two-line test). Fix: the bench checks the parity
  ``^{run, ready}`` against x instead.
- rtl/refbuf_ctrl.sv, first version: ready came from the counter alone. A clear pulse on en too
  short to reach every register could drop run while the count stood, so ready could stand without
  run. Fix: the count restarts while run is low, and ready is done and run together; the bench's
  glitch cases (en dropped for 3 ns once ready and mid-count) cover it.
- rtl/refbuf_ctrl.sv: a change of lp while running loaded N_CHANGE whatever the count still had
  to go. With lp moved early in a wake (15 ns after en, or 60 to 100 ns after run) ready rose
  75 cycles after lp_run moved, about 1.6 us after en, while VOUT settles 2.0 to 2.55 us after
  en. The ctrl bench, with two such wakes, failed twice (VOUT 427 and 721 mV from its settled
  value at ready), and wake_logic's second wake gave wake_change_margin -0.39 to -0.93 us at
  ss_hot and ss_cold. The benches had passed because the ctrl bench moved lp only at half the
  wake's count, where N_CHANGE was shorter than the count left, and the whole circuit moved lp
  only after ready. Fix: a change before ready with more than N_CHANGE cycles left lets the
  count run on; margins 1.47 to 2.81 us at the same corners.
- The flow's kit DRC, first run: the global density rules (Activ, GatPoly and metal coverage of the
  whole die) failed on the controller's small, sparsely used die. These rules judge a chip after its
  fill, not a block; flow/flow.tcl runs the kit's deck without them (densityRules=false) and says
  so. The density rules are not run on the controller.
- flow/flow_bench.tcl read reports left by an earlier run of other RTL as if they were this RTL's.
  Fix: the bench refuses reports older than any of the flow's inputs (tests/test_flow.tcl,
  bench_stale).
- benches/wake_logic.sp with the routed controller in d_cosim, first run at ff_hot: the transient
  stopped with "timestep too small" where lp_run rises alone. The output bridge (dac_bridge) drove
  the level shifter's input with 0.3 ns edges. Fix: 1 ns edges on the bridge (a comment in the deck
  says why); all four corners finish. Why the steeper edge stalls only there was not found.
- benches/model.tcl, first fit in low-power mode: the model settled 12 to 17 % short of the
  transistors. Cause: I6, M7's current in the model, was taken as its units times IREF (12 x IREF, 6
  x IREF in LP), while the kick's recharge shows 0.69 of that at tt, 0.88 in LP. Fix: the bench
  finds I6 by bisection as the current that gives the model the transistors' recharge rate (from 0.7
  to 0.3 of the first kick's droop); model_lp came within 11 % at every corner.
- benches/model.tcl compared the worse of the two kicks on each side, and that was the downward
  kick at every corner in both modes, so the upward kick never entered rows model and model_lp.
  Compared kick by kick (commit 2c77f76), the model settles 31.1 to 41.2 % sooner than the
  transistors after the upward kick in LP (tt 78.4 against 122.8 ns, ss_cold 86.3 against 146.7,
  ss_hot 100.2 against 145.4, ff_hot 67.8 against 107.0), while normal mode stays within 9.3 % and
  LP's downward kick within 12.9 %. Cause, from the kick deck at tt in LP run again with N1, X and
  VIN saved: VOUT and X rise by 190 and 180 mV within 3 ns, but N1 reaches X only about 5 ns later
  and goes on rising to 215 mV at 9 ns, charged by the pair's tail while MZ, with X now its source,
  passes little. M6 then pulls VOUT down to -53 mV at 18 ns, and VOUT comes back through a lobe of
  +4 mV at 80 ns. The model's N1 has no capacitance and its nulling resistor is the fit's 1/gm6, so
  N1 follows X at once: VOUT peaks at 165 mV at 2 ns, undershoots to -18 mV and has no lobe. The
  kick-back into VIN (+99 mV through its 10 kOhm) is the smaller part: with VIN held by an ideal
  source the transistors settle in 116.5 ns.
  Three changes of the model were tried first. Each ran on the model alone (Icarus, model/fit_tb.sv)
  against the transistors' kicks recorded in those runs, with the loop refitted; their code is not
  kept.

  1. N1 given a capacitance C1, with gm1 and gm6 refitted to keep the crossing and the phase
     margin: the upward kick in LP stayed at 36.5 to 37.6 % at tt for 0.1 to 0.8 pF, and at 31.8
     to 42.0 % over the four corners with 250 fF. The refit raises gm6 as C1 grows, so N1 still
     follows X within a fraction of a nanosecond.
  2. C1 and a limit on the current between X and N1: with 250 fF, LP needs 2 to 3 uA (worst 17.3 %
     and 23.4 %) and normal mode 6 uA or more (27.5 % at tt and 40.1 % at ff_hot with 3 uA). No one
     limit, and no fraction of the tail current (0.5 or 1 times, with 0.5 to 2 pF), met both modes,
     and the limits that matched gave undershoots two to three times the transistors' (-117
     against -53 mV at tt in LP).
  3. The design's own compensation, Rz gm6 = 1 + CL/Cc, which puts the nulling zero on the output
     pole, with C1 and gm1 from the crossing and the phase margin in closed form and I6 refitted.
     With gm6 at 0.7 and 1.0 of the earlier fit, LP's worst was 30.1 % (ff_hot, downward) and
     38.8 % (ss_cold, upward), normal mode reached 50.2 % (tt, upward), and at ff_hot in normal
     mode no I6 gave the transistors' recharge. MZ as a triode device with 0.3 V of overdrive on
     top brought LP to 2.7 to 11.6 % at tt, ss_cold and ss_hot, but left ff_hot at 26.2 %
     (downward) and normal mode at 52.8 % (tt).

  None met both kicks at every corner in both modes with normal mode kept.

  4. A model on the transistors' own elements, built into the model bench and run there at all
     four corners in both modes (signoff sim, not the refbuf run): gm6 and I6 of M6, Rz = 1/gds
     of MZ and MZ's overdrive (430 to 622 mV, LP 248 to 353 mV) from the operating point, MZ as a
     triode device, N1's capacitance C1 from its admittance at 100 MHz (169 to 191 fF), the
     pair's tail current over Cc as the slew limits, and GBW with a first-stage pole (33 to
     45 MHz) fitted to the crossing and the phase margin. Against the extracted buffer's
     closed-loop output impedance in AC (run outside the benches at ss_hot in LP and tt in normal
     mode), these elements' impedance lies within 6 % from 0.1 to 100 MHz, where the shipped
     fit's is 0.47 to 0.58 of the transistors' from 1 to 10 MHz at ss_hot in LP and 0.71 to 0.73
     at tt in normal mode. Its kicks: normal mode within 1.1 to 3.3 %, LP's downward kick within
     0.1 to 1.7 %, but LP's upward kick 33.1 % at tt, 41.8 % at ss_cold, 22.9 % at ss_hot and
     4.0 % at ff_hot. These
     figures graze the band: with a 0.025 ns step the model settles at ss_cold in 114.7 instead
     of 85.4 ns, and, on the model alone against the recorded kicks, a C1 of 188 instead of
     175 fF gives 12.1 instead of 33.1 % at tt. On the model alone its undershoot after the
     upward kick in LP was -29 to -35 mV, the transistors' -39 to -72 mV; letting M6's current
     grow above its operating point with the transistors' own overdrive (VGS - VT, 104 to
     141 mV in LP) moved LP's upward kick to 17.2 % at tt, 20.6 % at ss_cold and 29.2 % at
     ss_hot and left the undershoot at -27 to -31 mV.

  The cause beyond the model's reach, found by running the transistors' kick with VIN held by an
  ideal source instead of 10 kOhm: their upward kick in LP then settles in 100.9 instead of
  145.4 ns at ss_hot (116.5 instead of 122.8 at tt, 140.6 instead of 146.7 at ss_cold). The
  pair's source node S follows VOUT and couples through the pair's gate capacitance into VIN's
  source; VIN stays about 1 mV off for some 50 ns, and the buffer passes that on as the +1.1 mV
  lobe that sets the transistors' settling at ss_hot. The model's vin is an input that draws
  nothing; a model that follows the buffer with an ideal VIN cannot come within 15 % of both
  sources at ss_hot in LP, since the two are 31 % apart. Giving the model the transistors' own
  VIN waveform, on the model alone, helped LP's upward kick at some settings but broke normal
  mode (upward kick 21 % at tt, 37 % at ff_hot) and LP's downward kick at ff_hot (23 %): without
  S the model reads VIN's +79 mV spike at the kick as a signal, where the transistors' pair sees
  S rise with it.

  The shipped model is unchanged, and model_lp stands in signoff/pending with its best figure,
  41.2 % at ss_cold. Attempt 4's code is not kept: it left the worst corner where it was and its
  LP figures turn on the step and on C1.

- The integration run's power grid: pdngen refused a single TopMetal2 strap whose offset and width
  pass the macro's height (PDN-0185), dropped without a message a strap 4.0 um from another net's
  (4.1 um was kept), and drew no joint between the cell grid's straps, which stop 2 um short of
  the macro, and the macro grid's (``-extend_to_core_ring`` does nothing in a macro grid). Fix: one
  strap set per net at one pitch, straps of different nets more than 4 um apart and under 5 um wide
  (TM2.bR), and flow/top/pdn_join.tcl draws the joints.
- The integration run's fill: the kit's filler filled nothing, since it fills only inside a seal
  ring, and its TopMetal filler then laid 108 squares too close to the macro's own TopMetal1 fill
  (TM1Fil.b). Fix: an EdgeSeal frame round the die while the filler runs, and TopMetal1's no-fill
  marker over the macro plus 3.05 um, both removed after it.
- The integration run's density, first DRC: 72 to 98% on several layers. Cause: the density deck
  took the chip's area from the only prBoundary, the macro's. Fix: the die's own prBoundary is drawn
  before the fill.
- The integration run's density with the stub pins: Metal3 at 34.68% (M3.j, 35% minimum). Cause:
  the cells' rails were joined to the ring as well as to the TopMetal1 stripes, and a via stack at
  every rail's end left the filler room for its small squares only along the ring's sides (18% of
  Metal3 there). Fix: the rails are fed by the TopMetal1 stripes alone, 35.69%.
- The integration run's LVS, first runs: properties with blank names, since netgen reads the words
  after ';' in spice/*.sp as parameters, and device counts off, since Magic extracts the layout's
  dummies with all four terminals on one net. Fix: flow/top/netlist.tcl writes the macro's SPICE
  without its comments, and flow/top/lvs.tcl drops such devices before netgen and prints their count.
- The integration run: ORFS buffered VIN and VOUT at the top's ports. Fix: set_dont_touch on both
  nets (flow/top/analog_nets.tcl).
- The kit's KLayout LVS on the macro alone loaded no schematic circuit and reported a mismatch; it
  was not pursued, and the integration run's LVS is Magic and netgen.

6. Continuous integration
-------------------------

- First run of CI on a clean clone with four planted faults: the build of tail_halved failed
  (FileNotFoundError on /tmp/bondpad_code_pre.py), so signoff counted the fault as not caught and
  the configuration failed. Cause: the kit's PCell library writes each preprocessed module to a
  fixed name in the temporary folder and deletes it after loading, and the builds of
  replica_switch_always_on and tail_halved started KLayout at the same time. The same run in the
  main checkout had passed. Fix: ``make gds`` (and ``make plots``) give each KLayout run its own
  temporary folder through TMPDIR. Four copies built at once afterwards gave no error; the race
  was not reproduced on purpose, since it depends on the two starts meeting.
- signoff/refbuf.toml with every block extracted, first run: three planted faults went wrong.
  tail_switched_in_lp's build (``make gds``) stopped in the macro's script, which refuses a core
  whose LP stub has moved, and a build that fails is no catch; ls_pull_on_run_side patched only
  the level shifter's schematic, which the extracted shifter no longer simulates; tail_halved's row
  failed without the fault too (the model bench's singular operating point, section 2). Fix: the
  faults rebuild the three leaf cells only, the pull fault moves the pull in the layout script too,
  and the model bench converges.
- cc_half_area, on reading the caught fault's log: the noise row was caught because VOUT sat at 0 V,
  not by noise. The fault moves and shrinks Cc, and the VOUT strap to the core's edge, drawn at a
  fixed place, no longer touched the smaller plate, so the VOUT pin floated. Fix: the strap starts
  from Cc's size inside its plate (same geometry for the real Cc); with the fault, noise is now
  160 uVrms at ss_hot against the 150 uVrms limit.
- macro_supply_pin_off_stripe, first version: not caught. It put the AVDD label on the DVDD stripe,
  and signoff takes a pin's net from its label, so the LEF was true of the layout. Fix: the fault
  draws the AVDD pin 3 um past its stripe, over DVDD's metal; the lef check refuses it.
- make test, with the pin test: the tests of the measures started beside the build of the GDS and
  the LEF, and the pin test found the LEF only because the tests before it took longer. Fix: make
  test builds the LEF first.
