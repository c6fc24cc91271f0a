Design review
=============

1. Findings
-----------

Every finding of the reviews of the plan, of the first circuit, of steps 2 and 3, of the
signed-off buffer, of steps 4 and 5 and of the plan for the macro at a chip's top level stands in
the table below, with its failing case, its severity, the fix or the reason for none, and the test
or run that covers it. The runs are named by their command; all were made on 2026-12-25 at commit
6a87dfc with the core extracted from the GDS that ``make gds`` drew there, unless the row says
schematic. "refbuf run" is ``signoff run signoff/refbuf.toml``, "core run" is ``signoff run
signoff/refbuf_core.toml`` and "schematic run" is ``signoff run signoff/refbuf_schematic.toml``.
Rows MR-1, MR-2, PS-2 and PS-3 cite the macro run and the top run, ``signoff run`` of
signoff/refbuf_macro.toml and refbuf_top.toml made on 2026-12-26 at commit c2a1d9e, and the
Liberty run, ``signoff run signoff/refbuf_liberty.toml`` in the clean-clone CI run at commit
6bfcc12. A figure in a row is the worst over the four locked corners unless the row names
one; "LP" gives the low-power twin's.

.. list-table::
   :header-rows: 1
   :widths: 6 7 27 30 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - high
     - pm, ugf and gain on the extracted core: INM = VOUT lies inside the drawn cell, so no source
       can break the loop there.
     - refbuf_core has an FB pin, tied to VOUT in spice/refbuf.sp; benches/loop.sp injects a
       voltage between VOUT and FB.
     - refbuf run, rows gain, ugf, pm: gain >= 87.4 dB, ugf >= 7.50 MHz, pm >= 73.9 deg;
       LP gain >= 88.1 dB, ugf >= 5.41 MHz, pm >= 72.6 deg. Core run, loop_core: pm >= 74.6 deg.
   * - DR-2
     - high
     - Offset at ss_hot with an unsized load mirror and per-device sigma: 3 sigma about 9.3 mV.
     - Pair 40/2 um (80 um2 a side); M3, M4 9/3 um (27 um2), W/L chosen so that VGS3 sits at VGS6.
     - refbuf run, row offset, 40 samples at tt: mean +- 3 sigma -5.09 to +4.52 mV; offset_lp
       -5.28 to +4.23 mV.
   * - DR-3
     - medium
     - An error taken against VIN holds offset and VIN/A0, so the conversion row would miss on DC.
     - worst_err_mv is taken against VOUT's settled value before the first trial; VOUT - VIN is
       printed apart.
     - refbuf run, row conversion: 0 mV as printed at tt. Measurement tests, Conversion cases.
   * - DR-4
     - high
     - PD falling at ss_cold with VZ clamped to AVSS drops Cc out of the loop; a start-up that fires
       only on the supply ramp never fires again.
     - PD pulls VZ to AVDD (MPU); releasing PD re-arms the reference's start-up; own wake row.
     - refbuf run, own rows wake (<= 2.22 us, ss_hot, held to 2.667 us) and ibias_restart
       (<= 2.19 us); LP 2.48 and 2.30 us; the controller's count covers the wake (rows ctrl and ready_margin, LR-4).
   * - DR-5
     - high
     - A reference restarted to a wrong current passes startup, since a follower gives VOUT = VIN at
       almost any bias; a start-up device that never releases is not seen.
     - ready_us also waits for the AVDD current; own rows startup_device and iref.
     - refbuf run: startup <= 2.04 us (LP 2.25 us), startup_device <= 2.5e-22 %, iref 7.75 to
       13.2 uA (LP 4.71 to 8.04 uA, in its window of 3 to 12 uA).
   * - DR-6
     - high
     - An upward kick saturates MZ near Vov_Z / (2 Rz), below the tail current, and VOUT rings.
     - MR2 at four times M6's current density (Vov_Z about 0.3 V by hand); settle_ns is the worse
       of a discharged and a 2.4 V-precharged 1 pF.
     - refbuf run, row settle: 101.0 ns worst (ss_hot, the discharged kick), the upward kick
       84.0 ns there; settle_lp 197.7 ns (ss_cold). Schematic run, sat: mz_vov_mv 431 mV
       (ss_cold) to 624 mV (ff_hot), LP 248 to 353 mV (below the 0.3 V guide; datasheet
       section 14).
   * - DR-7
     - medium
     - pm at ff_hot for a 3 sigma part: Rz moves about 18% and costs about 5 deg.
     - MZ, MR2 and MR1 >= 10 um2 each; own row pm_mismatch.
     - refbuf run, pm_mismatch, 20 samples at ff_hot: 73.6 to 74.3 deg.
   * - DR-8
     - high
     - ugf at ss_hot with a 20 um2 pair: about 4 MHz.
     - Pair W/L 20 (40/2 um); its simulated gm/Id is 9.3, so Cc is 1.5 pF.
     - refbuf run, row ugf: 7.50 MHz at ss_hot; ugf_lp 5.41 MHz there.
   * - DR-9
     - medium
     - Settling with a large source resistance: INP recovers through Rs, 100 kOhm adds about 140 ns.
     - The datasheet asks Rs C_INP <= 10 ns (Rs <= 40 kOhm); every bench feeds VIN through 10 kOhm
       of rppd.
     - refbuf run, row settle, which includes INP's recovery: 101.0 ns worst.
   * - DR-10
     - medium
     - Settling from a one-pole estimate ignores the envelope's 0.71 wu decay at 55 deg.
     - Settling is measured in a transient with the real kick.
     - refbuf run, row settle: 61.5 to 101.0 ns; settle_lp 109.7 to 197.7 ns.
   * - DR-11
     - medium
     - M6 at L = 2 um puts about 500 fF on N1 and costs about 7 deg.
     - M6 40/1 um; N1 budget 250 fF with 30 fF of wiring, held by own rows.
     - refbuf run, n1_cap 182 to 192 fF and n1_wiring 23.1 fF; pm >= 73.9 deg.
   * - SR-1
     - high
     - PD pulls VZ to AVDD across the replica's two diodes: 120 uA at tt, 166 uA at ff_hot.
     - MSW, a PMOS opened by PD, in series with MR2's drain; own row pd_current; planted fault.
     - refbuf run: pd_current <= 2.7 nA (LP 2.6 nA); fault replica_switch_always_on caught
       (166 uA at ff_hot).
   * - SR-2
     - high
     - A reference that never starts leaves VOUT and the supply current at their final values, and
       startup, wake and conversion pass it.
     - Those benches print no figure unless VOUT - VIN < 10 mV and IREF is 5 to 20 uA; own row iref.
     - Measurement tests (``tclsh tests/test_measures.tcl``): the IREF and offset gate cases of
       startup, wake, conversion, psrr, offset, power and pdown. refbuf run, row iref.
   * - SR-3
     - high
     - A model with no input for the CDAC's charge never shows a reference error.
     - model/refbuf_rnm.sv has a real input ``iload`` (A, positive out of VOUT), integrated on its
       load capacitance. benches/model.tcl replays the kick bench's 1 pF kick on the model through
       that input and compares it with the transistors' kick at the same corner.
     - refbuf run, row model: settle_err_pct 3.0 to 5.4% (limit 15%) at the four corners;
       model_lp 8.0 to 10.6%.
   * - SR-4
     - high
     - A model that wakes at once lets a controller with too short a count pass.
     - The model carries the bias wake time (bias_wake_us, fitted per corner; 2.081 us at ss_hot);
       the ctrl bench runs the model with the whole worst wake, 2.22 us. rtl/refbuf_ctrl.sv counts
       N = 200 cycles at the stated maximum of 50 MHz, N >= 1.5 x 2.22 us x 50 MHz = 166, and the
       bench fails a ready that rises before the model's VOUT is within 0.6 mV.
     - refbuf run, row ctrl: 0 failures; fault ctrl_count_short (N = 100) fails it with 5
       failures.
   * - RV-1
     - medium
     - The review result is split over two files, one of them prose without severity.
     - This table is the one review table; docs/ is merged into doc/.
     - This file.
   * - RV-2
     - medium
     - With the core's layout key set, sat reads hierarchical names that the flat extracted netlist
       no longer has.
     - Rows built on device probes moved to signoff/refbuf_schematic.toml (DC only), as LR-2; a
       device that cannot be read withholds the figure.
     - Schematic run, row saturation: 103.5 mV (ss_cold); saturation_lp 68.7 mV (ss_cold).
       Measurement tests, Sat cases.
   * - RV-3
     - medium
     - AVSS rejection is only the loop gain, and nothing holds it.
     - Own row avss_rej_100k >= 30 dB, every corner, extracted; 1 MHz printed.
     - refbuf run: 37.6 dB at ss_hot; 1 MHz 17.8 dB there. avss_rej_100k_lp 35.0 dB at ss_hot.
   * - RV-4
     - medium
     - N1's budget has no figure, so the extracted margin could pass while the budget is spent.
     - benches/n1_cap.tcl reads N1's wiring from the extracted netlist and adds each device's
       capacitance at N1; own rows n1_cap (<= 250 fF) and n1_wiring (<= 30 fF).
     - refbuf run: 182 to 192 fF, wiring 23.1 fF. ``tclsh tests/test_n1_cap.tcl``: 34 cases.
   * - RV-5
     - low
     - Scripts are Python while the specification prefers Tcl.
     - The measurement tests run under tclsh and tcltest with every case kept; new scripts are Tcl
       where the tool allows; the README names the KLayout scripts and the plot script and why.
     - ``tclsh tests/test_measures.tcl``: 197 cases.
   * - RV-6
     - low
     - Files open with summaries of ports and behaviour, and the docs string facts with dashes.
     - Every file touched in this step is restyled: netlists in spice/, the new and changed benches,
       scripts, configurations and documents. Files not touched keep their old style until they are.
     - Read, not tested; style is not checked in CI.
   * - RV-7
     - low
     - startup with the 100 us ramp prints 0 us, which reads like a failed measure.
     - The datasheet says what 0 means; the bench prints ready_from_start_us as well.
     - refbuf run: 64.1 to 80.6 us from the ramp's start. Measurement tests, Startup cases.
   * - LR-1
     - high
     - With the layout key set, replica_switch_always_on patched only the netlist, so the extracted
       core never carried it.
     - The fault's patch changes the layout script too, and its entry rebuilds the GDS
       (``build = "make gds"``). With every block drawn, each fault of refbuf.toml patches the
       layout of the block it changes and rebuilds the three leaf cells (row DB-3, DB-4).
     - refbuf run, faults: caught by pd_current, 166 uA at ff_hot; drawn refbuf run: 166 uA
       again, 7 of 7 faults caught.
   * - LR-2
     - medium
     - sat reads 21 device probes, which the extracted netlist renumbers; the MZ probe's error voids
       the run.
     - sat moved to signoff/refbuf_schematic.toml; the MZ probe is guarded by sentinels.
     - Schematic run, saturation. Measurement test Sat.test_missing_mz_gives_no_mz_figure.
   * - LR-3
     - medium
     - AVDD up with DVDD at 0: an active-high pd from the logic is 0 V and the buffer runs.
     - spice/refbuf_ls.sp: a weak pull of three long PMOS devices sets the latch to power-down
       while DVDD is absent, and the input overrides it. The datasheet states the supply order (en
       only once AVDD is in range) with the case of AVDD rising after en.
     - refbuf run, rows ls_default (PD at 100% of AVDD to four digits without DVDD, 1 us and
       100 us ramps) and pd_nodvdd (whole circuit with DVDD at 0, at most 2.5 nA), four corners; fault
       ls_pull_on_run_side fails ls_default.
   * - LR-4
     - medium
     - The ctrl row at tt alone passes a count too short for ss_hot.
     - The own wake row is held to N / (1.5 x 50 MHz) = 2.667 us with N = 200. benches/wake_logic.sp
       wakes the whole circuit (the controller's routed gate-level Verilog in d_cosim, the level
       shifters, the reference and the extracted core) at every corner, with a 50 MHz clock.
     - refbuf run, row wake: at most 2.22 us (ss_hot); row ready_margin: ready 1.85 us (ss_hot)
       to 2.74 us (ff_hot) after VOUT's last exit from the 0.6 mV band, LP 2.31 to 3.38 us.
   * - LR-5
     - medium
     - A last exit jumps where an overshoot lobe grazes the band; a model replayed into 5 pF moves p2
       by 17%.
     - The model bench replays the kick with the 1 pF left connected (its charge through iload,
       its capacitance on VOUT) and prints the error at 0.3 and 1.2 mV beside the 0.6 mV row.
     - refbuf run, bench model: error at 0.3 / 0.6 / 1.2 mV 1.9 to 10.4 / 3.0 to 5.4 / 3.8 to
       5.4% over the four corners, LP 7.7 to 10.1 / 8.0 to 10.6 / 7.6 to 11.5%; the neighbours
       stay within 5.1 points of the row, so no lobe grazes the band.
   * - SB-1
     - medium
     - 166 generated files under build/ were committed, although .gitignore names build/; a clone
       started with stale run folders.
     - Removed from the index; generated files that stay (flow/refbuf_ctrl_final.v,
       flow/refbuf_ctrl_gates.spice, doc/results.rst, doc/model_table.rst) sit beside their
       generators and say so in their first lines.
     - ``git ls-files build`` lists nothing at commit 6a87dfc.
   * - SB-2
     - medium
     - ``make`` with no target built only the GDS; the README promises kick and loop at tt.
     - ``all`` is the Makefile's default goal: make gds, then kick and loop at tt.
     - ``make`` on a clean clone of commit 118119d with an empty HOME, 2026-12-25: it built the GDS
       and printed the kick and loop rows at tt in both modes, in 1 min 41 s on 2 cores.
   * - SB-3
     - medium
     - The refbuf run after ``make gds`` alone failed five rows that read build/flow, which only
       ``make flow`` wrote; after an RTL edit, signoff signed off the old netlist's figures.
     - The flow bench runs the flow itself. The gate netlists that the analog benches simulate are
       committed in flow/ as generated files beside flow/flow.tcl, and the flow bench prints how many
       of their lines differ from its fresh run: own row netlist_diff at 0.
     - refbuf run after ``make gds`` alone: setup_slack 14.75 ns, hold_slack 0.134 ns,
       route_violations 0, netlist_diff 0 lines. ``tclsh tests/test_flow.tcl``: diff_known and the
       bench cases, 21 in all.
   * - SB-4
     - medium
     - Kick-back: each trial's step couples through the pair onto VIN, which behind 10 kOhm jumps
       89 to 96 mV and is 0.6 mV off for 60 to 75 ns; the datasheet called VIN a MOS gate.
     - The kick bench prints VIN's peak deviation (vin_kick_mv) and its recovery to 0.6 mV
       (vin_recover_ns); datasheet section 18 states what the source must absorb.
     - refbuf run, bench kick: 88.6 to 100.7 mV and 54.3 to 75.4 ns, LP 87.7 to 100.2 mV and 94.1
       to 152.5 ns. Measurement test Kick.test_missing_vin_gives_no_kick_back_figure.
   * - SB-5
     - low
     - Two supply-order figures of the datasheet came from decks outside the repository.
     - Both went, with the slow-DVDD-ramp figures that had no bench either; datasheet section 8
       says that no bench simulates those orders and gives no figure for them.
     - Read: datasheet section 8 cites only the ls, nodvdd and wake_logic benches.
   * - SB-6
     - low
     - doc/failures.rst gave the power-down current as 0.6 to 6.1 nA; the signed-off run read 0.50
       to 3.09 nA.
     - The note says that its figure describes the first, all-schematic circuit, and gives the
       extracted figure beside it.
     - Read: "Design failures", section 1, refbuf_replica note.
   * - SB-7
     - low
     - After the downward kick VOUT overshoots by about 46 mV (ss_hot), and no document said so.
     - The kick bench prints overshoot_mv; the kick plot's full-scale panel shows it per corner and
       mode, and datasheet section 13 explains it (M6 nearly cut off while N1 recovers through Cc).
     - refbuf run, bench kick: 46 to 54 mV, LP 71 to 98 mV. Measurement tests
       Kick.test_overshoot_after_the_low, test_overshoot_is_kick_1s_own,
       test_overshoot_needs_a_recovered_kick.
   * - SB-8
     - low
     - benches/model.tcl was 1,200 lines with its own complex arithmetic, linear solver and
       least-squares fit.
     - The bench derives the loop parameters from the measured A0, A2, crossing, margin, Cc and CL
       by the model's own pole-zero equations, gm6 as the root of a quadratic; only the slew
       limits and I6 are found by bisection of a monotonic equation. 1,074 lines now.
     - refbuf run, rows model and model_lp (3.0 to 5.4%, 8.0 to 10.6%); the model's crossing and
       margin equal the transistors'. ``tclsh tests/test_model.tcl``: 43 cases.
   * - PR-1
     - high
     - Nine benches judged that the buffer runs from IREF read by a device probe inside
       refbuf_ibias, which an extracted reference renumbers; in LP, IREF fell below their 5 uA floor.
     - VIREF, a 0 V source on the IREF net in spice/refbuf.sp, reads IREF for every bench; the
       window is 5 to 20 uA in normal mode and 3 to 12 uA in LP. The
       operating-point rows stay in the schematic configuration. startup and ibias still read the
       start-up device XMSU by its probe (rows startup_device and the ibias rows); that holds only
       while the reference is a schematic; since it is drawn, they read a copy of XMSU (row DB-1).
     - refbuf run: every LP row passed with IREF 4.71 to 8.04 uA; drawn refbuf run, reference
       extracted: 4.70 to 8.01 uA. Measurement tests, the
       iref_window_follows_the_mode, lp_window and iref_low/high cases of each bench.
   * - PR-2
     - high
     - R0 doubled alone: IREF at ff_hot fell to 0.35 of its value and MN2, MP2 left saturation.
     - R0 grows by 1.39 times for 0.61 of the current; RN and RC switch with it (XSRN, XSRC beside
       XSR0), each segment sized by simulation; the sat rows cover LP and the reference's mirrors;
       each switch's share is printed.
     - Schematic run: saturation_lp 68.7 mV (ss_cold), shares of the on switches 0.90 to 3.59%,
       off leakage at most 1.8e-4%. Measurement tests Sat.test_switch_shares_known,
       test_switch_leak_in_lp, test_missing_switch_gives_no_share.
   * - PR-3
     - medium
     - A quarter of the tail gave about 3.8 MHz at ss_hot, below 5 MHz; nothing held LP.
     - The tail stays two units of the scaled IREF, about 12 uA; every locked row has an LP twin;
       planted fault tail_switched_in_lp (a quarter of the tail in LP).
     - refbuf run: ugf_lp 5.41 MHz, avss_rej_100k_lp 35.0 dB (ss_hot); fault tail_switched_in_lp
       caught by ugf_lp (3.46 MHz at ss_hot).
   * - PR-4
     - medium
     - After a change from LP the controller counted N, and a row held to N_lp / 75 MHz passed a
       ready that rose inside the recovery; the model changed mode at once.
     - One count N_CHANGE = 75 for a change either way, >= 1.5 x 0.48 us x 50 MHz = 36; N_LP = 240
       for the LP wake; each recovery its own row held to its count / 75 MHz; the model carries
       the recovery times, and the ctrl bench fails a ready inside one. Planted fault
       ctrl_change_keeps_ready.
     - refbuf run: lp_change_up <= 0.401 us, lp_change_down <= 0.480 us (limit 1.0 us), wake_lp
       <= 2.48 us (limit 3.2 us), ctrl 0 failures; fault ctrl_change_keeps_ready caught by ctrl
       (155 failures).
   * - PR-5
     - medium
     - The whole-circuit wake on transistor-level gates cost about one minute per simulated
       microsecond, and the LP runs would have taken CI to 25 to 32 min on 8 cores.
     - Every whole-circuit run with DVDD present (wake_logic) runs the routed gate-level Verilog
       in d_cosim (benches/cosim.tcl); transistor-level gates stay only in nodvdd, where DVDD is 0.
       The wake into LP and both changes run at every corner with rows that fail an early ready.
     - refbuf run: ready_margin, change_up_margin, change_down_margin >= 1.18 us at every corner
       and in both starting modes; the whole run took 622 s on 8 cores; drawn refbuf run: 1.09 us
       or more. With every block drawn the configurations run side by side in CI: 16 min 38 s on 8
       cores and 43 min 38 s on 2 (README).

