Design review
=============

1. Findings
-----------

Every finding of the reviews of the plan, of the first circuit and of steps 2 and 3 stands in the
table below, with its failing case, its severity, the fix or the reason for none, and the test or
run that covers it. The runs are named by their command; all were made on 2026-12-25 with the
core extracted from the GDS of that day unless the row says schematic. "refbuf run" is
``signoff run signoff/refbuf.toml``, "core run" is ``signoff run signoff/refbuf_core.toml`` and
"schematic run" is ``signoff run signoff/refbuf_schematic.toml``.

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
     - refbuf run, rows gain, ugf, pm: gain >= 87.4 dB, ugf >= 7.52 MHz, pm >= 73.96 deg. Core
       run, loop_core: pm >= 74.6 deg.
   * - DR-2
     - high
     - Offset at ss_hot with an unsized load mirror and per-device sigma: 3 sigma about 9.3 mV.
     - Pair 40/2 um (80 um2 a side); M3, M4 9/3 um (27 um2), W/L chosen so that VGS3 sits at VGS6.
     - refbuf run, row offset, 40 samples at tt: mean +- 3 sigma -5.37 to +4.31 mV.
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
     - refbuf run, own rows wake (<= 2.10 us, ss_hot, held to 2.667 us) and ibias_restart
       (<= 2.07 us); the controller's count covers the wake (rows ctrl and ready_margin, LR-4).
   * - DR-5
     - high
     - A reference restarted to a wrong current passes startup, since a follower gives VOUT = VIN at
       almost any bias; a start-up device that never releases is not seen.
     - ready_us also waits for the AVDD current; own rows startup_device and iref.
     - refbuf run: startup <= 2.02 us, startup_device <= 3e-22 %, iref 7.75 to 13.2 uA.
   * - DR-6
     - high
     - An upward kick saturates MZ near Vov_Z / (2 Rz), below the tail current, and VOUT rings.
     - MR2 at four times M6's current density (Vov_Z about 0.3 V by hand); settle_ns is the worse
       of a discharged and a 2.4 V-precharged 1 pF.
     - refbuf run, row settle: 100.6 ns worst (ss_hot, the discharged kick), the upward kick
       83.7 ns there. Schematic run, sat: mz_vov_mv 431 mV (ss_cold) to 625 mV (ff_hot).
   * - DR-7
     - medium
     - pm at ff_hot for a 3 sigma part: Rz moves about 18% and costs about 5 deg.
     - MZ, MR2 and MR1 >= 10 um2 each; own row pm_mismatch.
     - refbuf run, pm_mismatch, 20 samples at ff_hot: 73.40 to 74.17 deg.
   * - DR-8
     - high
     - ugf at ss_hot with a 20 um2 pair: about 4 MHz.
     - Pair W/L 20 (40/2 um); its simulated gm/Id is 9.3, so Cc is 1.5 pF.
     - refbuf run, row ugf: 7.52 MHz at ss_hot.
   * - DR-9
     - medium
     - Settling with a large source resistance: INP recovers through Rs, 100 kOhm adds about 140 ns.
     - The datasheet asks Rs C_INP <= 10 ns (Rs <= 40 kOhm); every bench feeds VIN through 10 kOhm
       of rppd.
     - refbuf run, row settle, which includes INP's recovery: 100.6 ns worst.
   * - DR-10
     - medium
     - Settling from a one-pole estimate ignores the envelope's 0.71 wu decay at 55 deg.
     - Settling is measured in a transient with the real kick.
     - refbuf run, row settle: 61.3 to 100.6 ns.
   * - DR-11
     - medium
     - M6 at L = 2 um puts about 500 fF on N1 and costs about 7 deg.
     - M6 40/1 um; N1 budget 250 fF with 30 fF of wiring, held by own rows.
     - refbuf run, n1_cap 182 to 192 fF and n1_wiring 23.0 fF; pm >= 73.96 deg.
   * - SR-1
     - high
     - PD pulls VZ to AVDD across the replica's two diodes: 120 uA at tt, 166 uA at ff_hot.
     - MSW, a PMOS opened by PD, in series with MR2's drain; own row pd_current; planted fault.
     - refbuf run: pd_current <= 3.1 nA; fault replica_switch_always_on caught (166 uA at ff_hot).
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
     - refbuf run, row model: settle_err_pct 8.08 to 9.54% (limit 15%) at the four corners.
   * - SR-4
     - high
     - A model that wakes at once lets a controller with too short a count pass.
     - The model carries the bias wake time (bias_wake_us, fitted per corner; 1.966 us at ss_hot);
       the ctrl bench runs the model with the whole worst wake, 2.10 us. rtl/refbuf_ctrl.sv counts
       N = 200 cycles at the stated maximum of 50 MHz, N >= 1.5 x 2.10 us x 50 MHz = 158, and the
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
     - Schematic run, row saturation: 116 mV (ss_cold). Measurement tests, Sat cases.
   * - RV-3
     - medium
     - AVSS rejection is only the loop gain, and nothing holds it.
     - Own row avss_rej_100k >= 30 dB, every corner, extracted; 1 MHz printed.
     - refbuf run: 37.6 dB at ss_hot; 1 MHz 17.8 dB there.
   * - RV-4
     - medium
     - N1's budget has no figure, so the extracted margin could pass while the budget is spent.
     - benches/n1_cap.tcl reads N1's wiring from the extracted netlist and adds each device's
       capacitance at N1; own rows n1_cap (<= 250 fF) and n1_wiring (<= 30 fF).
     - refbuf run: 182 to 192 fF, wiring 23.0 fF. ``tclsh tests/test_n1_cap.tcl``: 32 cases.
   * - RV-5
     - low
     - Scripts are Python while the specification prefers Tcl.
     - The measurement tests run under tclsh and tcltest with every case kept; new scripts are Tcl
       where the tool allows; the README names the KLayout scripts and the plot script and why.
     - ``tclsh tests/test_measures.tcl``: 129 cases.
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
       (``build = "make gds"``).
     - refbuf run, faults: caught by pd_current, 166 uA at ff_hot.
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
     - refbuf run, rows ls_default (PD >= 99.98% of AVDD without DVDD, 1 us and 100 us ramps) and
       pd_nodvdd (whole circuit with DVDD at 0, at most 2.8 nA), four corners; fault
       ls_pull_on_run_side fails ls_default.
   * - LR-4
     - medium
     - The ctrl row at tt alone passes a count too short for ss_hot.
     - The own wake row is held to N / (1.5 x 50 MHz) = 2.667 us with N = 200. benches/wake_logic.sp
       wakes the whole circuit (the controller's routed gates at DVDD, the level shifter, the
       reference and the extracted core) at every corner, with a 50 MHz clock through 1 kOhm.
     - refbuf run, row wake: at most 2.098 us (ss_hot); row ready_margin: ready 1.95 us (ss_hot)
       to 2.80 us (ff_hot) after VOUT's last exit from the 0.6 mV band.
   * - LR-5
     - medium
     - A last exit jumps where an overshoot lobe grazes the band; a model replayed into 5 pF moves p2
       by 17%.
     - The model bench replays the kick with the 1 pF left connected (its charge through iload,
       its capacitance on VOUT) and prints the error at 0.3 and 1.2 mV beside the 0.6 mV row.
     - refbuf run, bench model: error at 0.3 / 0.6 / 1.2 mV 9.5 to 13.6 / 8.1 to 9.5 / 7.1 to
       8.3% over the four corners; the neighbours agree, so no lobe grazes the band.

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
