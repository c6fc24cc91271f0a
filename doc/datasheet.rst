donau-refbuf datasheet
======================

1. Description
--------------

donau-refbuf buffers a 1.2 V reference into the capacitor DAC of a 10-bit SAR ADC on IHP SG13G2.
After each bit trial's 1 pF charge kick its output recovers to within 0.6 mV in at most 400 ns, from
a 3.0 to 3.6 V analog supply, -40 to 85 C. A two-stage Miller amplifier in unity gain drives the
CDAC. Its nulling resistor is a triode sg13_hv NMOS whose gate a replica bias sets, so that Rz
tracks 1/gm6 across corners.

The IP has four parts. The analog buffer (spice/refbuf.sp) holds the bias reference refbuf_ibias, a
schematic, and the core refbuf_core, drawn from the kit's PCells by layout/refbuf_core.py and
simulated after extraction. The power-down controller refbuf_ctrl (rtl/refbuf_ctrl.sv) runs on the
1.2 V logic supply DVDD and is placed and routed with the kit's standard cells. The level shifter
refbuf_ls (spice/refbuf_ls.sp) carries the controller's run signal to the buffer's PD pin at AVDD.
The real-number model refbuf_rnm (model/refbuf_rnm.sv) stands in for the buffer in the chip's
simulations.

2. Pins
-------

The IP's pins are listed below. run and PD are internal: the controller's run drives the level
shifter's IN, and its OUT is the buffer's PD.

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
   * - ready
     - refbuf_ctrl
     - out
     - DVDD logic, high = VOUT settled
     - N clock cycles after run rises
   * - run
     - refbuf_ctrl to refbuf_ls IN
     - internal
     - DVDD logic, high = run
     -
   * - PD
     - refbuf_ls OUT to refbuf
     - internal
     - AVDD logic, high = power-down
     - 0 or AVDD

3. Operating conditions
-----------------------

Unless a table says otherwise, VIN is 1.2 V through 10 kOhm of rppd, VOUT carries 5 pF of
cap_cmim, and PD is low. The locked corners are listed below. DVDD is the logic supply of the
controller and the level shifter's input side.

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

