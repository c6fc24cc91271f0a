| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ADC conversion: recovery to within 0.6 mV after a 1 pF cap_cmim kick through a kit MOS switch, 5 pF load; extracted, every corner | at most 400 | 73.498 | ns | tt | 73.498 | 73.498 | met on the schematic |
