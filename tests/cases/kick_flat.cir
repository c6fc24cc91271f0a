* kick_flat: kick 1 dips only 0.3 mV (it never leaves the +-0.6 mV band); kick 2 is clean,
* last exit at 100 ns. VOUT 1.2 V.
.param t1=2u t2=5u v1=1.2
VOUT vout 0 pwl(0 {v1}
+ {t1+2n} {v1} {t1+5n} {v1-0.3m} {t1+50n} {v1}
+ {t2+2n} {v1} {t2+5n} {v1+0.2} {t2+90n} {v1+1.2m} {t2+100n} {v1+0.6m} {t2+110n} {v1})
RL vout 0 1k
VIN vin 0 1.2                          $ a source that absorbs the kick-back
RLI vin 0 1k
