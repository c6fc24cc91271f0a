# donau-refbuf

donau-refbuf is the reference buffer for the 10-bit SAR ADC of a mixed-signal microcontroller on
IHP SG13G2. It buffers a 1.2 V reference into the ADC's capacitor DAC and, after each bit trial's
1 pF charge kick, brings its output back to within 0.6 mV (half an LSB) in at most 400 ns, from a
3.0 to 3.6 V analog supply, -40 to 85 C, on sg13_hv MOS, rppd and cap_cmim. It is a two-stage
Miller amplifier closed in unity gain. Its compensation uses a triode sg13_hv NMOS as the nulling
resistor, whose gate a replica bias sets so that Rz tracks 1/gm of the second stage across corners.
It has two modes: normal (222 uA at tt, settles in at most 101 ns) and low power (LP, 90 uA at tt,
settles in at most 198 ns), and every limit of the specification holds in both. The core is drawn
from the kit's PCells by a script and simulated after extraction; the bias reference is a
schematic. A power-down and mode controller on the 1.2 V logic supply, placed and routed with the
kit's standard cells, wakes the buffer and sets its mode through two level shifters, and raises
ready once VOUT has settled, after a wake and after a change of mode. A real-number SystemVerilog
model stands in for the buffer in chip simulations.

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
            DVDD 1.2 V                              AVDD 3.3 V
clk ───▶┌──────────────────┐ run    ┌──────────────┐ PD  ┌─────────────┐
rst_n ─▶│ refbuf_ctrl      │───────▶│ refbuf_ls    │────▶│ refbuf      │──▶ VOUT
en ────▶│ sync en and lp,  │        │ PD when run  │     │ (above)     │
lp ────▶│ count N = 200,   │        │ low or DVDD  │  ┌─▶│ LP high:    │
ready ◀─│ N_LP = 240, or   │        │ absent       │  │  │ low power   │
        │ N_CHANGE = 75    │ lp_run ┌──────────────┐  │  └─────────────┘
        │ at 50 MHz        │───────▶│ refbuf_ls    │──┘
        └──────────────────┘        │ OUTB: LP     │ LP
                                    └──────────────┘
