# donau-refbuf

donau-refbuf is the reference buffer for the 10-bit SAR ADC of a mixed-signal microcontroller on
IHP SG13G2. It buffers a 1.2 V reference into the ADC's capacitor DAC and, after each bit trial's
1 pF charge kick, brings its output back to within 0.6 mV (half an LSB) in at most 400 ns, from a
3.0 to 3.6 V analog supply, -40 to 85 C, on sg13_hv MOS, rppd and cap_cmim. It is a two-stage
Miller amplifier closed in unity gain. Its compensation uses a triode sg13_hv NMOS as the nulling
resistor, whose gate a replica bias sets so that Rz tracks 1/gm of the second stage across corners.
The core is drawn from the kit's PCells by a script and simulated after extraction; the bias
reference is a schematic. A power-down controller on the 1.2 V logic supply, placed and routed with
the kit's standard cells, wakes the buffer through a level shifter and raises ready once VOUT has
settled, and a real-number SystemVerilog model stands in for the buffer in chip simulations.

## Block diagram

```
AVDD ──┬───────────────────────┬──────────────────────────────────────────┐
       │                       │ refbuf_core (drawn, extracted)           │
┌──────┴───────┐ IREF 10 uA ┌──┴───────────────┐ TAIL 20 uA, LOAD 120 uA,  │
│ refbuf_ibias │───────────▶│ refbuf_mirrors   │ REP 30 uA (VBP, VBPC      │
│ beta mult.,  │            │ cascoded         │ decoupled to AVDD)        │
│ rppd R0,     │            └──┬──────┬────┬───┘                           │
│ start-up, PD │               │TAIL  │REP │LOAD                           │
└──────┬───────┘               ▼      ▼    │                               │
       │ PD        ┌─────────────────┐ ┌───┴──────────────┐                │
VIN ─[Rs]─────────▶│ INP refbuf_amp  │ │ refbuf_replica   │                │
       │    FB ───▶│ INM  M1..M4 ─N1─┼─│ VZ = V(N1)+VGS   │                │
       │    │      │      M6 ────────┼─┼──────────┬───────┼────────────────┼──▶ VOUT
       │    │      └─────────────────┘ └──────────┼───────┘                │   5 pF CDAC
       │    │        N1 ── MZ (triode, gate VZ) ── X ── Cc 1.5 pF ── VOUT (refbuf_comp)
       │    └──── FB tied to VOUT in refbuf.sp (unity gain)               │
AVSS ──┴──────────────────────────────────────────────────────────────────┘
```

```
            DVDD 1.2 V                          AVDD 3.3 V
clk ───▶┌─────────────────┐ run  ┌──────────────┐ PD  ┌─────────────┐
rst_n ─▶│ refbuf_ctrl     │─────▶│ refbuf_ls    │────▶│ refbuf      │──▶ VOUT
en ────▶│ sync, count N   │      │ PD when run  │     │ (above)     │
ready ◀─│ = 200 at 50 MHz │      │ low or DVDD  │     └─────────────┘
        └─────────────────┘      │ absent       │
                                 └──────────────┘
```

| Block | File | What it does |
|---|---|---|
| refbuf_ibias | spice/refbuf_ibias.sp | beta multiplier (K = 4, R0 rppd about 9.6 kOhm), cascoded, start-up, PD; sources IREF |
| refbuf_mirrors | spice/refbuf_mirrors.sp | NMOS reference stack, wide-swing PMOS cascode bias; tail, M7 load and replica currents |
| refbuf_amp | spice/refbuf_amp.sp | PMOS pair 40/2 um, NMOS mirror load 9/3 um, NMOS second stage M6 40/1 um |
| refbuf_comp | spice/refbuf_comp.sp | Cc 1.5 pF cap_cmim (bottom plate on VOUT), triode nulling device MZ 6.6/2 um |
| refbuf_replica | spice/refbuf_replica.sp | MR2 on a replica of M6 sets VZ, so Rz gm6 = sqrt((W/L)6 (W/L)R2 I6/IR)/(W/L)Z |
| refbuf_core | spice/refbuf_core.sp, layout/refbuf_core.py | the four blocks above, PD inverter, VOUT pull-down; drawn |
| refbuf | spice/refbuf.sp | top: ibias and core, FB tied to VOUT |
| refbuf_ls | spice/refbuf_ls.sp | level shifter, run at DVDD to PD at AVDD; power-down while DVDD is absent |
| refbuf_ctrl | rtl/refbuf_ctrl.sv, flow/ | two-flop synchroniser on en, run, a count of N = 200, ready; routed by the kit's OpenROAD flow |
| refbuf_rnm | model/refbuf_rnm.sv | real-number model: two poles and a zero, slew limits, offset, bias wake; charge input iload |

