| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the unity-gain loop with 5 pF of load; extracted, every corner | at least 55 | 74.866 | deg | tt | 74.866 | 74.866 | met on the schematic |
| Unity-gain frequency into 5 pF; extracted, worst corner | at least 5 | 9.8312 | MHz | tt | 9.8312 | 9.8312 | met on the schematic |
| Open-loop DC gain; every corner | at least 66 | 89.067 | dB | tt | 89.067 | 89.067 | met on the schematic |
