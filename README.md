# donau-refbuf

donau-refbuf is the reference buffer for the 10-bit SAR ADC of a mixed-signal microcontroller on
IHP SG13G2. It buffers a 1.2 V reference into the ADC's capacitor DAC and, after each bit trial's
1 pF charge kick, brings its output back to within 0.6 mV (half an LSB) in at most 400 ns, from a
3.0 to 3.6 V analog supply, -40 to 85 C, on sg13_hv MOS, rppd and cap_cmim. It is a two-stage
Miller amplifier closed in unity gain. Its compensation uses a triode sg13_hv NMOS as the nulling
resistor, whose gate a replica bias sets so that Rz tracks 1/gm of the second stage across corners.
It has two modes: normal (221 uA at tt, settles in at most 100 ns) and low power (LP, 89 uA at tt,
settles in at most 198 ns), and every limit of the specification holds in both, except the model's
agreement with the transistors after the upward kick in LP (pending). The bias reference,
the core and the level shifter are each drawn from the kit's PCells by a script, every row is
simulated with all three extracted, and they are placed and wired as one macro, refbuf_macro. The
macro carries its supplies on TopMetal1 stripes across its width, its own fill from the kit's
filler, and its views on the same pins: a LEF abstract, a Liberty per corner, a Verilog black box,
an xschem symbol and a real-number model. An integration run places and routes it beside its
controller in the kit's OpenROAD flow and passes the kit's full DRC, density included, and LVS.
A power-down and mode controller on the 1.2 V logic supply, placed and routed with the kit's
standard cells, wakes the buffer and sets its mode through two level shifters, and raises ready
once VOUT has settled, after a wake and after a change of mode. A real-number SystemVerilog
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
 digital top (DVDD 1.2 V)     refbuf_macro: drawn, one LEF, AVDD 3.3 V and DVDD
                            ┌─────────────────────────────────────────────────────┐
clk ──▶┌────────────────┐   │  ┌─────────────┐ PD   ┌──────────────────┐          │
rst_n ▶│ refbuf_ctrl    │RUN│  │ refbuf_ls   │─────▶│ refbuf_ibias     │  VIN ◀───┼── VIN
en ───▶│ sync en and lp │───┼─▶│ PD when RUN │      │ refbuf_core      │          │
lp ───▶│ N = 200,       │   │  │ low or no   │  ┌──▶│ FB tied to VOUT  │─────────▶┼── VOUT
ready ◀│ N_LP = 240,    │   │  │ DVDD        │  │   └──────────────────┘          │
       │ N_CHANGE = 75  │LP │  ├─────────────┤  │ LPA                             │
       │ at 50 MHz      │───┼─▶│ refbuf_ls   │──┘                                 │
       └────────────────┘   │  │ OUTB: LPA   │                                    │
                            │  └─────────────┘                                    │
                            └─────────────────────────────────────────────────────┘