Every figure below comes from ``make test`` on 2026-12-25, that is ``signoff run
signoff/refbuf.toml`` (SIGNOFF PASS), with refbuf_core extracted (C only) from build/gds/refbuf_core.gds.
The source column says what was simulated. "extracted" is the extracted core with refbuf_ibias as
its schematic; "schematic" is refbuf_ibias alone; the level shifter is always its schematic, and
"gates" is the controller's routed gate netlist on the kit's standard-cell SPICE, without the
wiring's parasitics. The model's own figures are in section 9, the controller's timing in
section 7.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Source
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - settle_ns (kick), worse of both kicks
     - extracted
     - <= 400
     - 77.1
     - 92.9
     - 100.6
     - 61.3
   * - psrr100k_db (psrr)
     - extracted
     - >= 30
     - 95.5
     - 93.7
     - 92.2
     - 97.4
   * - psrr1m_db (psrr), stretch
     - extracted
     - >= 20
     - 57.8
     - 56.3
     - 55.1
     - 59.5
   * - pm_deg (loop)
     - extracted
     - >= 55
     - 75.49
     - 76.18
     - 77.70
     - 73.96
   * - ugf_mhz (loop)
     - extracted
     - >= 5
     - 9.46
     - 8.43
     - 7.52
     - 11.10
   * - gain_db (loop)
     - extracted
     - >= 66
     - 88.8
     - 90.1
     - 88.5
     - 87.4
   * - idd_ua (power)
     - extracted
     - <= 400 at tt
     - 222
     -
     -
     -
   * - worst_err_mv (conversion)
     - extracted
     - <= 0.6 at tt
     - 0 as printed
     -
     -
     -
   * - ready_us (startup), 1 us / 100 us ramp
     - extracted
     - <= 20
     - 1.37 / 0.00
     - 1.74 / 0.00
     - 2.02 / 0.00
     - 1.11 / 0.00
   * - settle_err_pct (model)
     - model against extracted
     - <= 15
     - 8.67
     - 9.54
     - 8.22
     - 8.08
   * - slew_up_vus (model), own row
     - model fitted to extracted
     - >= 7
     - 12.90
     - 8.69
     - 12.32
     - 19.80
   * - slew_down_vus (model), own row
     - model fitted to extracted
     - >= 7
     - 12.40
     - 8.88
     - 12.01
     - 16.68
   * - avss_rej100k_db (psrr), own row
     - extracted
     - >= 30
     - 39.7
     - 38.7
     - 37.6
     - 41.1
   * - n1_total_ff (n1_cap), own row
     - extracted
     - <= 250
     - 187.3
     - 184.1
     - 182.1
     - 192.2
   * - n1_wiring_ff (n1_cap), own row
     - extracted
     - <= 30
     - 23.0
     - 23.0
     - 23.0
     - 23.0
   * - ready_us (wake), own row
     - extracted
     - <= 2.667
     - 1.52
     - 1.90
     - 2.10
     - 1.23
   * - istart_pct (startup), own row
     - extracted
     - <= 1
     - 2.0e-27 / 2.0e-27
     - 9.7e-37 / 9.7e-37
     - 1.2e-23 / 1.2e-23
     - 2.4e-22 / 2.4e-22
   * - iref_ua (startup), own row
     - extracted
     - 5 to 20
     - 10.08 / 10.08
     - 7.75 / 7.75
     - 10.16 / 10.16
     - 13.23 / 13.23
   * - idd_pd_ua (pdown), own row, in nA
     - extracted
     - <= 1000 nA
     - 0.50
     - 0.15
     - 0.72
     - 3.09
   * - wake_us (ibias), own row
     - schematic
     - <= 10
     - 1.48
     - 1.84
     - 2.07
     - 1.21
   * - compl_pct (ibias_out), own row
     - schematic
     - <= 1
     - 0.0022
     - 0.0022
     - 0.0026
     - 0.0043
   * - ls_delay_ns (ls), own row
     - schematic shifter, extracted core
     - <= 5
     - 1.00
     - 1.44
     - 1.73
     - 0.85
   * - ls_idd_ua (ls), own row
     - schematic shifter, extracted core
     - <= 0.2
     - 0.061
     - 0.062
     - 0.036
     - 0.063
   * - ls_default_pct (ls), own row, 1 us / 100 us ramp
     - schematic shifter, extracted core
     - >= 90
     - 99.99 / 100.00
     - 99.99 / 100.00
     - 99.98 / 100.00
     - 99.99 / 100.00
   * - idd_nodvdd_ua (nodvdd), own row, in nA, 1 us / 100 us ramp
     - gates, shifter, extracted core
     - <= 1000 nA
     - 0.16 / 0.13
     - 0.10 / 0.06
     - 0.32 / 0.26
     - 2.76 / 2.74
   * - ready_margin_us (wake_logic), own row
     - gates, shifter, extracted core
     - >= 0
     - 2.53
     - 2.14
     - 1.95
     - 2.80
   * - failures (ctrl)
     - RTL and model, Icarus
     - 0
     - 0
     -
     -
     -
   * - setup_slack_ns (flow), slow and fast Liberty
     - routed gates
     - >= 0
     - 14.81
     -
     -
     -
   * - hold_slack_ns (flow), slow and fast Liberty
     - routed gates
     - >= 0
     - 0.141
     -
     -
     -
   * - violations (flow)
     - routed gates
     - 0
     - 0
     -
     -
     -

The startup row's ready_us counts from the end of the AVDD ramp. A 0 after the 100 us ramp means
that VOUT and the supply current were already within their bands before the ramp ended. The buffer
is then ready 64 to 81 us after the ramp's start, while AVDD is still rising; the bench prints this
time from the ramp's start as ready_from_start_us (2.11 to 3.02 us after the 1 us ramp, 64.1 to
80.6 us after the 100 us ramp).

