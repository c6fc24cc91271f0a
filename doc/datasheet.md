# donau-refbuf datasheet

Reference buffer for a 10-bit SAR ADC, IHP SG13G2, sg13_hv MOS, rppd, cap_cmim. Top netlist
spice/refbuf.sp (`refbuf VIN VOUT PD AVDD AVSS`).

## Pins

| Pin | Direction | Type | Range |
|---|---|---|---|
| VIN | in | analog, a MOS gate | 1.2 V; source resistance Rs with Rs C_INP <= 10 ns, i.e. Rs <= 40 kOhm (benches use 10 kOhm of rppd) |
| VOUT | out | analog | 1.2 V into the CDAC, 5 pF nominal load, 1 pF kicks |
| PD | in | AVDD-level logic, high = power-down | 0 or AVDD, 2 ns edges in the benches |
| AVDD | supply | | 3.0 to 3.6 V |
| AVSS | ground | | 0 V |

Default conditions: VIN 1.2 V through 10 kOhm rppd, 5 pF cap_cmim on VOUT, PD low. Corners (locked):
tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, wcs passives), ss_hot (ss, 3.0 V, 85 C, wcs),
ff_hot (ff, 3.6 V, 85 C, bcs).

## Figures by corner

Run: `signoff run signoff/refbuf.toml`, 2026-12-25, on the committed netlists. Source: **schematic**
for every figure (junction areas given, estimated wire loads on N1 30 fF, X 10 fF, VOUT 50 fF; no
layout is drawn yet, so no figure is from an extracted layout; no model exists yet).

| Figure (bench) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| settle_ns (kick), worse of both kicks | <= 400 | 76.7 | 92.5 | 100.0 | 60.9 |
| gain_db (loop) | >= 66 | 89.2 | 90.4 | 88.8 | 87.7 |
| ugf_mhz (loop) | >= 5 | 9.47 | 8.43 | 7.53 | 11.11 |
| pm_deg (loop) | >= 55 | 75.0 | 75.7 | 77.3 | 73.5 |
| psrr100k_db (psrr) | >= 30 | 95.7 | 93.9 | 92.4 | 97.6 |
| psrr1m_db (psrr), stretch | >= 20 | 58.0 | 56.7 | 55.5 | 59.8 |
| AVSS rejection 100 kHz / 1 MHz, dB (psrr), no row | - | 39.7 / 19.8 | 38.7 / 18.8 | 37.7 / 17.8 | 41.1 / 21.2 |
| idd_ua (power) | <= 400 at tt | 222 | - | - | - |
| worst_err_mv (conversion) | <= 0.6 at tt | below 0.001 | - | - | - |
| ready_us (startup), 1 us / 100 us ramp | <= 20 | 1.38 / 0 | 1.73 / 0 | 2.02 / 0 | 1.08 / 0 |
| ready_us (wake), own row | <= 10 | 1.52 | 1.92 | 2.12 | 1.25 |
| iref_ua (startup), own row | 5 to 20 | 10.08 | 7.75 | 10.16 | 13.23 |
| istart_pct (startup), own row | <= 1 | 2e-27 | 1e-36 | 1e-23 | 2e-22 |
| idd_pd_ua (pdown), own row | <= 1 | 0.0006 | 0.0004 | 0.0008 | 0.0061 |
| sat_margin_mv (sat), own row | >= 50 | 147 | 116 | 162 | 187 |
| wake_us (ibias), own row | <= 10 | 1.48 | 1.84 | 2.07 | 1.21 |
| compl_pct (ibias_out), own row | <= 1 | 0.002 | 0.002 | 0.003 | 0.004 |

Mismatch (fixed seeds, same run): offset vos_mv at tt, 40 samples: mean 0.14 mV, sigma 1.81 mV,
mean - 3 sigma -5.30 mV, mean + 3 sigma +5.58 mV (limit +-9). Phase margin at ff_hot, 20 samples:
73.1 to 74.0 deg (own row, >= 55 in every sample).

The conversion error reads below 1 uV at the end of every 400 ns trial: the kick has settled by
about 100 ns. ngspice's `meas` keeps about 7 significant digits, so the bench resolves 1 uV at 1.2 V,
well under the 0.6 mV limit.

## The bias reference alone (refbuf_ibias)

Beta multiplier, K = 4, R0 rppd 2/74 um (about 9.6 kOhm): I = 1/(2 beta1 R0^2), gm(MN1) = 1/R0, both
branches cascoded with resistor-biased cascode gates; start-up XMSU fires while NB is low and is
reverse-biased once the reference runs. Benches ibias (IREF into an NMOS diode, AVDD ramp of 1 us,
PD high for 10 us, then released) and ibias_out (IREF pin swept 0.6 to 1.9 V, AVDD steps and AC),
same run as above, schematic.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| IREF (uA) | 10.08 | 7.75 | 10.16 | 13.23 |
| ready after the ramp (us) | 1.34 | 1.71 | 1.97 | 1.08 |
| restart after PD (us) | 1.48 | 1.84 | 2.07 | 1.21 |
| AVDD current in PD (nA) | 0.67 | 0.43 | 0.82 | 1.48 |
| IREF change per volt of AVDD, DC / 100 kHz (%/V) | 0.10 / 0.91 | 0.12 / 1.20 | 0.07 / 0.92 | 0.16 / 0.70 |

## Plots

Made by `make plots` (docs/plots/make_plots.py), 2026-12-25: benches kick and loop at the four
locked corners, schematic netlists.

![kick recovery](plots/kick.png)

![loop gain](plots/loop.png)

## Sizes and sensitivities (hand analysis, checked against the tt runs above)

- UGF = gm1 / (2 pi Cc): gm1 93 uS at 10 uA a side (simulated), Cc 1.5 pF: 9.9 MHz by hand, 9.47 MHz
  simulated. Cc +10% lowers UGF by 9%; with Cc = 2 pF the ideal-current runs gave 5.5 MHz at ss_hot.
- Second pole p2 = gm6 / CL: gm6 0.92 mS (simulated), CL 5 pF: 29 MHz. Rz = 1/(uCox (W/L)Z Vov,Z)
  puts the zero on p2 at Rz gm6 = 1 + CL/Cc = 4.3. (W/L)Z 3.3 (simulated choice). In design-time runs
  of the core with an ideal 10 uA in place of refbuf_ibias (not part of CI), (W/L)Z 4.0 lowered the
  margin at tt by 3.8 deg and 2.7 raised it by 4.6 deg, with UGF moving by under 5%.
- MZ's overdrive VGS - VT is 431 mV at ss_cold and 625 mV at ff_hot (sat bench, same run), above the 0.3 V
  that keeps MZ from saturating on a kick.
- Supply current 222 uA at tt: reference about 31 uA (with the 10 uA IREF it sources), the core's two
  PMOS bias branches 20 uA, tail 20 uA, replica 30 uA, second stage 120 uA (design split).
