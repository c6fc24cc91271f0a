# Design failures

Each failure met while building donau-refbuf, with its cause and fix.

## Circuits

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
  on VZ. Power-down current now 0.6 nA (tt) to 6.1 nA (ff_hot). The planted fault
  tests/faults/replica_switch_always_on.patch keeps this case.

## Benches

- wake, pdown, ibias: PD came straight from an ideal source (wake, pdown) or through an ideal
  1 kOhm resistor (ibias), while the specification asks for a real source impedance on every
  signal. Fix: PD passes through about 1 kOhm of rppd in all three; wake moved from 2.113 to
  2.115 us at ss_hot, the other figures by less.

- kick: `meas ... at={t1-1n}` in the control section failed at every corner. Cause: the control
  language does not evaluate netlist parameters. Fix: the times are vectors in the control section
  (`let t1 = 2u`, `at=$&t1b`), with a comment that they repeat the Parameters section; a test checks
  that they agree.
- kick at ss_cold: the operating point fell back to ngspice's transient op. Cause: the kick
  capacitor's node was floating at DC (both switches off). Fix: the precharge switch is on from
  t = 0, so the node is tied at the operating point.
- loop: an inverted loop printed pm_deg = 240, which would pass a minimum of 55, and a missing FB
  node printed ugf_mhz = 0. Cause: no check of the loop's sign, and `meas ... when` returned 0. Fix
  (found by the measurement tests): figures only when the phase of T at 1 Hz is within 30 deg of 0,
  sentinels before every `meas`, ugf only when the crossing was found.
- sat: a device that could not be read reused the previous device's margin, and the least margin
  could not exceed 1000 mV. Fix (found by the tests): a sentinel per device withholds the figure,
  and the running minimum starts at 1e6 mV.
- psrr, startup, wake: a gate written `if valid = 0 ... else <figures>` printed the figures when
  IREF, VOUT or the supply current could not be read (the gate's vector was never made, and an
  undefined test is false). Found by the measurement tests. Fix: sentinels set before the
  measures, and the figures sit under the positive test (`if valid = 1`, `if last le tend - 10u`).
- ibias: with the load source missing, `let iref = i(vload)` failed and `iref` then named the node
  v(iref), printed as a current; and the last entry into the 1% band counted even when IREF left
  the band again before PD or the run's end. Found by the tests. Fix: the vector is `iload`, and
  each time needs IREF still inside the band at its window's end.
- conversion: a trial whose `meas` failed reused the previous trial's value. Fix: a sentinel per
  trial withholds worst_err_mv.
- conversion: every trial's error read 0 and the constant e was overwritten. Cause: the error was
  stored in a vector named `e`, ngspice's constant. Fix: the vector is `err`. Checked by reading 30 ns
  into each trial: the errors follow the code (about 24 mV after a 2.4 V kick, 51 mV after a
  discharged one at tt).
- startup: `meas ... avg abs(@dev[ids])` is refused (a measure takes a vector, not an expression).
  Fix: `let` the absolute value first.
- all decks: every `meas` prints `name = value`, which would be recorded as a figure. Fix: `meas` is
  sent to /dev/null in the newer decks and only the figures are echoed.
- n1_cap: PSP 103 names its operating-point capacitances (cdd, css, cjd, cjs, cgdol, cgsol) by the
  electrical drain and source, which are the netlist's source and drain when the device runs
  reversed (sdint = -1). Read by terminal name (css for a source on N1), the two input-pair fingers
  that the extraction writes with their source on N1 would count their channel side (37.2 fF each
  at tt) in place of their drain side (1.9 fF). Seen in a probe run of one PMOS written both ways.
  Fix: each device's values are mapped by sdint, and the kit test holds the bench's sum to N1's
  admittance measured by AC.
- n1_cap: a run given a relative netlist path failed (ngspice runs in the run folder), and the log
  check did not name the cause. Cause: `\b` in a Tcl regular expression is a backspace, not a word
  boundary, so no error line matched. Fix: paths are made absolute, and the check uses `\y`.

## Layout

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

## Layout checks

- layout/rule_check.py, first version: two 1 um Metal2 lines 0.239 um apart gave no space at all
  (tests/test_rules.tcl, m2_two_wide). Cause: the whole layer was checked against its wide part in
  one separation check with shielding, and the wide neighbour's own edges, lying on its metal
  edges, shielded it. A wide line with a narrow arm 0.3 um away was missed in the same way. Fix: the
  wide part is checked against itself and, apart, against the rest of the layer.
