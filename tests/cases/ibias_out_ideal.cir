* ibias_out_ideal: known IREF laws for the ibias_out bench's measurement, no kit devices.
* Instance A (into VLOADA, pin held at 0 V): IREF = ia0 (1 + sa (V(AVDD) - vdd)) from a B source,
*   plus a capacitor ca from AVDD to the pin. So iref_ua = 1e6 ia0, sdc_pct_per_v = 100 sa, and
*   at 100 kHz |I| = |ia0 sa + j 2 pi 100k ca| per volt of AVDD ripple.
* Instance B (into VPIN, swept 0.6 to 1.9 V): IREF = ib0 (1 + b1 x + b2 x^2 + bump g(x)),
*   x = V(IREFB) - 1.2 V, g(x) = exp(-((x - 0.3)/50 mV)^2): a bump of height bump at 1.5 V.
* The sources are the bench's own names: VAVDD (DC vdd, AC 1), VLOADA, VPIN.
* The case supplies vdd ia0 sa ca ib0 b1 b2 bump.
.csparam vdd={vdd}
.option reltol=1e-6                    $ else the DC sweep keeps B linearised (0.5 nA off)
vavss avss 0 0
vavdd avdd avss dc {vdd} ac 1
BA    avss irefa i = {ia0} * (1 + {sa} * (v(avdd) - {vdd}))
CA    avdd irefa {ca}
vloada irefa avss 0
BB    avss irefb i = {ib0} * (1 + {b1} * (v(irefb) - 1.2) + {b2} * (v(irefb) - 1.2)^2
+ + {bump} * exp(-((v(irefb) - 1.5) / 0.05)^2))
vpin  irefb avss 1.2
.save i(vloada) i(vpin) v(irefb)
