* ls_cell_edges: known IN and PD for the ls_cell bench's measurement, no kit devices.
* The bench's own parameter lines come first (ton, toff, tend).
* IN: 1 ns edges at ton (rise) and toff (fall), crossing DVDD/2 0.5 ns in.
* PD (AVDD level): vdd from the start; falls to lrun x vdd drun after IN's run edge and
*   rises to lpd x vdd dpd after IN's power-down edge (1 ns edges: with lrun = 0 and lpd = 1
*   it crosses vdd/2 drun and dpd after IN does). drun may reach past toff and dpd below 0,
*   as long as PD falls before it rises.
* Stall: from tstall a source that flips against its own output (no solution) stops the
*   transient with "timestep too small"; a tstall past tend leaves the run whole.
* The case supplies drun dpd lrun lpd tstall, and vdd dvdd for the bench's .csparam lines.
VIN  in  0 pwl(0 0 {ton} 0 {ton+1n} {dvdd} {toff} {dvdd} {toff+1n} 0)
VPD  pd  0 pwl(0 {vdd} {ton+drun} {vdd} {ton+drun+1n} {vdd*lrun}
+              {toff+dpd} {vdd*lrun} {toff+dpd+1n} {vdd*lpd})
RL   pd  0 1meg
BST  st  0 v = time > tstall ? (v(sr) > 0.5 ? 0 : 1) : 0
RST  st  sr 1k
RSR  sr  0 1meg
