* nodvdd_supply: known AVDD current, VOUT and PD for the nodvdd bench's measurement, no kit
* devices. The bench's own parameter lines come first (tramp; the run ends 30 us past it).
* AVDD ramps to vdd by tramp. The IP is an ideal sink from AVDD: isurge from the ramp's end
* to tramp + 24 us, ia from 24.01 us and ib from 27.51 us past it, so the last 5 us average
* (ia + ib) / 2 less 0.1 % of ib - ia. VOUT rises to vo and PD to ppd % of vdd with AVDD.
* The case supplies isurge ia ib vo ppd, and vdd for the bench's .csparam lines.
VDD  avdd 0 pwl(0 0 {tramp} {vdd})
IDD  avdd 0 pwl(0 0 {tramp} {isurge} {tramp+24u} {isurge} {tramp+24.01u} {ia}
+               {tramp+27.5u} {ia} {tramp+27.51u} {ib})
VOUT vout 0 pwl(0 0 {tramp} {vo})
VPD  pd   0 pwl(0 0 {tramp} {vdd*ppd/100})
