* iref_load: a known IREF for the iref bench's measurement, no kit devices.
* The bench's own parameter lines come first (tramp, tsettle, tstop).
* IREF (through VIREF into the load, positive as in the bench): 0 until 1 us, then i0 until
*   tstop - 3.4 us, a pulse of ip from tstop - 3.3 us to tstop - 3 us (before the last 2 us),
*   ifin from tstop - 2.9 us, ramping by the fraction dfin over the last 2 us.
* Stall: from tstall a source that flips against its own output (no solution) stops the
*   transient with "timestep too small"; a tstall past tstop leaves the run whole.
* The case supplies i0 ip ifin dfin tstall.
VA    a  0 1
VIREF a  ld 0
ILD   ld 0 pwl(0 0 1u 0 1.1u {i0} {tstop-3.4u} {i0} {tstop-3.3u} {ip} {tstop-3u} {ip}
+                {tstop-2.9u} {ifin} {tstop-2u} {ifin} {tstop} {ifin*(1+dfin)})
BST   st 0 v = time > tstall ? (v(sr) > 0.5 ? 0 : 1) : 0
RST   st sr 1k
RSR   sr 0 1meg
.save i(viref)