Every netlist is hand-written SPICE. The layout script places the kit's PCells and draws each wire
by name: the input pair on a common centroid (dummy, M1, M2, M2, M1, dummy), the mirror load
interdigitated with dummies, M6 beside it, then MZ, MR2 and MR1 next to Cc.

![drawn core](doc/plots/layout.png)

## Results

Run: `make test`, 2026-12-25, that is `signoff run signoff/refbuf.toml` (SIGNOFF PASS) with
refbuf_core **extracted** (C only, from build/gds/refbuf_core.gds), refbuf_ibias and refbuf_ls as
their schematics, and the controller as its routed gate netlist where the whole circuit wakes.
Worst of the four locked corners (tt 3.3 V 27 C; ss_cold 3.0 V -40 C wcs; ss_hot 3.0 V 85 C wcs;
ff_hot 3.6 V 85 C bcs).

| Row | Limit | Worst (corner) | Source | Status |
|---|---|---|---|---|
| settle: kick recovery to 0.6 mV | <= 400 ns | 100.6 ns (ss_hot) | extracted | met |
| psrr_100k | >= 30 dB | 92.2 dB (ss_hot) | extracted | met |
| pm, 5 pF | >= 55 deg | 73.96 deg (ff_hot) | extracted | met |
| ugf, 5 pF | >= 5 MHz | 7.52 MHz (ss_hot) | extracted | met |
| gain | >= 66 dB | 87.4 dB (ff_hot) | extracted | met |
| offset, mean +- 3 sigma, 40 samples | within +-9 mV | -5.37 to +4.31 mV (tt) | extracted | met |
| power at 3.3 V, 27 C | <= 400 uA | 222 uA (tt) | extracted | met |
| psrr_1m (stretch) | >= 20 dB | 55.1 dB (ss_hot) | extracted | met |
| conversion, ten 400 ns trials | <= 0.6 mV | 0 mV as printed (tt) | extracted | met |
| startup, ramps 1 us and 100 us | <= 20 us | 2.02 us (ss_hot, 1 us ramp) | extracted | met |
| model: settling against the transistors | <= 15% | 9.54% (ss_cold) | model against extracted | met |
| ctrl: failed checks of the controller's bench | 0 | 0 | RTL and model | met |
| setup_slack, slow and fast Liberty, 5% derate | >= 0 ns | 14.81 ns | routed gates | met |
| hold_slack | >= 0 ns | 0.141 ns (fast) | routed gates | met |
| route_violations | 0 | 0 | routed gates | met |

The drawn core costs little against its schematic (the same netlists without wire loads, run
`signoff sim signoff/refbuf.toml kick loop psrr --schematic --samples 0`, 2026-12-25):

| Figure | Schematic, worst | Extracted, worst | Run |
|---|---|---|---|
| settle_ns | 101.0 (ss_hot) | 100.6 (ss_hot) | kick, four corners |
| pm_deg | 74.10 (ff_hot) | 73.96 (ff_hot) | loop, four corners |
| ugf_mhz | 7.54 (ss_hot) | 7.52 (ss_hot) | loop, four corners |
| psrr100k_db | 92.6 (ss_hot) | 92.2 (ss_hot) | psrr, four corners |
| N1 capacitance, fF | | 182 to 192 total, 23.0 wiring | n1_cap, four corners |
| refbuf_core.wiring_fF | | 593 | pex of signoff/refbuf_core.toml |

