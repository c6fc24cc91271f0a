# Crossings

## 1. Corners

Before the corners count as closed, each block's shortest benches run once at the crossings that
the specification's ranges allow. benches/crossings.toml adds four corners to signoff/refbuf.toml
(the core extracted), and benches/crossings_schematic.toml adds them to
signoff/refbuf_schematic.toml for the saturation bench. Both run by `make crossings`, outside CI,
without mismatch samples.

| Corner | MOS | AVDD | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs |
| ff_hot_lowv | ff | 3.0 V | 85 C | bcs |
| ff_hot_wcs | ff | 3.6 V | 85 C | wcs |
| ss_hot_bcs | ss | 3.0 V | 85 C | bcs |

## 2. Results

Run: `make crossings`, 2026-12-25, refbuf_core extracted from the GDS of that day and
refbuf_ibias as its schematic (the saturation row on the schematic of both). Every row below was
met, and no block stopped working, so no case was added as a row.

| Row (bench.figure) | ss_cold_bcs | ff_hot_lowv | ff_hot_wcs | ss_hot_bcs |
|---|---|---|---|---|
| settle (ns) | 58.1 | 61.8 | 97.3 | 64.0 |
| pm (deg) | 73.24 | 74.01 | 76.75 | 75.06 |
| ugf (MHz) | 12.30 | 11.10 | 7.59 | 11.03 |
| gain (dB) | 89.7 | 87.4 | 87.9 | 87.9 |
| startup, 1 us ramp (us) | 1.43 | 1.40 | 1.36 | 1.65 |
| startup, 100 us ramp (us) | 0 | 0 | 0 | 0 |
| startup from the ramp's start, 100 us ramp (us) | 81.6 | 76.5 | 60.1 | 86.1 |
| wake (us) | 1.57 | 1.49 | 1.53 | 1.75 |
| startup_device (%) | 2e-38 | 2e-22 | 6e-21 | 3e-25 |
| iref (uA) | 10.61 | 13.22 | 9.69 | 13.94 |
| pd_current (uA) | 0.0002 | 0.0018 | 0.0031 | 0.0007 |
| ibias_restart (us) | 1.53 | 1.48 | 1.48 | 1.73 |
| saturation (mV), schematic | 140.3 | 186.8 | 152.4 | 199.1 |

The slowest settling at a crossing, 97.3 ns at ff_hot_wcs, follows its UGF (7.59 MHz with high
passives) and stays under the locked corners' worst, 100.6 ns at ss_hot.
