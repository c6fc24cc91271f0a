# Crossings

The specification asks, before the corners count as closed, for each block's shortest benches at
the crossings its ranges allow. benches/crossings.toml adds four corners to the project's
configuration; `make crossings` runs the benches ibias (the reference), sat, loop, kick, pdown, wake
and startup (the core and the whole buffer) there, without mismatch samples.

Run: `make crossings`, 2026-12-25, schematic netlists (no layout drawn yet). Corners:
ss_cold_bcs (ss, 3.0 V, -40 C, bcs passives), ff_hot_lowv (ff, 3.0 V, 85 C, bcs), ff_hot_wcs
(ff, 3.6 V, 85 C, wcs), ss_hot_bcs (ss, 3.0 V, 85 C, bcs). Every row below was met; no block stopped
working, so no case was added as a row.

| Row (bench.figure) | ss_cold_bcs | ff_hot_lowv | ff_hot_wcs | ss_hot_bcs |
|---|---|---|---|---|
| settle | 57.87 | 61.38 | 96.47 | 63.59 |
| pm | 72.8 | 73.53 | 76.26 | 74.65 |
| ugf | 12.31 | 11.11 | 7.585 | 11.04 |
| gain | 90.04 | 87.73 | 88.27 | 88.19 |
| startup tramp=1e-06 | 1.413 | 1.41 | 1.363 | 1.653 |
| startup tramp=0.0001 | 0 | 0 | 0 | 0 |
| saturation | 140.3 | 186.8 | 152.4 | 199.1 |
| wake | 1.554 | 1.49 | 1.524 | 1.744 |
| startup_device tramp=1e-06 | 1.876e-38 | 2.078e-22 | 6.256e-21 | 3.433e-25 |
| startup_device tramp=0.0001 | 1.876e-38 | 2.078e-22 | 6.256e-21 | 3.433e-25 |
| iref tramp=1e-06 | 10.61 | 13.22 | 9.688 | 13.94 |
| iref tramp=0.0001 | 10.61 | 13.22 | 9.688 | 13.94 |
| pd_current | 0.0003802 | 0.002975 | 0.00613 | 0.0008021 |
| ibias_restart | 1.527 | 1.476 | 1.476 | 1.726 |