The conversion error prints as 0 at the end of every 400 ns trial, since the kick has settled by
about 100 ns. ngspice's ``meas`` keeps about 7 significant digits, so the bench resolves 1 uV at
1.2 V, well under the 0.6 mV limit.

AVSS rejection at 1 MHz is printed but has no row: 21.2, 18.8, 17.8 and 19.8 dB at tt, ss_cold,
ss_hot and ff_hot. The flow's hold slack of 0.141 ns is the fast corner's; at the slow corner it is
0.431 ns.

At tt the extracted core's operating point with PD high does not converge directly, and ngspice
falls back to a transient operating point (signoff notes it for the wake bench). The wake figure
there starts from that powered-down state.

5. Mismatch
-----------

The offset and phase-margin rows draw fixed-seed mismatch samples in the same run.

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
     - mean -0.53 mV, sigma 1.61 mV, mean +- 3 sigma -5.37 to +4.31 mV
     - within +-9 mV
   * - pm_mismatch (pm_deg), own row
     - 20
     - ff_hot
     - 73.40 to 74.17 deg
     - >= 55 in every sample

6. Schematic against extracted
------------------------------

The same benches were run on the schematic netlists (no wire loads) with
`signoff sim signoff/refbuf.toml kick loop psrr --corner tt,ss_cold,ss_hot,ff_hot --schematic
--samples 0`, 2026-12-25. The layout costs at most 0.2 deg of phase margin and 0.3% of UGF,
against targets of 3 deg and 10%.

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
     - 77.5
     - 93.3
     - 101.0
     - 61.5
   * - settle_ns
     - extracted
     - 77.1
     - 92.9
     - 100.6
     - 61.3
   * - pm_deg
     - schematic
     - 75.66
     - 76.38
     - 77.90
     - 74.10
   * - pm_deg
     - extracted
     - 75.49
     - 76.18
     - 77.70
     - 73.96
   * - ugf_mhz
     - schematic
     - 9.487
     - 8.452
     - 7.540
     - 11.133
   * - ugf_mhz
     - extracted
     - 9.464
     - 8.432
     - 7.523
     - 11.105
   * - psrr100k_db
     - schematic
     - 95.9
     - 94.1
     - 92.6
     - 97.8
   * - psrr100k_db
     - extracted
     - 95.5
     - 93.7
     - 92.2
     - 97.4

N1, the first stage's output, carries 23.0 fF of extracted wiring (budget 30 fF) and 182 to 192 fF
in all (budget 250 fF), most of it M6's gate (128 fF at tt). The whole core's extracted wiring
capacitance (refbuf_core.wiring_fF) is 593 fF.

7. Power-down controller
------------------------

refbuf_ctrl sequences the buffer's wake-up. A two-flop synchroniser takes en into the clock domain,
and run rises at the second rising clock edge after en. A counter then counts N clock cycles and
raises ready. While en or rst_n is low, the synchroniser and the counter are cleared at once, run
and ready are low, and the level shifter holds the buffer in power-down. A glitch on en therefore
restarts the whole wake. run is low out of reset.

The count must cover the slowest wake with margin at the fastest clock:

    N >= 1.5 x t_wake x f_clk

t_wake is the worst wake.ready_us of the extracted buffer, 2.10 us at ss_hot (section 4), and
f_clk is the stated maximum clock, 50 MHz. This asks for N >= 158, and N = 200 is used. The
project's wake row is held to N / (1.5 x 50 MHz) = 2.667 us, so a slower wake fails the sign-off
before it can outrun the count. At a slower clock the count lasts longer and the margin grows.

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
     - N = 200 clock cycles (4.0 us)
     - ctrl bench; whole-circuit wake
   * - en rise to ready rise
     - 4.02 us
     - wake_logic bench, every corner
   * - en or rst_n low to run and ready low
     - asynchronous clear; the RTL bench checks run and ready low 1 ns after it
     - ctrl bench
   * - en low pulse that restarts the wake
     - 3 ns in the bench (any pulse that clears the synchroniser restarts it)
     - ctrl bench, cases "glitch once ready" and "glitch mid-count"

