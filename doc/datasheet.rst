donau-refbuf datasheet
======================

1. Description
--------------

donau-refbuf buffers a 1.2 V reference into the capacitor DAC of a 10-bit SAR ADC on IHP SG13G2. A
two-stage Miller amplifier in unity gain drives the CDAC; its nulling resistor is a triode sg13_hv
NMOS whose gate a replica bias sets, so that Rz tracks 1/gm6 across corners. The core
(refbuf_core) is drawn from the kit's PCells by layout/refbuf_core.py and simulated after
extraction; the bias reference (refbuf_ibias) is a schematic. Top netlist spice/refbuf.sp
(``refbuf VIN VOUT PD AVDD AVSS``).

2. Pins
-------

The buffer has five pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Type
     - Range
   * - VIN
     - in
     - analog, a MOS gate
     - 1.2 V; source resistance Rs with Rs C_INP <= 10 ns, so Rs <= 40 kOhm (benches use 10 kOhm of rppd)
   * - VOUT
     - out
     - analog
     - 1.2 V into the CDAC, 5 pF nominal load, 1 pF kicks
   * - PD
     - in
     - AVDD-level logic, high = power-down
     - 0 or AVDD, 2 ns edges in the benches
   * - AVDD
     - supply
     - 
     - 3.0 to 3.6 V
   * - AVSS
     - ground
     - 
     - 0 V


3. Operating conditions
-----------------------

Unless a table says otherwise, VIN is 1.2 V through 10 kOhm of rppd, VOUT carries 5 pF of
cap_cmim, and PD is low. The locked corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - AVDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - ss_hot
     - ss
     - 3.0 V
     - 85 C
     - wcs
   * - ff_hot
     - ff
     - 3.6 V
     - 85 C
     - bcs


4. Figures by corner
--------------------

Every figure below comes from ``signoff run signoff/refbuf.toml``, 2026-12-25, with refbuf_core
extracted (C only) from build/gds/refbuf_core.gds and refbuf_ibias as its schematic. No figure
comes from a model yet.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - settle_ns (kick), worse of both kicks
     - <= 400
     - 77.1
     - 92.9
     - 100.6
     - 61.3
   * - gain_db (loop)
     - >= 66
     - 88.8
     - 90.1
     - 88.5
     - 87.4
   * - ugf_mhz (loop)
     - >= 5
     - 9.46
     - 8.43
     - 7.52
     - 11.10
   * - pm_deg (loop)
     - >= 55
     - 75.49
     - 76.18
     - 77.70
     - 73.96
   * - psrr100k_db (psrr)
     - >= 30
     - 95.5
     - 93.7
     - 92.2
     - 97.4
   * - psrr1m_db (psrr), stretch
     - >= 20
     - 57.8
     - 56.3
     - 55.1
     - 59.5
   * - avss_rej100k_db (psrr), own row
     - >= 30
     - 39.7
     - 38.7
     - 37.6
     - 41.1
   * - avss_rej1m_db (psrr), printed
     - 
     - 19.8
     - 18.8
     - 17.8
     - 21.2
   * - n1_total_ff (n1_cap), own row
     - <= 250
     - 187.3
     - 184.1
     - 182.1
     - 192.2
   * - n1_wiring_ff (n1_cap), own row
     - <= 30
     - 23.0
     - 23.0
     - 23.0
     - 23.0
   * - idd_ua (power)
     - <= 400 at tt
     - 222
     - 
     - 
     - 
   * - worst_err_mv (conversion)
     - <= 0.6 at tt
     - 0 as printed
     - 
     - 
     - 
   * - ready_us (startup), 1 us / 100 us ramp
     - <= 20
     - 1.37 / 0
     - 1.74 / 0
     - 2.02 / 0
     - 1.11 / 0
   * - ready_from_start_us (startup), 1 us / 100 us ramp
     - 
     - 2.37 / 69.8
     - 2.74 / 77.7
     - 3.02 / 80.6
     - 2.11 / 64.1
   * - ready_us (wake), own row
     - <= 10
     - 1.52
     - 1.90
     - 2.10
     - 1.23
   * - iref_ua (startup), own row
     - 5 to 20
     - 10.08
     - 7.75
     - 10.16
     - 13.23
   * - istart_pct (startup), own row
     - <= 1
     - 2e-27
     - 1e-36
     - 1e-23
     - 2e-22
   * - idd_pd_ua (pdown), own row
     - <= 1
     - 0.0005
     - 0.0002
     - 0.0007
     - 0.0031
   * - wake_us (ibias), own row
     - <= 10
     - 1.48
     - 1.84
     - 2.07
     - 1.21
   * - compl_pct (ibias_out), own row
     - <= 1
     - 0.002
     - 0.002
     - 0.003
     - 0.004


The startup row's ready_us counts from the end of the AVDD ramp. A 0 after the 100 us ramp means
that VOUT and the supply current were already within their bands before the ramp ended: the
buffer is ready 64 to 81 us after the ramp's start, while AVDD is still rising. ready_from_start_us
gives that time from the ramp's start.

The conversion error prints as 0 at the end of every 400 ns trial, since the kick has settled by
about 100 ns. ngspice's ``meas`` keeps about 7 significant digits, so the bench resolves 1 uV at
1.2 V, well under the 0.6 mV limit.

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

7. Layout
---------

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

8. The bias reference alone (refbuf_ibias)
------------------------------------------

The reference is a beta multiplier, K = 4, with R0 rppd 2/74 um (about 9.6 kOhm), so that
I = 1/(2 beta1 R0^2) and gm(MN1) = 1/R0. Both branches are cascoded with resistor-biased cascode
gates. The start-up device XMSU fires while NB is low and is reverse-biased once the reference
runs. Bench ibias drives IREF into an NMOS diode after a 1 us AVDD ramp, holds PD high for 10 us and
releases it; ibias_out sweeps the IREF pin from 0.6 to 1.9 V and steps AVDD. The table is from the
same run as section 4, on the schematic.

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


9. Plots
--------

These plots were made by ``make plots`` (doc/plots/make_plots.py), 2026-12-25, from benches kick and
loop at the four locked corners with the core extracted.

.. image:: plots/kick.png
   :alt: kick recovery

.. image:: plots/loop.png
   :alt: loop gain

10. Sizes and sensitivities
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

11. Not built yet
-----------------

The real-number model, the power-down controller with its flow, the level shifter and the whole
circuit waking with its logic are not built yet; signoff/pending lists them with the rows model,
ctrl, setup_slack, hold_slack and route_violations.
