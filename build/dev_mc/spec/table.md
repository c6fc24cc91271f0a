| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the unity-gain loop with 5 pF of load; extracted, every corner | at least 55 | 73.421 | deg | ff_hot | 73.421 | 73.421 | met on the schematic |
| Unity-gain frequency into 5 pF; extracted, worst corner | at least 5 | 11.268 | MHz | ff_hot | 11.268 | 11.268 | met on the schematic |
| Open-loop DC gain; every corner | at least 66 | 87.688 | dB | ff_hot | 87.688 | 87.688 | met on the schematic |
| Phase margin with 20 fixed-seed mismatch samples at ff_hot, every sample (design review DR-7) | at least 55 | 73.016 | deg | ff_hot sample 7 | 73.016 | 73.768 | met on the schematic |