The project's own rows (same run): AVSS rejection at 100 kHz >= 37.6 dB (ss_hot); pm in 20
mismatch samples at ff_hot >= 73.4 deg; N1 total <= 192 fF (budget 250) and wiring 23.0 fF (budget
30); wake after PD <= 2.10 us (ss_hot), held to N / (1.5 x 50 MHz) = 2.667 us; start-up device
current <= 3e-22 % of IREF; IREF 7.75 to 13.2 uA; power-down current <= 3.1 nA (ff_hot); the
reference alone restarts in <= 2.07 us; IREF moves <= 0.005% over its pin range; the model's
fitted slew rates >= 8.69 V/us (ss_cold); level shifter delay <= 1.73 ns, static current
<= 0.064 uA, PD >= 99.98% of AVDD without DVDD; whole circuit with DVDD at 0 <= 2.8 nA; whole
circuit waking under its gates: ready 1.95 us (ss_hot) or more after VOUT is within 0.6 mV. Four
planted faults (two in circuits, one in the level shifter, one in the logic) are each caught, and
the layout fault of signoff/refbuf_core.toml fails its LVS. On the schematic
(signoff/refbuf_schematic.toml): saturation margin of every signal-path MOS >= 116 mV (ss_cold). On
the drawn core (signoff/refbuf_core.toml): DRC clean, LVS match, loop_core pm >= 74.6 deg
(ff_hot); LU.b and wide-line spaces 0 by the project's own script. Per-corner figures, the model's
parameters and the controller's timing: doc/datasheet.rst. What is not met: signoff/pending.

## Tools and commands

The project needs **signoff**, its tested sign-off command (`signoff help`), ngspice 45, KLayout
with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD-flow-scripts in $FLOW_HOME (platform ihp-sg13g2), tclsh with tcltest, and a Python
($PYTHON_EXE) that imports klayout and numpy. Only a run whose last line is `SIGNOFF PASS` is
signed off. signoff/refbuf.toml and signoff/refbuf_schematic.toml end `SIGNOFF PASS`;
signoff/refbuf_core.toml ends `SIGNOFF OPEN` (not signed off), because signoff refuses the command
bench of the own rule check, so its rows lu_b and wide_space stand in signoff/pending with a reason
that starts with 'tool:'. `make rules` runs that check in CI instead and fails unless both counts are
0.

- Test (what CI runs, `.ci/run`): `make test`. It runs the measurement, rule, flow, controller and
  model tests, builds the GDS from the layout script and runs the own rule check of the drawn
  core, prints the pending list, runs the controller's flow (`make flow`), then runs `signoff run`
  on each configuration in signoff/. In the main checkout it took 18 min 57 s on 8 cores
  (2026-12-25); the whole-circuit wake, about 10 min a corner, sets the time.
- Main figures at tt: `make` (kick and loop); one bench at one corner:
  `make sim BENCH=psrr CORNER=ss_hot`.
- Other targets: `make gds`, `make rules`, `make flow`, `make corners`, `make crossings` (outside
  CI, results in doc/crossings.rst), `make long_record` (outside CI, about 12 min, results in
  doc/long_record.rst), `make plots` (needs matplotlib: `python3 -m pip install matplotlib`).

Scripts are Tcl except where a tool's own interface is another language:
layout/refbuf_core.py, layout/plot_core.py, layout/rule_check.py and tests/cases/rule_layouts.py
are KLayout Python, since KLayout's layout interface is Python; doc/plots/make_plots.py is Python
because it plots with matplotlib. The flow's settings (flow/config.mk) are a Makefile fragment,
since that is how the OpenROAD flow takes a design.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | the analog blocks and the level shifter, hand-written SPICE |
| layout/ | the core's layout script, its plot and the own rule check |
| rtl/ | the power-down controller, SystemVerilog |
| flow/ | the controller's run through the kit's OpenROAD flow, its constraints and its bench |
| model/ | the real-number model and its long record |
| benches/ | ngspice decks, one figure family each; command benches n1_cap.tcl, model.tcl and ctrl.tcl |
| signoff/ | configurations, the copy of the locked limits, the pending list |
| tests/ | measurement tests (tcltest), their cases, the planted faults |
| doc/ | datasheet, design review table, failures, crossings, long record, plots |
