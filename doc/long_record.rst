donau-refbuf long record: SAR ramp on the model
===============================================

1. The record
-------------

The long record converts every code of a 10-bit SAR ramp on the real-number model refbuf_rnm
(model/refbuf_rnm.sv) in Icarus, with the model's parameters fitted to the transistors at the
worst corner, ss_hot, in normal mode. ss_hot has the slowest kick recovery of the normal mode on
the transistors (101.1 ns) and its longest wake. The record is too long for CI and is a make target whose results are kept here,
failures included.

Each of the 1024 conversions takes its input at the middle of its code and runs one 400 ns sample
slot and ten 400 ns bit trials. Two 1 pF kick capacitors take turns, as in benches/conversion.sp.
The idle capacitor is precharged to 2.4 V for a 1 in the code's bit and to AVSS for a 0, then
connected to VOUT through a kit switch with 2 ns edges, and stays connected until the next trial
begins. The switch is the sg13_hv NMOS of benches/kick.sp, reduced to a conductance that is linear
in its overdrive and fitted to its two operating points in the model bench. The model integrates
the switch current as its load current, so the capacitor's charge and its capacitance both act on
VOUT.

The record writes each decision with these quantities:

- the reference error, VOUT 1 ns before the decision less VOUT 1 ns before the first trial,
- the settling time, from the connecting edge to the last exit from +-0.6 mV of that value,
- the decision against VOUT and the decision against the settled VOUT (a flipped decision differs).

The kicks follow the bits of the code that is being converted, not the decisions taken so far. The
two are the same in a conversion that comes out right, which every conversion below does.

2. How it was run
-----------------

``make long_record`` runs the model bench at ss_hot and then the ramp on its fitted parameters:

.. code-block:: sh

   signoff sim signoff/refbuf.toml model --corner ss_hot --out build/long_record/bench
   tclsh model/long_record.tcl build/long_record/bench/spec/model/ss_hot build/long_record/ramp

The results below come from one run of ``make long_record`` on 2026-12-25 at commit 6a87dfc
(refbuf_core extracted, C only, refbuf_ibias as its schematic), pinned to two cores. The model
bench ran in both modes, as its rows model and model_lp ask; the ramp uses the normal mode's
parameters. The make target took 658 s, 574 s of them in the ramp. The table is written by
model/long_record.tcl to build/long_record/ramp/results.rst, and decisions.txt beside it holds
all 10240 decisions.

3. Fitted parameters at ss_hot
------------------------------

The ramp ran on these parameters, printed by the model bench in the run of section 2.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Parameter
     - Value
   * - a0_db
     - 88.48 dB
     - slew_up_vus
     - 12.24 V/us
   * - a2_db
     - 40.62 dB
     - slew_down_vus
     - 12.07 V/us
   * - gbw_mhz
     - 7.755 MHz
     - i6_ua
     - 78.82 uA
   * - p2_mhz
     - 34.06 MHz
     - vos_mv
     - 0.020 mV
   * - zero_mhz
     - none (1e9 MHz: Rz = 1/gm6)
     - bias_wake_us
     - 2.081 us
   * - cc_pf
     - 1.653 pF
     - kick_cap_pf
     - 1.103 pF
   * - cl_pf
     - 5.504 pF
     - switch_0v_ohm / switch_12v_ohm
     - 190.3 / 404.7 Ohm

In the same run the model settled the 1 pF kick in 98.1 ns against the transistors' 101.1 ns, an
error of 3.0% (row model, at most 15%). Its loop crosses at 7.50 MHz with 77.7 deg of margin, the
transistors' figures, which the fit meets by construction.

4. Results
----------

The table below is the record's own output from the run of section 2. Every trial gave the same
figures to the digits shown, so the kick and its recovery do not depend on the bit position in the
model.

.. list-table::
   :header-rows: 1

   * - Trial (bit)
     - Decisions
     - Worst error, V (code)
     - RMS error, V
     - Slowest settling, ns (code)
     - Mean settling, ns
     - Flipped
   * - 0 (b9)
     - 1024
     - -1.16e-13 (0)
     - 1.47e-14
     - 98.1 (0)
     - 87.0
     - 0
   * - 1 (b8)
     - 1024
     - -1.16e-13 (0)
     - 1.47e-14
     - 98.1 (0)
     - 87.0
     - 0
   * - 2 (b7)
     - 1024
     - -1.16e-13 (0)
     - 1.47e-14
     - 98.1 (0)
     - 87.0
     - 0
   * - 3 (b6)
     - 1024
     - -1.16e-13 (0)
     - 1.47e-14
     - 98.1 (0)
     - 87.0
     - 0
   * - 4 (b5)
     - 1024
     - -1.16e-13 (0)
     - 1.47e-14
     - 98.1 (0)
     - 87.0
     - 0
   * - 5 (b4)
     - 1024
     - -1.16e-13 (0)
     - 1.47e-14
     - 98.1 (0)
     - 87.0
     - 0
   * - 6 (b3)
     - 1024
     - -1.16e-13 (0)
     - 1.47e-14
     - 98.1 (0)
     - 87.0
     - 0
   * - 7 (b2)
     - 1024
     - -1.16e-13 (0)
     - 1.47e-14
     - 98.1 (0)
     - 87.0
     - 0
   * - 8 (b1)
     - 1024
     - -1.16e-13 (0)
     - 1.47e-14
     - 98.1 (0)
     - 87.0
     - 0
   * - 9 (b0)
     - 1024
     - -1.16e-13 (0)
     - 2.05e-14
     - 98.1 (0)
     - 87.0
     - 0

All 1024 codes came out equal to their inputs' codes, none was missing, and no decision flipped.
The worst reference error at a decision was 1.16e-13 V, against half an LSB of 0.6 mV. A kick from
a capacitor precharged to AVSS settled in 98.1 ns and one from 2.4 V in 75.9 ns, in each of the
5120 trials of its kind.

5. What the record does not show
--------------------------------

The reference error at the decisions is the numerical floor of the model's double-precision state,
not a settling residue. The model is a two-pole loop with a zero and slew limits, whose error keeps
decaying at the loop's rate for the 300 ns that follow the 0.6 mV band, down to that floor. Slow effects
that the model does not carry are not seen here: the recovery of INP through the source resistance,
a thermal tail, the reference source's own settling, and any charge that the switch injects. The
transistor bench benches/conversion.sp holds those at tt (row conversion).

The model settles the kick 3.0% faster than the transistors at ss_hot (section 3), so the settling
times of section 4 read short by about 3 ns. On the transistors the slower kick takes 101.1 ns,
which still leaves about 300 ns of the 400 ns trial. The record was not run in LP.
