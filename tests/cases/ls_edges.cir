* ls_edges: known IN, PD and shifter current for the ls bench's measurement, no kit devices.
* The bench's own parameter lines come first (tramp, tup, ton, toff, ton2, tlost).
* IN: 1 ns edges at ton (rise), toff (fall) and ton2 (rise), crossing DVDD/2 0.5 ns in;
*   it falls with DVDD from tlost in 1 us.
* PD (AVDD level): follows the AVDD ramp to vdd at tramp, dips to up % of vdd 1 us later
*   and is back 0.5 us after that. It falls to lrun x vdd drun after IN's run edge and rises
*   to lpd x vdd dpd after IN's power-down edge (1 ns edges: with lrun = 0 and lpd = 1 it
*   crosses vdd/2 drun and dpd after IN does), and falls again at ton2. From tlost it rises
*   to lost % of vdd in 2 us.
* Shifter current (a sink on the shifter's own supply VDDL): a 5 uA surge for 1 us after
*   each edge of IN, irun from ton to toff and ipd from toff to ton2.
* The case supplies up lost drun dpd lrun lpd irun ipd, and vdd dvdd for the bench's
* .csparam lines.
VDD  avdd  0 pwl(0 0 {tramp} {vdd})
VDDL avddl 0 pwl(0 0 {tramp} {vdd})
IL   avddl 0 pwl(0 0 {ton} 0 {ton+1n} 5u {ton+1u} 5u {ton+1.01u} {irun} {toff} {irun}
+                {toff+1n} 5u {toff+1u} 5u {toff+1.01u} {ipd} {ton2} {ipd} {ton2+1n} 5u)
VIN  in    0 pwl(0 0 {ton} 0 {ton+1n} {dvdd} {toff} {dvdd} {toff+1n} 0 {ton2} 0
+                {ton2+1n} {dvdd} {tlost} {dvdd} {tlost+1u} 0)
VPD  pd    0 pwl(0 0 {tramp} {vdd} {tramp+0.5u} {vdd} {tramp+1u} {vdd*up/100}
+                {tramp+1.5u} {vdd}
+                {ton+drun} {vdd} {ton+drun+1n} {vdd*lrun}
+                {toff+dpd} {vdd*lrun} {toff+dpd+1n} {vdd*lpd}
+                {ton2+drun} {vdd*lpd} {ton2+drun+1n} 0
+                {tlost} 0 {tlost+2u} {vdd*lost/100})
RL   pd    0 1meg
