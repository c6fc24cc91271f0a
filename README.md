# donau-refbuf

donau-refbuf is the reference buffer for the 10-bit SAR ADC of a mixed-signal microcontroller on
IHP SG13G2. It buffers a 1.2 V reference into the ADC's capacitor DAC and, after each bit trial's
1 pF charge kick, brings its output back to within 0.6 mV (half an LSB) in at most 400 ns, from a
3.0 to 3.6 V analog supply, -40 to 85 C, on sg13_hv MOS, rppd and cap_cmim. It is a two-stage
Miller amplifier closed in unity gain. Its compensation uses a triode sg13_hv NMOS as the nulling
resistor, whose gate a replica bias sets so that Rz tracks 1/gm of the second stage across corners.
The core is drawn from the kit's PCells by a script and simulated after extraction; the bias
reference is a schematic.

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

| Block | File | What it does |
|---|---|---|
| refbuf_ibias | spice/refbuf_ibias.sp | beta multiplier (K = 4, R0 rppd about 9.6 kOhm), cascoded, start-up, PD; sources IREF |
| refbuf_mirrors | spice/refbuf_mirrors.sp | NMOS reference stack, wide-swing PMOS cascode bias; tail, M7 load and replica currents |
| refbuf_amp | spice/refbuf_amp.sp | PMOS pair 40/2 um, NMOS mirror load 9/3 um, NMOS second stage M6 40/1 um |
| refbuf_comp | spice/refbuf_comp.sp | Cc 1.5 pF cap_cmim (bottom plate on VOUT), triode nulling device MZ 6.6/2 um |
| refbuf_replica | spice/refbuf_replica.sp | MR2 on a replica of M6 sets VZ, so Rz gm6 = sqrt((W/L)6 (W/L)R2 I6/IR)/(W/L)Z |
| refbuf_core | spice/refbuf_core.sp, layout/refbuf_core.py | the four blocks above, PD inverter, VOUT pull-down; drawn |
| refbuf | spice/refbuf.sp | top: ibias and core, FB tied to VOUT |

Every netlist is hand-written SPICE. The layout script places the kit's PCells and draws each wire
by name: the input pair on a common centroid (dummy, M1, M2, M2, M1, dummy), the mirror load
interdigitated with dummies, M6 beside it, then MZ, MR2 and MR1 next to Cc.

![drawn core](doc/plots/layout.png)

## Results

Run: `signoff run signoff/refbuf.toml`, 2026-12-25, with refbuf_core **extracted** (C only, from
build/gds/refbuf_core.gds) and refbuf_ibias as its schematic. No figure comes from a model yet.
Worst of the four locked corners (tt 3.3 V 27 C; ss_cold 3.0 V -40 C wcs; ss_hot 3.0 V 85 C wcs;
ff_hot 3.6 V 85 C bcs).

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| settle: kick recovery to 0.6 mV | <= 400 ns | 100.6 ns (ss_hot) | met |
| psrr_100k | >= 30 dB | 92.2 dB (ss_hot) | met |
| pm, 5 pF | >= 55 deg | 73.96 deg (ff_hot) | met |
| ugf, 5 pF | >= 5 MHz | 7.52 MHz (ss_hot) | met |
| gain | >= 66 dB | 87.4 dB (ff_hot) | met |
| offset, mean +- 3 sigma, 40 samples | within +-9 mV | -5.37 to +4.31 mV (tt) | met |
| power at 3.3 V, 27 C | <= 400 uA | 222 uA (tt) | met |
| psrr_1m (stretch) | >= 20 dB | 55.1 dB (ss_hot) | met |
| conversion, ten 400 ns trials | <= 0.6 mV | 0 mV as printed (tt) | met |
| startup, ramps 1 us and 100 us | <= 20 us | 2.02 us (ss_hot, 1 us ramp) | met |
| model, ctrl, setup_slack, hold_slack, route_violations | | not built yet | pending |

The drawn core costs little against its schematic (the same netlists without wire loads, run
`signoff sim signoff/refbuf.toml kick loop psrr --schematic --samples 0`, same day):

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
30); wake after PD <= 2.10 us (ss_hot); start-up device current <= 3e-22 % of IREF; IREF 7.75 to
13.2 uA; power-down current <= 3.1 nA (ff_hot); the reference alone restarts in <= 2.07 us; IREF
moves <= 0.005% over its pin range. On the schematic (signoff/refbuf_schematic.toml): saturation
margin of every signal-path MOS >= 116 mV (ss_cold). On the drawn core (signoff/refbuf_core.toml):
DRC clean, LVS match, loop_core pm >= 74.6 deg (ff_hot); LU.b and wide-line spaces 0 by the
project's own script. Per-corner figures: doc/datasheet.rst. What is not met or not built:
signoff/pending.

## Tools and commands

The project needs **signoff**, its tested sign-off command (`signoff help`), ngspice 45 and
KLayout with the IHP SG13G2 kit under $PDK_ROOT, tclsh with tcltest, and a Python ($PYTHON_EXE)
that imports klayout and numpy. Only a run whose last line is `SIGNOFF PASS` is signed off; today
signoff/refbuf.toml and signoff/refbuf_core.toml end `SIGNOFF OPEN`, because the parts listed in
signoff/pending are not built yet, and signoff/refbuf_schematic.toml ends `SIGNOFF PASS`.

- Test (what CI runs, `.ci/run`): `make test`. It builds the GDS from the layout script, runs the
  measurement tests, the own rule check of the drawn core, prints the pending list, then runs
  `signoff run` on each configuration in signoff/. On a clean clone it took 1 min 52 s on 8 cores
  (2026-12-25).
- Main figures at tt: `make` (kick and loop); one bench at one corner:
  `make sim BENCH=psrr CORNER=ss_hot`.
- Other targets: `make gds`, `make rules`, `make corners`, `make crossings` (outside CI, results in
  doc/crossings.rst), `make plots`.

Scripts are Tcl except where a tool's own interface is another language:
layout/refbuf_core.py, layout/plot_core.py, layout/rule_check.py and tests/cases/rule_layouts.py
are KLayout Python, since KLayout's layout interface is Python; doc/plots/make_plots.py is Python
because it plots with matplotlib.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | the blocks, hand-written SPICE |
| layout/ | the core's layout script, its plot and the own rule check |
| benches/ | ngspice decks, one figure family each; n1_cap.tcl, a command bench |
| signoff/ | configurations, the copy of the locked limits, the pending list |
| tests/ | measurement tests (tcltest), their cases, the planted faults |
| doc/ | datasheet, design review table, failures, crossings, plots |