The review of the sixth step (every analog block drawn, one macro) added the rows below. Their runs
were made at commit 9324651 with every block drawn: "drawn refbuf run" is ``signoff run
signoff/refbuf.toml`` there (2026-12-26), with refbuf_ibias, refbuf_core and refbuf_ls extracted;
"macro run" is ``signoff run signoff/refbuf_macro.toml`` at commit 9324651.

.. list-table::
   :header-rows: 1
   :widths: 6 7 27 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DB-1
     - high
     - With the reference extracted, startup and ibias read the start-up device by a probe that no
       longer exists, and noise read the densities of XR0 to XRCL by name: each would have printed
       no figure, so rows startup_device and noise would have failed for the bench, not the design.
     - A copy of XMSU outside the block sees its gate, drain and source nodes through unity-gain
       VCVS, and a 0 V source reads its current; noise reads no device by name. No bench of
       refbuf.toml reads a device of a drawn block by its schematic name: sat, which does, stays in
       refbuf_schematic.toml, and n1_cap reads the devices on N1 by the names of the extracted
       netlist that it simulates, which it looks up there.
     - Drawn refbuf run: startup_device at most 1.5e-7 % of IREF; noise 95.8 to 137.5 uVrms.
       Measurement tests Startup and Ibias test_missing_start_meter_gives_no_istart, Noise
       test_renamed_resistor_still_gives_figures.
   * - DB-2
     - medium
     - R0 drawn as four segments gave IREF 1.7% under the schematic, since each joint adds two
       contact heads that the schematic's single device lacks.
     - R0 is drawn in as few segments as its band holds (two, and R0L one); the schematic keeps one
       device per resistor, and the 0.6% that remains is shown beside the schematic.
     - refbuf_ibias run (2026-12-25, commit 72e65ae): IREF 10.00 against 10.06 uA at tt;
       datasheet section 12.
   * - DB-3
     - medium
     - ls_pull_on_run_side patched only the schematic; with the level shifter extracted the
       simulated circuit no longer changed, and ls_default stayed met, so the fault was no longer
       caught.
     - The fault moves the pull to B in the layout script and the schematic alike and rebuilds the
       cells.
     - Drawn refbuf run: fault ls_pull_on_run_side caught by ls_default (1.2e-6 %, limit >= 90 %).
   * - DB-4
     - medium
     - The core's faults rebuilt every cell with ``make gds``; the macro's script refused tail
       switched in LP, whose patch moves the core's LP stub, and a refused build counts as no catch.
     - The faults of refbuf.toml rebuild the three leaf cells only (``make gds-refbuf_ibias
       gds-refbuf_ls gds-refbuf_core``); the macro's own check of its stubs stays.
     - Drawn refbuf run: fault tail_switched_in_lp caught by ugf_lp (3.45 MHz at ss_hot).
   * - DB-5
     - medium
     - The level shifter alone needs the load of what it drives; the delay row of refbuf.toml sees
       the buffer's gates, a bench of the cell alone does not.
     - benches/ls_cell.sp loads OUT with 123 fF of cmim, from the charge on PD over a full edge
       (0.336 pC at tt, 102 fF at 3.3 V) plus the macro's PD wire.
     - refbuf_ls run: ls_delay 1.00 to 2.24 ns; drawn refbuf run: ls_delay 1.05 to 2.24 ns.
   * - DB-6
     - low
     - The rows cannot tell LP from LPB swapped in the reference: IREF would be about 6.1 uA in
       normal mode and 10 uA in LP, both inside their windows.
     - No fix in the rows: LVS compares the drawn switches' gates with the schematic, and the rows
       ugf_lp and power_lp bound the LP state from the buffer's side.
     - refbuf_ibias run: LVS match; drawn refbuf run: power_lp 89.3 uA at tt.
   * - DB-7
     - low
     - The LEF's supply pins are the labelled pieces of the Metal2 rails at the left edge, about
       1 x 0.8 um each, too small for a supply strap of the top level.
     - Replaced by TopMetal1 supply stripes (MR-1).
     - As MR-1.
   * - MR-1
     - high
     - A chip's power grid cannot reach the macro: the LEF's AVDD and AVSS pins are 0.8 x 0.9 um
       tips of Metal2 rails at the left edge, the core's supply current runs through 0.8 um straps
       and the reference's rails, and ThickGateOx lies 0.37 um below the LEF box along the whole
       bottom edge.
     - AVSS (6.0 and 5.2 um), AVDD (11.72 um) and DVDD (8.3 um) are TopMetal1 stripes across the
       macro, each block strapped to its own stripe by its own via stacks (at most 0.86 Ohm, printed
       by layout/refbuf_macro.py); a prBoundary at origin 0 0 holds every layer. The LEF's supply
       pins are the whole stripes, its signal pins 2 um stubs at the edge. The integration run
       places the macro beside its controller, grids, routes, fills and checks it.
     - Macro run: lef 3 of 3, fault macro_supply_pin_off_stripe caught by lef; ``make lef`` fails
       unless each supply PIN covers its stripe and each signal PIN is its stub. Top run:
       route_violations 0, drc_errors 0, lvs_errors 0.
   * - MR-2
     - medium
     - No fill strategy: metal density 0.6 to 9.4% per layer, no fill or no-fill marker, DRC
       without density rules; a chip's filler would fill beside N1, on Cc's X plate and over the
       pair after sign-off, and no TopMetal2 OBS keeps a chip's straps off Cc.
     - The macro's build fills it with the kit's filler, with the kit's no-fill markers over the
       pair and N1, X and Cc only; refbuf_macro.toml runs DRC with the density rules, and every
       row of the macro runs on the filled, extracted macro. Magic reads the fill as conductors
       without a node, which drops capacitance that ends on it; no metal fill lies over Cc for
       that reason. TopMetal2 is left to the chip (OBS over the pair, N1 and Cc), so TM2.c over
       the macro's own box stays pending; the top's fill meets it.
     - Macro run: drc, eight of nine density rules met, TM2.c pending (signoff/pending);
       N1's wiring 24.35 fF with and without fill; rows pm_macro to psrr_1m_macro_lp met.
       Top run: drc_errors 0, density included.
   * - PS-2
     - high
     - signoff's liberty check as planned cannot pass: VOUT settles at no rail, a Liberty with
       only RUN-low leakage is 10^5 off in the running states, AVDD, DVDD and AVSS have no
       default level, RUN and LP would be driven at AVDD, and a 'tool:' row would block a
       release.
     - signoff/refbuf_liberty.toml, kind models without the lock: the macro as a [[cell]] with
       bias, a fixture that holds VIN through its 10 kOhm source, levels for RUN and LP at DVDD,
       VOUT through the bench-and-reason stand-in (kick_macro with the row settle_macro). The
       Liberty (views/liberty.tcl) holds three leakage states with the running current and
       RUN's and LP's capacitance from the extracted macro; its rebuilt check holds the committed
       files to a fresh characterisation. With a stand-in, signoff compares no capacitance or
       leakage with ngspice (arcs not applicable); no 'tool:' row, since nothing fails.
     - Liberty run: liberty 29 of 29, logic and spec by kick_macro, rebuilt 4 of 4, faults 2 of 2
       (liberty_run_capacitance_doubled by rebuilt, black_box_lp_missing by tests/test_pins.tcl).
       One run without the stand-in, ``--only arcs``, outside CI: 12 of 12 (RUN's capacitance and
       the powered-down leakage at four corners).
   * - PS-3
     - high
     - Supply stripes on TopMetal2 cannot be reached, TopMetal1 holds the MIM plates and is all
       OBS in the hidden abstract; the platform has one supply domain, no design with a macro, a
       DRC deck without density rules and no LVS.
     - The stripes are on TopMetal1, 0.6 um or more from the MIM plates, TopMetal2 open above
       them and under OBS only over the pair, N1 and Cc. flow/top has its own PDN_TCL: DVDD's cell
       grid, AVDD and AVSS on a ring, TopMetal2 straps 4.9 um wide over the stripes joined by
       TopVia2, the supply names and voltages set; the kit's full DRC deck with density on the
       merged, filled GDS; LVS by Magic and netgen.
     - Top run: route_violations 0, drc_errors 0, lvs_errors 0; tests/test_top.tcl.
   * - LW-1
     - high
     - lp moved early in a wake reloaded N_CHANGE: ready rose 1.6 us after en, up to 0.93 us
       before VOUT settled.
     - A change before ready never shortens the count left.
     - Rows ctrl and wake_change_margin at 5203072 (>= 1.47 us, ss_hot and ss_cold).
   * - MK-1
     - high
     - The bench kept the worse kick (downward); the model settles 31 to 41% early after
       LP's upward kick.
     - Kicks compared singly; four model changes failed; VIN's 10 kOhm alone moves it 31%.
     - Row model_lp pending, 41.2%.

2. Noted, not faults
--------------------

AVSS rejection is only the loop gain, about 38 dB at 100 kHz and 18 dB at 1 MHz at ss_hot, and is
now held by its own row at 100 kHz. Supply current rises at ff_hot, where no row applies. The
offset bench prints one value a run, since signoff draws the samples.

The lesser points of the review of steps 2 and 3 are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Point
     - What was done
     - Test or run
   * - The slew limit is Itail / Cc, which the kick never reaches.
     - The model bench fits both slew limits to a VIN step from 1.2 to 0.7 V and back on the
       transistors; own rows model_slew_up and model_slew_down.
     - refbuf run: fitted limits 8.69 to 19.80 V/us; fault tail_halved caught by
       model_slew_up (4.30 V/us at ss_cold).
   * - en low clears the synchroniser and the counter asynchronously, so a glitch restarts
       the wake.
     - rtl/refbuf_ctrl.sv clears every register on rst_n and en together; ready needs run.
     - refbuf run, row ctrl: cases "glitch once ready" and "glitch mid-count" (3 ns low on en),
       0 failures.
   * - After layout, gain, offset and power are judged on the extracted core.
     - Rows gain, offset and power run on refbuf.toml with the core's layout key.
     - Datasheet, section 4, source column "extracted".
