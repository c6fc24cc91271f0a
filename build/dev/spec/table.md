| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ADC conversion: recovery to within 0.6 mV after a 1 pF cap_cmim kick through a kit MOS switch, 5 pF load; extracted, every corner | at most 400 | 113.58 | ns | ss_hot | 60.042 | 113.58 | met on the schematic |
| Phase margin of the unity-gain loop with 5 pF of load; extracted, every corner | at least 55 | 73.421 | deg | ff_hot | 73.421 | 77.6 | met on the schematic |
| Unity-gain frequency into 5 pF; extracted, worst corner | at least 5 | 6.7081 | MHz | ss_hot | 6.7081 | 11.268 | met on the schematic |
| Open-loop DC gain; every corner | at least 66 | 87.688 | dB | ff_hot | 87.688 | 90.327 | met on the schematic |
