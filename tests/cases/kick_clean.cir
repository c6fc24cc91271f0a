* kick_clean: a known VOUT for the kick bench's measurement, no kit devices.
* VOUT drifts from v0 to v1 by 1 us, sits at v1 until kick 1, moves to v2 between the
* kicks (4 us to 4.5 us, outside both windows) and sits at v2 until kick 2.
* Kick 1 (edge t1) drops by a1 (< 0) in 3 ns after a 2 ns gate edge, ramps back and crosses
* v1 - 0.6 mV upwards at t1 + x1, its last exit from the band; it ends at v1 at t1 + x1 + 10 ns.
* Kick 2 (edge t2) rises by a2 (> 0) and crosses v2 + 0.6 mV downwards at t2 + x2.
* VIN sits at 1.2 V; on kick 1 it departs by b1 in 2 ns, ramps back and crosses 1.2 V +- 0.6 mV
* at t1 + y1, its last exit, and ends at 1.2 V + e1 by t1 + y1 + 10 ns (likewise b2, y2, e2).
* The case supplies v0 v1 v2 a1 a2 x1 x2 b1 b2 y1 y2 e1 e2. Edge times are the bench's own:
* 2 us and 5 us.
.param t1=2u t2=5u
VOUT vout 0 pwl(0 {v0} 1u {v1}
+ {t1+2n} {v1} {t1+5n} {v1+a1} {t1+x1-10n} {v1-1.2m} {t1+x1} {v1-0.6m} {t1+x1+10n} {v1}
+ 4u {v1} 4.5u {v2}
+ {t2+2n} {v2} {t2+5n} {v2+a2} {t2+x2-10n} {v2+1.2m} {t2+x2} {v2+0.6m} {t2+x2+10n} {v2})
RL vout 0 1k
VIN vin 0 pwl(0 1.2
+ {t1+2n} 1.2 {t1+4n} {1.2+b1} {t1+y1-10n} {1.2+2*sgn(b1)*0.6m} {t1+y1} {1.2+sgn(b1)*0.6m} {t1+y1+10n} {1.2+e1}
+ {t1+1u} {1.2+e1} {t1+1.01u} 1.2
+ {t2+2n} 1.2 {t2+4n} {1.2+b2} {t2+y2-10n} {1.2+2*sgn(b2)*0.6m} {t2+y2} {1.2+sgn(b2)*0.6m} {t2+y2+10n} {1.2+e2})
RLI vin 0 1k