```

| Block | File | What it does |
|---|---|---|
| refbuf_ibias | spice/refbuf_ibias.sp | beta multiplier (K = 4, R0 rppd about 9.5 kOhm), cascoded, start-up, PD; in LP switched rppd segments in R0, RN and RC give 0.61 of IREF |
| refbuf_mirrors | spice/refbuf_mirrors.sp | NMOS reference stack, wide-swing PMOS cascode bias; tail, M7 load and replica currents; LP opens half of M7 and of the replica source |
| refbuf_amp | spice/refbuf_amp.sp | PMOS pair 40/2 um, NMOS mirror load 9/3 um, NMOS second stage M6 40/1 um |
| refbuf_comp | spice/refbuf_comp.sp | Cc 1.5 pF cap_cmim (bottom plate on VOUT), triode nulling device MZ 6.6/2 um |
| refbuf_replica | spice/refbuf_replica.sp | MR2 on a replica of M6 sets VZ, so Rz gm6 = sqrt((W/L)6 (W/L)R2 I6/IR)/(W/L)Z |
| refbuf_core | spice/refbuf_core.sp, layout/refbuf_core.py | the four blocks above, PD inverter, VOUT pull-down; drawn |
| refbuf | spice/refbuf.sp | top: ibias and core, FB tied to VOUT, VIREF (0 V) reading IREF |
| refbuf_ls | spice/refbuf_ls.sp | level shifter, DVDD to AVDD; power-down while DVDD is absent; one for run, one for lp_run |
| refbuf_ctrl | rtl/refbuf_ctrl.sv, flow/ | two-flop synchronisers on en and lp; run, lp_run, counts N, N_LP, N_CHANGE, ready; routed by the kit's OpenROAD flow |
| refbuf_rnm | model/refbuf_rnm.sv | real-number model: two poles and a zero, slew limits, offset, bias wake, one parameter set per mode, recovery after a mode change; charge input iload |

Every netlist is hand-written SPICE. The layout script places the kit's PCells and draws each wire
by name: the input pair on a common centroid (dummy, M1, M2, M2, M1, dummy), the mirror load
interdigitated with dummies, M6 beside it, then MZ, MR2 and MR1 next to Cc; M7 and the replica
source in two halves with their LP switches.

![drawn core](doc/plots/layout.png)

## Results

Every figure below comes from the **refbuf run**: `signoff run signoff/refbuf.toml` on 2026-12-25
at commit 6a87dfc, after `make gds`, which ended SIGNOFF PASS (55 of 55 rows, 7 of 7 planted faults
caught). refbuf_core was **extracted** (C only, from build/gds/refbuf_core.gds), refbuf_ibias and
refbuf_ls were simulated as their schematics, and the controller, where it acts, as its routed
gate-level Verilog in d_cosim. Worst of the four locked corners (tt 3.3 V 27 C; ss_cold 3.0 V
-40 C wcs; ss_hot 3.0 V 85 C wcs; ff_hot 3.6 V 85 C bcs); the LP column is the row's low-power twin
(`_lp`) at the same corners, with the same limit unless the limit column gives LP's.

| Row | Limit | Normal, worst (corner) | LP, worst (corner) | Source | Status |
|---|---|---|---|---|---|
| settle: kick recovery to 0.6 mV | <= 400 ns | 101.0 ns (ss_hot) | 197.7 ns (ss_cold) | extracted | met |
| psrr_100k | >= 30 dB | 84.0 dB (ss_hot) | 88.0 dB (ss_hot) | extracted | met |
| pm, 5 pF | >= 55 deg | 73.9 deg (ff_hot) | 72.6 deg (ff_hot) | extracted | met |
| ugf, 5 pF | >= 5 MHz | 7.50 MHz (ss_hot) | 5.41 MHz (ss_hot) | extracted | met |
| gain | >= 66 dB | 87.4 dB (ff_hot) | 88.1 dB (ff_hot) | extracted | met |
| offset, mean +- 3 sigma, 40 samples | within +-9 mV | -5.09 to +4.52 mV (tt) | -5.28 to +4.23 mV (tt) | extracted | met |
| power at 3.3 V, 27 C | <= 400 uA; LP <= 100 uA | 221.8 uA (tt) | 89.7 uA (tt) | extracted | met |
| psrr_1m (stretch) | >= 20 dB | 47.3 dB (ss_hot) | 52.5 dB (ss_hot) | extracted | met |
| conversion, ten 400 ns trials | <= 0.6 mV | 0 mV as printed (tt) | 0 mV as printed (tt) | extracted | met |
| startup, ramps 1 us and 100 us | <= 20 us | 2.04 us (ss_hot) | 2.25 us (ss_cold) | extracted | met |
| model: settling against the transistors | <= 15% | 5.36% (ff_hot) | 10.6% (ff_hot) | model against extracted | met |
| ctrl: failed checks of the controller's bench | 0 | 0 | (both modes in one bench) | RTL and model | met |
| setup_slack, slow and fast Liberty, 5% derate | >= 0 ns | 14.75 ns |  | routed gates | met |
| hold_slack | >= 0 ns | 0.134 ns (fast) |  | routed gates | met |
| route_violations | 0 | 0 |  | routed gates | met |

The project's own rows, same run:

| Row | Limit | Normal, worst (corner) | LP, worst (corner) | Source | Status |
|---|---|---|---|---|---|
| noise, 0.1 Hz to 100 MHz, VIN ideal | <= 150 uVrms | 137.7 uVrms (ff_hot) | 133.0 uVrms (ff_hot) | extracted | met |
| pm_load, 2 and 10 pF | >= 55 deg | 60.5 deg (ff_hot, 10 pF) | not run | extracted | met |
| settle_load, 2 and 10 pF | <= 400 ns | 154.9 ns (ss_hot, 10 pF) | not run | extracted | met |
| wake after PD falls | <= 2.667 us; LP <= 3.2 us | 2.22 us (ss_hot) | 2.48 us (ss_cold) | extracted | met |
| lp_change_up / lp_change_down, recovery after a mode change | <= 1.0 us |  | 0.401 us (ss_hot) / 0.480 us (tt) | extracted | met |
| ready_margin, whole circuit, logic acting | >= 0 us | 1.85 us (ss_hot) | 2.31 us (ss_cold) | gate-level Verilog, shifters, extracted | met |
| change_up_margin / change_down_margin | >= 0 us | 1.19 / 1.18 us (ss_hot) |  | gate-level Verilog, shifters, extracted | met |
| avss_rej_100k | >= 30 dB | 37.6 dB (ss_hot) | 35.0 dB (ss_hot) | extracted | met |
| pd_current | <= 1 uA | 2.68 nA (ff_hot) | 2.55 nA (ff_hot) | extracted | met |
| iref, 1 us and 100 us ramps | 5 to 20 uA; LP 3 to 12 uA | 7.75 to 13.2 uA | 4.71 to 8.04 uA | schematic reference in the extracted buffer | met |
| pm_mismatch, 20 samples at ff_hot | >= 55 deg | 73.6 deg |  | extracted | met |
| n1_cap / n1_wiring | <= 250 fF / <= 30 fF | 192.3 fF (ff_hot) / 23.1 fF |  | extracted | met |
| netlist_diff: committed gate netlists against a fresh flow | 0 lines | 0 |  | routed gates | met |

The rest of the refbuf run's own rows (start-up device current, the reference's restart and
compliance, the model's slew rates, the level shifter's delay, static current and default, the
whole circuit with DVDD at 0) are met in both modes and stand per corner in the datasheet,
section 4, which doc/results.tcl writes from the run's figures. On the schematic
(`signoff run signoff/refbuf_schematic.toml`, same commit, SIGNOFF PASS): saturation margin of
every signal-path MOS >= 103.5 mV, LP 68.7 mV (ss_cold); Rz gm6 4.33 to 4.44, LP 4.12 to 4.23. On
the drawn core (`signoff run signoff/refbuf_core.toml`, same commit): DRC clean, LVS match,
extraction, loop_core pm >= 74.6 deg (ff_hot); LU.b and wide-line spaces 0 by the project's own
script (`make rules`). The drawn core costs at most 0.48 deg of phase margin and 0.6% of UGF
against its schematic in either mode (datasheet, section 6, run of `signoff sim
signoff/refbuf.toml kick loop psrr --at lp=0,1 --schematic --samples 0`). Two aims of the design
are not met, neither a limit: 89.7 uA in LP against an aim of 80 uA, and output noise under
100 uVrms only at ss_cold. What is not met or not built: signoff/pending.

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
  model tests, builds the GDS from the layout script and runs the own rule check of the drawn core,
  prints the pending list, then runs `signoff run` on each configuration in signoff/; the flow bench
  of signoff/refbuf.toml runs the controller's flow itself. On a clean clone with an empty HOME,
  `.ci/run` took 12 min 5 s on 8 cores (2026-12-25, commit 58b8da0) and 27 min 53 s pinned to 2
  cores (`taskset -c 0,1 bash .ci/run`, 2026-12-25, commit bcfc388).
- Main figures at tt: `make` (kick and loop); one bench at one corner:
  `make sim BENCH=psrr CORNER=ss_hot`.
- Other targets: `make gds`, `make rules`, `make flow`, `make corners`, `make crossings` (outside
  CI, results in doc/crossings.rst), `make long_record` (outside CI, about 11 min, results in
  doc/long_record.rst), `make tables RUN='...'` (the datasheet's tables from the last `make
  signoff`), `make plots` (needs matplotlib: `python3 -m pip install matplotlib`).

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
| doc/ | datasheet, design review table, failures, crossings, long record, plots; tables generated from a run's figures by doc/results.tcl and doc/model_table.tcl (results.rst, model_table.rst, crossings_results.rst, crossings_schematic.rst) |
