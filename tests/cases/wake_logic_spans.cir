* wake_logic_spans: known VOUT, ready and IREF in the four spans of the wake_logic bench.
* The bench's own parameter lines come first (ten, tch1, tch2, tend, ten2, tend2). Times tvK,
*   trK, tdK are counted from span K's start (ten, tch1, tch2, ten2).
* VOUT: 0 until 50 ns after en; in span K it holds vfK + dvh from 0.5 us (span 0) or 60 ns
*   (spans 1, 2) after the start to tvK and steps to vfK in 10 ns (with |dvh| = 0.9 mV it leaves
*   the +-0.6 mV band last at tvK + 3.3 ns). vfK = 1.2 V + vosK; VIN is 1.2 V. Between tend
*   and ten2 (power-down) VOUT falls to 0 in 0.5 us and stays there until 50 ns after ten2,
*   then behaves as in span 0.
* ready: rises at tr0 (1 ns to DVDD, DVDD/2 at tr0 + 0.5 ns); in spans 1 and 2 falls at tdK and
*   rises at trK; falls at tend and rises at tr3 in span 3. A pulse of ag at tg (absolute, 20 ns
*   wide, none with ag = 0).
* IREF (the current of XDUT.VIREF) is irefK from 0.5 us after span K's start, 1 nA from 0.5 us
*   after tend until 0.5 us after ten2.
* The case supplies dvh vos0-3 tv0-3 tr0-3 td1 td2 tg ag iref0-3, and dvdd.
.param vf0={1.2+vos0} vf1={1.2+vos1} vf2={1.2+vos2} vf3={1.2+vos3}
VIN  vin   0 1.2
VOUT vout  0 pwl(0 0 {ten+50n} 0 {ten+0.5u} {vf0+dvh} {ten+tv0} {vf0+dvh} {ten+tv0+10n} {vf0}
+                {tch1+50n} {vf0} {tch1+60n} {vf1+dvh} {tch1+tv1} {vf1+dvh} {tch1+tv1+10n} {vf1}
+                {tch2+50n} {vf1} {tch2+60n} {vf2+dvh} {tch2+tv2} {vf2+dvh} {tch2+tv2+10n} {vf2}
+                {tend} {vf2} {tend+0.5u} 0 {ten2+50n} 0 {ten2+0.5u} {vf3+dvh} {ten2+tv3} {vf3+dvh}
+                {ten2+tv3+10n} {vf3})
VRDY rdyk  0 pwl(0 0 {ten+tr0} 0 {ten+tr0+1n} {dvdd}
+                {tch1+td1} {dvdd} {tch1+td1+1n} 0 {tch1+tr1} 0 {tch1+tr1+1n} {dvdd}
+                {tch2+td2} {dvdd} {tch2+td2+1n} 0 {tch2+tr2} 0 {tch2+tr2+1n} {dvdd}
+                {tend} {dvdd} {tend+1n} 0 {ten2+tr3} 0 {ten2+tr3+1n} {dvdd})
VGLI ready rdyk pwl(0 0 {tg} 0 {tg+1n} {ag} {tg+20n} {ag} {tg+21n} 0)
VDDI vddi  0 3.3                       $ the IREF device's own rail
XDUT vddi stub_refbuf
.subckt stub_refbuf vddi
VIREF vddi iref 0                      $ the IREF meter of spice/refbuf.sp
XI iref stub_ref
.ends stub_refbuf
.subckt stub_ref vddi
ROUT  vddi d 1                         $ the reference's output; IREF = IB
IB    d 0 pwl(0 1n {ten+0.5u} 1n {ten+1u} {iref0} {tch1+0.5u} {iref0} {tch1+1u} {iref1}
+             {tch2+0.5u} {iref1} {tch2+1u} {iref2} {tend+0.5u} {iref2} {tend+1u} 1n
+             {ten2+0.5u} 1n {ten2+1u} {iref3})
.ends stub_ref
.save v(vout) v(vin) v(ready) i(v.xdut.viref)