The ctrl bench (benches/ctrl.tcl with benches/ctrl_tb.sv, Icarus) runs the RTL around two instances
of the model, one woken by run and one awake from the start as the settled value. It starts with
rst_n and en unknown, then checks reset with en unknown, a wake, en dropped mid-count, a 3 ns glitch
on en once ready and mid-count, and reset mid-count, all at 50 MHz. It fails on a ready that rises
before the model's VOUT is within 0.6 mV of its settled value, on a run or ready at a wrong clock
edge, and on any unknown output once reset is applied. The model's wake in this bench is the whole
worst wake of the transistors, 2.10 us, so its VOUT settles later than the extracted buffer's at
any corner.

The controller is synthesised and routed by the kit's stock OpenROAD flow (flow/flow.tcl, platform
ihp-sg13g2, slow and fast Liberty corners, 5% derate). ``make flow``, 2026-12-25, gave the
figures below; the kit's KLayout DRC was run on the routed GDS without the global density rules,
which judge a chip after its fill and were not run on this block.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells (synthesis, before buffering and fill)
     - 51 cells, 947 um2, 11 flip-flops
   * - cells in the routed gate netlist (fill left out)
     - 62
   * - worst setup slack, slow / fast
     - 14.81 / 15.41 ns
   * - worst hold slack, slow / fast
     - 0.431 / 0.141 ns
   * - routing and DRC violations left
     - 0

8. Level shifter and supply order
---------------------------------

refbuf_ls turns run at DVDD into PD at AVDD, with PD high while run is low. A low input means
either "off" or "no DVDD", and both give power-down. The input pair (sg13_hv NMOS, gates at DVDD)
sets a cross-coupled PMOS latch. While DVDD is absent, three long PMOS devices in series pull the
latch's power-down side up from AVDD, and the latch holds power-down with no static current. The
pull is overridden by the input while running, where it draws about 60 nA. Its figures at the four
corners are in section 4, rows ls_delay, ls_idd and ls_default.

The same bench was run at seven crossings of the ranges outside the locked corners
(``signoff sim benches/crossings.toml ls nodvdd``, 2026-12-25, corners of benches/crossings.toml).
The slowest edge took 2.12 ns and the largest static current was 0.093 uA, both at ss, -40 C,
AVDD 3.6 V and DVDD 1.08 V, where the ratio of the two supplies is largest. PD stayed at 99.98% of
AVDD or more without DVDD, and the whole circuit drew at most 2.8 nA with DVDD at 0.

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
       whole circuit draws at most 2.8 nA and VOUT stays at 0 V
     - nodvdd and ls benches, four corners and seven crossings
   * - DVDD lost while running
     - PD back at 100% of AVDD within 10 us
     - ls bench, four corners
   * - both up, then en
     - normal wake; VOUT settles 1.22 to 2.07 us after en and ready rises 4.02 us after en, 1.95 us
       or more after VOUT
     - wake_logic bench, four corners

Two further orders are not simulated by any bench in the repository, so this datasheet gives no
figure for them: DVDD first with run low and AVDD ramping afterwards, and AVDD rising after en, which
is not allowed: the controller counts from en, so ready may then rise before VOUT has settled.

While DVDD itself ramps slowly with run high, the shifter leaves power-down as DVDD passes 0.75 V
(ff_hot) to 0.90 V (ss_cold) and returns to it below 0.32 to 0.61 V. Near the switching point it
draws 0.2 to 0.45 mA from AVDD for a short time. In use run is low until rst_n is released, after
DVDD is up, so this does not occur.

9. Real-number model
--------------------

refbuf_rnm is a real-number SystemVerilog model of the buffer for the chip's simulations (Icarus).
Its ports are real ``vin`` (V), real ``iload`` (the current drawn from VOUT by the CDAC, A, positive
out of VOUT), logic ``pd`` (high or unknown = power-down) and real ``vout`` (V). It steps every
0.1 ns.