```

| Block | File | What it does |
|---|---|---|
| refbuf_ibias | spice/refbuf_ibias.sp, layout/refbuf_ibias.py | beta multiplier (K = 4, R0 rppd about 9.5 kOhm), cascoded, start-up, PD; in LP switched rppd segments in R0, RN and RC give 0.61 of IREF |
| refbuf_mirrors | spice/refbuf_mirrors.sp | NMOS reference stack, wide-swing PMOS cascode bias; tail, M7 load and replica currents; LP opens half of M7 and of the replica source |
| refbuf_amp | spice/refbuf_amp.sp | PMOS pair 40/2 um, NMOS mirror load 9/3 um, NMOS second stage M6 40/1 um |
| refbuf_comp | spice/refbuf_comp.sp | Cc 1.5 pF cap_cmim (bottom plate on VOUT), triode nulling device MZ 6.6/2 um |
| refbuf_replica | spice/refbuf_replica.sp | MR2 on a replica of M6 sets VZ, so Rz gm6 = sqrt((W/L)6 (W/L)R2 I6/IR)/(W/L)Z |
| refbuf_core | spice/refbuf_core.sp, layout/refbuf_core.py | the four blocks above, PD inverter, VOUT pull-down |
| refbuf | spice/refbuf.sp | top: ibias and core, FB tied to VOUT, VIREF (0 V) reading IREF |
| refbuf_ls | spice/refbuf_ls.sp, layout/refbuf_ls.py | level shifter, DVDD to AVDD; power-down while DVDD is absent; one for run, one for lp_run |
| refbuf_ctrl | rtl/refbuf_ctrl.sv, flow/ | two-flop synchronisers on en and lp; run, lp_run, counts N, N_LP, N_CHANGE, ready; routed by the kit's OpenROAD flow |
| refbuf_macro | spice/refbuf_macro.sp, layout/refbuf_macro.py, layout/fill_macro.py, xschem/refbuf_macro.sym, model/refbuf_macro.sv | the macro: reference, core and two level shifters wired; AVDD, AVSS and DVDD as TopMetal1 stripes across it, VIN VOUT RUN LP as stubs at its edges; filled by the kit's filler; LEF by `make lef` (Magic) |
| views | views/liberty.tcl, views/refbuf_macro__CORNER.lib, views/refbuf_macro.v | the macro's Liberty per locked corner, characterised on the extracted macro (`make liberty`), and its Verilog black box |
| refbuf_top | rtl/refbuf_top.sv, flow/top/ | the integration run: refbuf_ctrl and refbuf_macro in the kit's OpenROAD flow with a power grid of its own, filled, full DRC and LVS (`make top`) |
| refbuf_rnm | model/refbuf_rnm.sv | real-number model: two poles and a zero, slew limits, offset, bias wake, one parameter set per mode, recovery after a mode change; charge input iload |

Every netlist is hand-written SPICE. The layout scripts place the kit's PCells and draw each wire
by name. In the core the input pair sits on a common centroid (dummy, M1, M2, M2, M1, dummy), the
mirror load is interdigitated with dummies, and M7 and the replica source are drawn in two halves
with their LP switches; in the reference MN1 and the four MN2 share a common centroid, MP1, MP2 and
MP5 one row between dummies, and R0, RN and RC are straight rppd segments in series. The macro
(295.5 x 115.6 um, 0.0343 mm2) places the reference left of the core and the two level shifters
above them.

![macro floorplan](doc/plots/macro.png)

## Results

Every figure below comes from the **refbuf run**: `signoff run signoff/refbuf.toml` in the
clean-clone CI run of 2026-12-26 at commit dabebaa, after `make gds`, which passed 55 of 56 rows
and left model_lp open (pending). **Every analog block
was extracted** (C only): refbuf_ibias, refbuf_core and refbuf_ls from their GDS in build/gds/.
The controller, where it acts, ran as its routed gate-level Verilog in d_cosim, and as its gate
netlist on the kit's standard-cell SPICE where DVDD is 0. Each figure is the worst of the four
locked corners (tt 3.3 V 27 C; ss_cold 3.0 V -40 C wcs; ss_hot 3.0 V 85 C wcs; ff_hot 3.6 V 85 C
bcs). The LP column is the row's low-power twin (`_lp`) at the same corners, with the same limit
unless the limit column gives LP's own.

| Row | Limit | Normal, worst (corner) | LP, worst (corner) | Source | Status |
|---|---|---|---|---|---|
| settle: kick recovery to 0.6 mV | <= 400 ns | 100.4 ns (ss_hot) | 197.7 ns (ss_cold) | all blocks extracted | met |
| psrr_100k | >= 30 dB | 83.4 dB (ss_hot) | 85.6 dB (ss_hot) | all blocks extracted | met |
| pm, 5 pF | >= 55 deg | 73.6 deg (ff_hot) | 72.4 deg (ff_hot) | all blocks extracted | met |
| ugf, 5 pF | >= 5 MHz | 7.48 MHz (ss_hot) | 5.40 MHz (ss_hot) | all blocks extracted | met |
| gain | >= 66 dB | 87.4 dB (ff_hot) | 88.1 dB (ff_hot) | all blocks extracted | met |
| offset, mean +- 3 sigma, 40 samples | within +-9 mV | -4.87 to +5.02 mV (tt) | -5.10 to +4.79 mV (tt) | all blocks extracted | met |
| power at 3.3 V, 27 C | <= 400 uA; LP <= 100 uA | 220.5 uA (tt) | 89.3 uA (tt) | all blocks extracted | met |
| psrr_1m (stretch) | >= 20 dB | 47.0 dB (ss_hot) | 50.5 dB (ss_hot) | all blocks extracted | met |
| conversion, ten 400 ns trials | <= 0.6 mV | 0 mV as printed (tt) | 0 mV as printed (tt) | all blocks extracted | met |
| startup, ramps 1 us and 100 us | <= 20 us | 2.02 us (ss_hot) | 2.26 us (ss_cold) | all blocks extracted | met |
| model: settling against the transistors, the worse of the two kicks' errors | <= 15% | 9.27% (ss_hot) | 41.2% (ss_cold) | model against extracted | normal met; LP not met (signoff/pending) |
| ctrl: failed checks of the controller's bench | 0 | 0 | (both modes in one bench) | RTL and model | met |
| setup_slack, slow and fast Liberty, 5% derate | >= 0 ns | 14.74 ns |  | routed gates | met |
| hold_slack | >= 0 ns | 0.130 ns (fast) |  | routed gates | met |
| route_violations | 0 | 0 |  | routed gates | met |

The project's own rows, same run:

| Row | Limit | Normal, worst (corner) | LP, worst (corner) | Source | Status |
|---|---|---|---|---|---|
| noise, 0.1 Hz to 100 MHz, VIN ideal | <= 150 uVrms | 137.5 uVrms (ff_hot) | 132.8 uVrms (ff_hot) | all blocks extracted | met |
| pm_load, 2 and 10 pF | >= 55 deg | 60.2 deg (ff_hot, 10 pF) | not run | all blocks extracted | met |
| settle_load, 2 and 10 pF | <= 400 ns | 155.7 ns (ss_hot, 10 pF) | not run | all blocks extracted | met |
| wake after PD falls | <= 2.667 us; LP <= 3.2 us | 2.29 us (ss_hot) | 2.56 us (ss_cold) | all blocks extracted | met |
| lp_change_up / lp_change_down, recovery after a mode change | <= 1.0 us |  | 0.474 us / 0.592 us (ss_hot) | all blocks extracted | met |
| ready_margin, whole circuit, logic acting | >= 0 us | 1.78 us (ss_hot) | 2.27 us (ss_cold) | gate-level Verilog, all blocks extracted | met |
| change_up_margin / change_down_margin | >= 0 us | 1.11 / 1.09 us (ss_hot) |  | gate-level Verilog, all blocks extracted | met |
| wake_change_margin, a wake with lp moved 0.1 us after en | >= 0 us | 1.47 us (ss_cold) | 2.58 us (ss_hot) | gate-level Verilog, all blocks extracted | met |
| avss_rej_100k | >= 30 dB | 37.6 dB (ss_hot) | 34.9 dB (ss_hot) | all blocks extracted | met |
| pd_current | <= 1 uA | 2.18 nA (ff_hot) | 2.04 nA (ff_hot) | all blocks extracted | met |
| iref, 1 us and 100 us ramps | 5 to 20 uA; LP 3 to 12 uA | 7.71 to 13.1 uA | 4.70 to 8.01 uA | all blocks extracted | met |
| pm_mismatch, 20 samples at ff_hot | >= 55 deg | 73.3 deg |  | all blocks extracted | met |
| n1_cap / n1_wiring | <= 250 fF / <= 30 fF | 193.3 fF (ff_hot) / 24.2 fF |  | all blocks extracted | met |
| netlist_diff: committed gate netlists against a fresh flow | 0 lines | 0 |  | routed gates | met |

The rest of the refbuf run's own rows (start-up device current, the reference's restart and
compliance, the model's slew rates, the level shifter's delay, static current and default, the
whole circuit with DVDD at 0) are met in both modes and stand per corner in the datasheet,
section 4, which doc/results.tcl writes from the run's figures.

The leaf cells are unchanged since the macro run below. The macro as a
chip gets it, with its stripes and fill, extracted flat, gives these rows in the **macro run**
(`signoff run signoff/refbuf_macro.toml`, 2026-12-26, commit c2a1d9e):

| Row | Limit | Normal, worst (corner) | LP, worst (corner) | Source | Status |
|---|---|---|---|---|---|
| settle_macro: kick recovery to 0.6 mV | <= 400 ns | 100.4 ns (ss_hot) | 197.5 ns (ss_cold) | whole macro extracted | met |
| pm_macro, 5 pF | >= 55 deg | 73.5 deg (ff_hot) | 72.1 deg (ff_hot) | whole macro extracted | met |
| ugf_macro, 5 pF | >= 5 MHz | 7.52 MHz (ss_hot) | 5.42 MHz (ss_hot) | whole macro extracted | met |
| psrr_100k_macro | >= 30 dB | 84.2 dB (ss_hot) | 87.2 dB (ss_hot) | whole macro extracted | met |
| psrr_1m_macro | >= 20 dB | 47.6 dB (ss_hot) | 52.1 dB (ss_hot) | whole macro extracted | met |

Each block was also signed off on its own, and the macro, its Liberty and its integration:

| Configuration | Run | What it judges | Verdict |
|---|---|---|---|
| signoff/refbuf_macro.toml | 2026-12-26, commit c2a1d9e | the macro flat, filled: DRC with density, LVS, extraction, LEF, the rows above; faults macro_fb_open (lvs) and macro_supply_pin_off_stripe (lef) caught | SIGNOFF OPEN on TopMetal2's density over the macro's own box, left to the chip (0%, pending after three attempts) |
| signoff/refbuf_liberty.toml | 2026-12-26, commit 6bfcc12 (clean-clone CI run) | the Liberty: OpenSTA and Yosys read it, pins, area and conditions agree, VOUT by the kick; rebuilt within 1% of a fresh characterisation; faults caught | SIGNOFF PASS |
| signoff/refbuf_top.toml | 2026-12-26, commit c2a1d9e | the integration run: route violations 0, DRC errors of the kit's full deck on the filled top 0, LVS differences 0 | SIGNOFF PASS |
| signoff/refbuf_ibias.toml | 2026-12-25, commit 72e65ae | the reference: DRC, LVS, extraction, IREF into a diode (7.71 to 13.10 uA, LP 4.70 to 8.01 uA) | SIGNOFF PASS |
| signoff/refbuf_ls.toml | 2026-12-25, commit 72e65ae | the level shifter: DRC, LVS, extraction, delay (at most 2.24 ns) | SIGNOFF PASS |
| signoff/refbuf_core.toml | 2026-12-26, commit 9324651 | the core: DRC, LVS, extraction, loop_core (pm at least 74.4 deg) | SIGNOFF OPEN on its two 'tool:' rows |
| signoff/refbuf_schematic.toml | 2026-12-26, commit 9324651 | schematic rows: saturation margin, Rz gm6 | SIGNOFF PASS |

The clean-clone CI run at commit dabebaa ran every configuration again and gave the same verdicts.

The drawn blocks cost at most 0.68 deg of phase margin and 0.85% of UGF against their
schematics in either mode (datasheet, section 6). Two aims of the design are not met, neither a
limit: 89.3 uA in LP against an aim of 80 uA, and output noise under 100 uVrms only at ss_cold.
What is not met or not built: signoff/pending. signoff compares neither the Liberty's pin
capacitance nor its leakage with ngspice in CI, since a bench stands in for the macro's analog
output (datasheet, section 19).

## Tools and commands

The project needs **signoff**, its tested sign-off command (`signoff help`), ngspice 45, KLayout
with the IHP SG13G2 kit under $PDK_ROOT, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD-flow-scripts in $FLOW_HOME (platform ihp-sg13g2), tclsh with tcltest, and a Python
($PYTHON_EXE) that imports klayout and numpy. Only a run whose last line is `SIGNOFF PASS` is
signed off. signoff/refbuf_schematic.toml, refbuf_ibias.toml, refbuf_ls.toml, refbuf_liberty.toml
and refbuf_top.toml end `SIGNOFF PASS`. signoff/refbuf.toml ends `SIGNOFF OPEN` (not signed off) on
row model_lp, which stands in signoff/pending after four recorded attempts (datasheet, section 9). signoff/refbuf_core.toml ends `SIGNOFF
OPEN` (not signed off), because signoff refuses the command bench of the own rule check, so its
rows lu_b and wide_space stand in signoff/pending with a reason that starts with 'tool:'; `make
rules` runs that check in CI instead, on every drawn cell and the macro, and fails unless both
counts are 0. signoff/refbuf_macro.toml ends `SIGNOFF OPEN` on TopMetal2's density over the macro's
own box, which the chip's fill meets (pending). Magic writes the macro's LEF, Magic and netgen check
the integration run's LVS, and xschem netlists the symbol's test.

- Test (what CI runs, `.ci/run`): `make test`. It draws the three cells and the filled macro
  (`make gds`) and writes the macro's LEF (`make lef`), then runs the measurement, rule, flow,
  controller, model, symbol, pin and integration tests beside the own rule check, the pending list
  and `signoff run` on each configuration in signoff/; the flow bench of signoff/refbuf.toml runs
  the controller's flow and that of signoff/refbuf_top.toml the integration run, and the Liberty's
  configuration first characterises the macro again. The configurations run side by side,
  refbuf.toml from as soon as the leaf cells are drawn and the others at a lower priority. On a
  clean clone with an empty HOME, `.ci/run` took 34 min 33 s on 8 cores (AMD EPYC) on 2026-12-26
  at commit dabebaa, above the 20 minutes that CI aims at; refbuf.toml's rows took 1360 s and its
  planted faults 699 s of it, so it sets the time. A run pinned to 2 cores (`taskset -c 0,1 bash
  .ci/run`) was not timed at that commit; at commit e81f401, before the macro's fill, Liberty and integration run, the two
  times were 16 min 38 s and 43 min 38 s.
- Main figures at tt: `make` (kick and loop); one bench at one corner:
  `make sim BENCH=psrr CORNER=ss_hot`.
- Views and integration: `make lef`, `make liberty` (characterises the extracted macro and
  rewrites views/*.lib and the Liberty's fault), `make top` (the integration run in build/top, its
  figures and doc/plots/top.png).
- Other targets: `make gds` (or `make gds-CELL` for one cell), `make rules`, `make flow`, `make corners`, `make crossings` (outside
  CI, results in doc/crossings.rst), `make long_record` (outside CI, about 11 min, results in
  doc/long_record.rst), `make tables RUN='...'` (the datasheet's tables from the last `make
  signoff`), `make plots` (needs matplotlib: `python3 -m pip install matplotlib`).

Scripts are Tcl except where a tool's own interface is another language: the layout scripts
(layout/draw.py, refbuf_core.py, refbuf_ibias.py, refbuf_ls.py, refbuf_macro.py, fill_macro.py),
the plots (layout/plot_core.py, plot_macro.py, flow/top/plot.py), flow/top/fill_frame.py,
layout/rule_check.py and tests/cases/rule_layouts.py are KLayout Python, since KLayout's layout
interface is Python; doc/plots/make_plots.py is Python because it plots with matplotlib;
layout/lef.tcl is a Magic script, and flow/top's extract.tcl and lvs.tcl run in Magic and netgen.
The flows' settings (flow/config.mk, flow/top/config.mk) are Makefile fragments, since that is how
the OpenROAD flow takes a design.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | the analog blocks, the level shifter and the macro, hand-written SPICE |
| layout/ | the layout scripts of the three cells and the macro, their drawing helpers, plots, the LEF script and the own rule check |
| xschem/ | the macro's symbol |
| rtl/ | the power-down controller and the integration run's top, SystemVerilog |
| flow/ | the controller's run through the kit's OpenROAD flow, its constraints and its bench; flow/top, the integration run of the macro beside the controller, and its bench flow/top_bench.tcl |
| views/ | the macro's Liberty per corner with its generator, and its Verilog black box |
| model/ | the real-number model, its wrapper on the macro's pins and its long record |
| benches/ | ngspice decks, one figure family each; command benches n1_cap.tcl, model.tcl, ctrl.tcl and loop_macro.tcl |
| signoff/ | configurations, the copy of the locked limits, the pending list |
| tests/ | measurement tests (tcltest), their cases, the planted faults |
| doc/ | datasheet, design review table, failures, crossings, long record, plots; tables generated from a run's figures by doc/results.tcl and doc/model_table.tcl (results.rst, model_table.rst, crossings_results.rst, crossings_schematic.rst) |
