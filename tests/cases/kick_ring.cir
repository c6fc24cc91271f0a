* kick_ring: kick 1 comes back into the band at 50 ns, rings out again above the band
* (+1 mV, an overshoot on the far side) from 120 ns and re-enters at 130 ns: its last exit
* is at 130 ns, not the first entry. Kick 2 is clean, last exit at 100 ns. VOUT 1.2 V.
.param t1=2u t2=5u v1=1.2
VOUT vout 0 pwl(0 {v1}
+ {t1+2n} {v1} {t1+5n} {v1-0.2} {t1+40n} {v1-1.2m} {t1+50n} {v1-0.6m} {t1+60n} {v1}
+ {t1+110n} {v1} {t1+120n} {v1+0.6m} {t1+125n} {v1+1m} {t1+130n} {v1+0.6m} {t1+140n} {v1}
+ {t2+2n} {v1} {t2+5n} {v1+0.2} {t2+90n} {v1+1.2m} {t2+100n} {v1+0.6m} {t2+110n} {v1})
RL vout 0 1k
VIN vin 0 1.2                          $ a source that absorbs the kick-back
RLI vin 0 1k