The model is the two-stage amplifier itself, reduced to its elements:

- The first stage steers its tail current, i1 = I_tail tanh(gm1 vd / I_tail), with I_tail = SR Cc
  in each direction, so its slew rate is I_tail / Cc.
- N1 has no capacitance of its own, and Cc with the nulling resistor Rz couples it to VOUT, so the
  zero lies at 1 / (2 pi Cc (Rz - 1/gm6)).
- The second stage is M6 in square law at I6 with output conductance go into CL, and ``iload``
  is drawn from the same node.

The elements come from the fitted figures: gm1 = 2 pi GBW Cc, gm6 = 2 pi p2 CL, A2 = gm6 / go and
A0 = gm1 gm6 / (g1 go), where g1 is N1's conductance to AVSS. The slew parameters are trimmed
until the model's own VIN step shows the transistors' slopes, so they lie above the slopes that the
step measures. The offset is added to vin. When pd falls, the amplifier stays off for
bias_wake_us while VOUT floats on CL, and then runs from the state it finds. In power-down VOUT is
pulled to AVSS through 100 kOhm.

The model bench (benches/model.tcl, a command bench) fits these parameters at each corner from the
extracted buffer: the loop's gain and phase up to twice the crossing, a VIN step from 1.2 to 0.7 V
and back for the slew rates, and the wake after PD falls. It then replays the kick bench's 1 pF kick
on the model, with the kick capacitor's charge through ``iload`` and its capacitance left on VOUT,
and compares the settling time with the transistors' at the same corner. The table below gives the
fitted parameters and the agreement at each corner, from the run of section 4.

.. list-table::
   :header-rows: 1

   * - Parameter or figure (printed name)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - loop DC gain A0, dB (a0_db)
     - 89.3
     - 90.5
     - 88.9
     - 87.9
   * - second-stage gain A2, dB (a2_db)
     - 40.8
     - 40.9
     - 40.6
     - 40.5
   * - GBW, MHz (gbw_mhz)
     - 9.57
     - 8.55
     - 7.59
     - 11.22
   * - second pole p2, MHz (p2_mhz)
     - 31.6
     - 27.0
     - 25.5
     - 37.4
   * - zero, MHz (zero_mhz)
     - 443
     - 169
     - 125
     - -879
   * - Cc, pF (cc_pf)
     - 1.503
     - 1.652
     - 1.653
     - 1.353
   * - CL, pF (cl_pf)
     - 4.334
     - 4.764
     - 4.751
     - 3.928
   * - slew limit rising, V/us (slew_up_vus)
     - 12.90
     - 8.69
     - 12.32
     - 19.80
   * - slew limit falling, V/us (slew_down_vus)
     - 12.40
     - 8.88
     - 12.01
     - 16.68
   * - second-stage current I6, uA (i6_ua)
     - 120.9
     - 93.0
     - 122.0
     - 158.7
   * - offset, nominal, mV (vos_mv)
     - 0.0027
     - -0.0035
     - 0.0194
     - 0.0002
   * - bias wake-up after PD falls, us (bias_wake_us)
     - 1.401
     - 1.730
     - 1.966
     - 1.149
   * - rms residual of the loop fit (fit_rms)
     - 0.025
     - 0.023
     - 0.023
     - 0.028
   * - model loop UGF, MHz (ugf_mhz)
     - 9.11
     - 8.12
     - 7.24
     - 10.68
   * - model loop phase margin, deg (pm_deg)
     - 75.3
     - 76.2
     - 77.6
     - 73.5
   * - transistors, VIN step slope rising, V/us (transistor_slew_up_vus)
     - 11.41
     - 8.15
     - 10.17
     - 16.03
   * - transistors, VIN step slope falling, V/us (transistor_slew_down_vus)
     - 11.23
     - 8.42
     - 10.10
     - 14.57
   * - transistors, kick settling, ns (transistor_settle_ns)
     - 77.3
     - 93.1
     - 100.8
     - 61.3
   * - model, kick settling, ns (model_settle_ns)
     - 70.6
     - 84.2
     - 92.5
     - 56.4
   * - settling error at 0.3 mV, % (settle_err_03_pct)
     - 9.80
     - 10.82
     - 9.52
     - 13.61
   * - settling error at 0.6 mV, % (row model) (settle_err_pct)
     - 8.67
     - 9.54
     - 8.22
     - 8.08
   * - settling error at 1.2 mV, % (settle_err_12_pct)
     - 7.60
     - 8.33
     - 7.11
     - 7.38
   * - transistors, wake, us (transistor_wake_us)
     - 1.537
     - 1.917
     - 2.132
     - 1.258
   * - model, wake, us (wake_us)
     - 1.537
     - 1.917
     - 2.132
     - 1.258

