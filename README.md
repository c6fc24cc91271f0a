# donau-refbuf

donau-refbuf is the reference buffer for the 10-bit SAR ADC of a mixed-signal microcontroller on
IHP SG13G2. It buffers a 1.2 V reference into the ADC's capacitor DAC and, after each bit trial's
1 pF charge kick, brings its output back to within 0.6 mV (half an LSB) in at most 400 ns, from a
3.0 to 3.6 V analog supply, -40 to 85 C, on sg13_hv MOS, rppd and cap_cmim. It is a two-stage
Miller amplifier closed in unity gain; its compensation uses a triode sg13_hv NMOS as the nulling
resistor, whose gate a replica bias sets so that Rz tracks 1/gm of the second stage across corners.

## Block diagram

```
AVDD ──┬───────────────────────┬──────────────────────────────────────────┐
       │                       │ refbuf_core                              │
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

| Block | File (hand-written SPICE) | What it does |
|---|---|---|
| refbuf_ibias | spice/refbuf_ibias.sp | beta multiplier (K = 4, R0 rppd about 9.6 kOhm), cascoded, start-up, PD; sources IREF |
| refbuf_mirrors | spice/refbuf_mirrors.sp | NMOS reference stack, wide-swing PMOS cascode bias; tail, M7 load and replica currents |
| refbuf_amp | spice/refbuf_amp.sp | PMOS pair 40/2 um, NMOS mirror load 9/3 um, NMOS second stage M6 40/1 um |
| refbuf_comp | spice/refbuf_comp.sp | Cc 1.5 pF cap_cmim (bottom plate on VOUT), triode nulling device MZ 6.6/2 um |
| refbuf_replica | spice/refbuf_replica.sp | MR2 on a replica of M6 sets VZ, so Rz gm6 = sqrt((W/L)6 (W/L)R2 I6/IR)/(W/L)Z |
| refbuf_core | spice/refbuf_core.sp | the four blocks above, PD inverter, VOUT pull-down, estimated wire loads |
| refbuf | spice/refbuf.sp | top: ibias and core, FB tied to VOUT |

## Results

Run: `signoff run signoff/refbuf.toml` on the committed netlists, 2026-12-25. Every figure is from
the **schematic** (junction areas given, estimated wire loads on N1, X and VOUT); no layout is drawn
yet, so none is from an extracted layout, and none from a model. Worst of the four locked corners
(tt 3.3 V 27 C; ss_cold 3.0 V -40 C wcs; ss_hot 3.0 V 85 C wcs; ff_hot 3.6 V 85 C bcs).

| Row | Limit | Worst (corner) | Source | Status |
|---|---|---|---|---|
| settle: kick recovery to 0.6 mV | <= 400 ns | 100.0 ns (ss_hot) | schematic | met; extraction pending |
| psrr_100k | >= 30 dB | 92.4 dB (ss_hot) | schematic | met; extraction pending |
| pm, 5 pF | >= 55 deg | 73.5 deg (ff_hot) | schematic | met; extraction pending |
| ugf, 5 pF | >= 5 MHz | 7.53 MHz (ss_hot) | schematic | met; extraction pending |
| gain | >= 66 dB | 87.7 dB (ff_hot) | schematic | met |
| offset, mean +- 3 sigma, 40 samples | within +-9 mV | -5.30 to +5.58 mV (tt) | schematic | met |
| power at 3.3 V, 27 C | <= 400 uA | 222 uA (tt) | schematic | met |
| psrr_1m (stretch) | >= 20 dB | 55.5 dB (ss_hot) | schematic | met |
| conversion, ten 400 ns trials | <= 0.6 mV | below 1 uV (tt) | schematic | met |
| startup, ramps 1 us and 100 us | <= 20 us | 2.02 us (ss_hot, 1 us ramp) | schematic | met |
| model, ctrl, setup_slack, hold_slack, route_violations | | not built yet | | pending |

The project's own rows (same run): pm in 20 mismatch samples at ff_hot >= 73.1 deg; saturation
margin of every signal-path MOS >= 116 mV (ss_cold); wake after PD <= 2.12 us (ss_hot); start-up
device current running <= 2e-22 % of IREF; IREF 7.75 to 13.2 uA; power-down current <= 6.1 nA
(ff_hot); the reference alone restarts in <= 2.07 us; IREF moves <= 0.005% over its pin range.
Per-corner figures: docs/datasheet.md. What is not met or not built: signoff/pending.

## Tools and commands

The project needs **signoff**, its tested sign-off command (`signoff help`), and ngspice 45 with the
IHP SG13G2 kit under $PDK_ROOT. Only a run whose last line is `SIGNOFF PASS` is signed off; today the
verdict is `SIGNOFF OPEN`, since the parts listed in signoff/pending are not built yet.

- Test (what CI runs, `.ci/run`): `make test` — the measurement tests, then `signoff run` on each
  configuration in signoff/, and the pending list.
- Main figures at tt: `make` (kick and loop); one bench at one corner: `make sim BENCH=psrr CORNER=ss_hot`.

## Layout of the repository

spice/ the blocks; benches/ the ngspice decks (one figure family each); signoff/ the configuration,
the copy of the locked limits and the pending list; tests/ the measurement tests, their cases and the
planted faults; docs/ datasheet, design review table, failures.
