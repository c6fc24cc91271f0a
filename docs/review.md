# Design review table

For each finding of the architecture's design review (DR-1 to DR-11), where the project handles it
and the bench, row or run that shows it. Figures are from `signoff run signoff/refbuf.toml`,
2026-12-25, on the schematic (no layout is drawn yet). The cases of the second review of the plan are
in doc/design_review.rst.

| Id | Handled by | Shown by | What that run gives now |
|---|---|---|---|
| DR-1 | refbuf_core has an FB pin, tied to VOUT only in spice/refbuf.sp | benches/loop.sp: ibias + core, a zero-DC voltage source between VOUT and FB (FB drives only M1's gate); rows gain, ugf, pm | gain >= 87.7 dB, ugf >= 7.53 MHz, pm >= 73.5 deg over the four corners; on the schematic, the extracted core is pending (core_layout) |
| DR-2 | pair 40/2 um (80 um2 a side); mirror load M3/M4 9/3 um (27 um2, W/L 3 sized so VGS3 sits at VGS6) | row offset (benches/offset.sp, 40 seeded samples) | mean 0.14 mV, mean +- 3 sigma -5.30 to +5.58 mV at tt (limit +-9). In a design-time operating-point run of the core with an ideal 10 uA reference at tt, V(D1) = 0.8515 V and V(N1) = 0.8543 V |
| DR-3 | worst_err_mv is taken against VOUT just before the first trial | benches/conversion.sp; row conversion; vout_minus_vin_mv printed apart | worst_err_mv below 1 uV at tt; VOUT - VIN = 0.01 mV |
| DR-4 | PD pulls VZ to AVDD (MPU in refbuf_replica), MZ stays on; releasing PD re-arms the reference's start-up | own rows wake (benches/wake.sp, every corner) and ibias_restart (benches/ibias.sp) | wake <= 2.12 us (ss_hot); the reference alone restarts in <= 2.07 us. The controller's count (worst x 1.5) comes with the controller, pending |
| DR-5 | ready_us waits for VOUT and the AVDD current; startup, wake and conversion fail unless VOUT - VIN < 10 mV and IREF is 5 to 20 uA | row startup; own rows startup_device and iref | ready <= 2.02 us; start-up device current <= 2e-22 % of IREF; IREF 7.75 to 13.2 uA |
| DR-6 | MR2 at four times M6's current density: Vov,Z about 0.3 V by hand | benches/kick.sp, the worse of a discharged and a 2.4 V-precharged 1 pF; benches/sat.sp prints mz_vov_mv | settle down / up kick: 76.7 / 60.8 ns (tt), 100.0 / 82.9 ns (ss_hot); VGS - VT of MZ 431 mV (ss_cold) to 625 mV (ff_hot) |
| DR-7 | MZ 6.6/2 um (13.2 um2), MR2 5/2 um (10 um2), MR1 10/1 um (10 um2) | own row pm_mismatch: loop.pm_deg in 20 seeded samples at ff_hot | 73.1 to 74.0 deg |
| DR-8 | pair W/L 20 (40/2 um); its simulated gm/Id is 9.3, not 11, so Cc is 1.5 pF (2 pF gave 5.5 MHz at ss_hot in a design-time run) | row ugf | 7.53 MHz at ss_hot, 9.47 MHz at tt |
| DR-9 | datasheet: Rs C_INP <= 10 ns (Rs <= 40 kOhm); every bench feeds VIN through 10 kOhm of rppd | row settle (kick recovery includes INP's recovery through Rs) | 100.0 ns worst (ss_hot) |
| DR-10 | settling is measured in a transient with the real kick, not inferred from bandwidth | row settle | 60.9 to 100.0 ns over the corners |
| DR-11 | M6 40/1 um (L 1 um); N1 wiring estimate 30 fF in refbuf_core until it is drawn | rows pm, ugf on the schematic; extracted N1 pending (core_layout) | pm >= 73.5 deg with the estimate; the extracted N1 capacitance is not measured yet |