The model settles the kick 7 to 10% earlier than the transistors at every corner, and the errors
at the 0.3 and 1.2 mV bands lie on either side of the row's, so no overshoot lobe grazes the 0.6 mV
band. Cc is not fitted: it is the cap_cmim of Cc's drawn size as the loop deck measures it at the
corner (1.50 pF at tt, 1.65 pF with wcs passives). CL starts from the measured load and is fitted
with the loop's other parameters; it ends 3.9 to 4.8 pF, below the 5 pF that VOUT carries, so the
model's CL is a fitted figure and not the physical load. The loop is fitted up to twice its crossing, so a zero above about 100 MHz is weakly
determined by it; at ff_hot the fit puts the zero at 879 MHz on the other side of the axis, which
changes the loop in the fitted range by less than the fit's residual. The model's nominal offset
is the systematic one; an offset of the mismatch spread in section 5 is set through the parameter
vos_mv. The transistors' wake in the model bench, 2.132 us at ss_hot, reads the crossing at a
sample and lies 0.034 us above the wake bench's 2.098 us.

10. Long record on the model
----------------------------

``make long_record`` (outside CI) converts every code of a 10-bit SAR ramp on the model, with the
parameters fitted at ss_hot, two 1 pF kick capacitors taking turns as in the conversion bench, and
the reference error read 1 ns before each of the 10240 decisions. Its run of 2026-12-25 converted
all 1024 codes correctly, with no decision flipped against the settled VOUT. The worst reference
error at a decision was 9.4e-13 V, the numerical floor of the model, and the slowest kick settled in
92.6 ns. The model carries no slow tail (the recovery of INP through the source resistance, a
thermal tail, switch charge injection), so the record does not show one; the conversion row holds
those on the transistors at tt. The whole record is in the document "donau-refbuf long record:
SAR ramp on the model", sections 2 to 5.

11. Layout
----------

The core measures 180 x 89 um (16,094 um2 by signoff's area figure) and is drawn by
layout/refbuf_core.py from the kit's SG13_dev PCells. From the bottom, the rows hold the NMOS
devices on a substrate tie strip, a routing channel, the input pair in its own well on S, a second
channel and the PMOS devices between two well tie strips; Cc sits to the right, the decoupling caps
on the left. The pair is drawn on a common centroid in one row (dummy, M1, M2, M2, M1, dummy), the
mirror load interdigitated with dummies (dummy, M3, M4, M4, M3, dummy), with M6, MZ, MR2 and MR1
beside them.

``signoff run signoff/refbuf_core.toml``, 2026-12-25: DRC clean in the kit's deck, LVS match (41
devices, 23 nets), extraction, and loop_core (the core alone, IREF from a 10 uA source through 10
kOhm of rppd) with pm 74.6 deg at ff_hot, the least of the four corners. The project's own measure
(``make rules``, layout/rule_check.py) finds no LU.b violation, the farthest N+ point 11.6 um from a
substrate tie, and no space beside a wide line under its limit.

.. image:: plots/layout.png
   :alt: drawn core

Made by ``make plots`` (layout/plot_core.py) from the GDS of the same day.

12. The bias reference alone (refbuf_ibias)
-------------------------------------------

