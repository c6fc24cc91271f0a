* kick_stuck: each kick ramps back linearly for 200 ns to its pre-kick value less o1
* (kick 1, from below) or plus o2 (kick 2, from above), and stays there. With o = 1 mV the
* kick never re-enters the +-0.6 mV band; with o = 0 it does, at 199.4 ns. VOUT 1.2 V.
* After window 1 (3.6 us to 4 us) VOUT returns to 1.2 V before kick 2.
* The case supplies o1, o2.
.param t1=2u t2=5u v1=1.2
VOUT vout 0 pwl(0 {v1}
+ {t1+2n} {v1} {t1+5n} {v1-0.2} {t1+200n} {v1-o1}
+ 3.6u {v1-o1} 4u {v1} {t2+2n} {v1} {t2+5n} {v1+0.2} {t2+200n} {v1+o2})
RL vout 0 1k
VIN vin 0 1.2                          $ a source that absorbs the kick-back
RLI vin 0 1k
