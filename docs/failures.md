# Design failures

## refbuf_ibias: the PD edge turned the start-up device on (115 uA)

- Seen: `benches/ibias.sp` at tt, tramp 1 us (start-up plot): |I(XMSU)| peaked at 115 uA for about
  10 ns when PD rose, while the core was being clamped.
- Cause: the start-up pull-up MPU (0.5/100 um) had its gate on PD. Its large channel charge, dumped
  by the PD edge, kicked the start-up gate SU from 0 to 3.2 V before MND3 could hold it.
- Fix: MPU's gate is tied to AVSS (its channel never moves) and a small PMOS switch MPUS (1/0.5 um,
  gate PD) in series turns the pull-up off. The spike is gone; wake_us moved by 0.01 us.