The reference is a beta multiplier, K = 4, with R0 rppd 2/74 um (about 9.6 kOhm), so that
I = 1/(2 beta1 R0^2) and gm(MN1) = 1/R0. Both branches are cascoded with resistor-biased cascode
gates. The start-up device XMSU fires while NB is low and is reverse-biased once the reference
runs. Bench ibias drives IREF into an NMOS diode after a 1 us AVDD ramp, holds PD high for 10 us and
releases it; ibias_out sweeps the IREF pin from 0.6 to 1.9 V and steps AVDD. The table is from the
run of section 4, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - IREF (uA)
     - 10.08
     - 7.75
     - 10.16
     - 13.23
   * - ready after the ramp (us)
     - 1.34
     - 1.71
     - 1.97
     - 1.08
   * - restart after PD (us)
     - 1.48
     - 1.84
     - 2.07
     - 1.21
   * - AVDD current in PD (nA)
     - 0.67
     - 0.43
     - 0.82
     - 1.48
   * - IREF change per volt of AVDD, DC / 100 kHz (%/V)
     - 0.10 / 0.91
     - 0.12 / 1.20
     - 0.07 / 0.92
     - 0.16 / 0.70

13. Plots
---------

These plots were made by ``make plots`` (doc/plots/make_plots.py and layout/plot_core.py),
2026-12-25, from benches kick, loop and psrr at the four locked corners and offset's 40 samples at
tt, with the core extracted.

.. image:: plots/kick.png
   :alt: kick recovery

.. image:: plots/loop.png
   :alt: loop gain and phase

.. image:: plots/psrr.png
   :alt: supply rejection against frequency

.. image:: plots/offset.png
   :alt: offset histogram

The layout plot is in section 11.

14. Sizes and sensitivities
---------------------------

The hand analysis below was checked against the tt runs.

- UGF = gm1 / (2 pi Cc): gm1 93 uS at 10 uA a side (simulated), Cc 1.5 pF: 9.9 MHz by hand, 9.46 MHz
  simulated. Cc +10% lowers UGF by 9%; with Cc = 2 pF the ideal-current runs gave 5.5 MHz at ss_hot.
- Second pole p2 = gm6 / CL: gm6 0.92 mS (simulated), CL 5 pF: 29 MHz. Rz = 1/(uCox (W/L)Z Vov,Z)
  puts the zero on p2 at Rz gm6 = 1 + CL/Cc = 4.3. (W/L)Z 3.3 is a simulated choice. In design-time
  runs of the core with an ideal 10 uA in place of refbuf_ibias (not part of CI), (W/L)Z 4.0 lowered
  the margin at tt by 3.8 deg and 2.7 raised it by 4.6 deg, with UGF moving by under 5%.
- The third pole p3 = 1 / (2 pi Rz C1), with Rz near 4.7 kOhm and C1 = N1's 187 fF, lies near
  180 MHz at tt by hand, which is why the extracted margin stays within 0.2 deg of the schematic's.
- MZ's overdrive VGS - VT is 431 mV at ss_cold and 625 mV at ff_hot (`signoff run
  signoff/refbuf_schematic.toml`, sat bench, same day), above the 0.3 V that keeps MZ from
  saturating on a kick. The least saturation margin of the signal-path MOS is 116 mV (ss_cold).
- Supply current 222 uA at tt: reference about 31 uA (with the 10 uA IREF it sources), the core's two
  PMOS bias branches 20 uA, tail 20 uA, replica 30 uA, second stage 120 uA (design split).

15. Open items
--------------

signoff/pending lists two rows, both of signoff/refbuf_core.toml. The own checks of the kit rules
LU.b and the wide-metal spacing are a command bench that reads the GDS, and signoff refuses a
command bench that does not read its netlist, so both rows stand open with a reason that starts
with 'tool:'. ``make rules`` (layout/rule_check.py) runs them in CI instead and fails unless both
counts are 0; they are 0 on the drawn core (section 11). Nothing of the specification is left
unbuilt.
