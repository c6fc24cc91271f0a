* lp_change_spans: known VOUT, AVDD current and IREF in the two spans of the lp_change bench.
* The bench's own parameter lines come first (tlp1, tlp2, tend). Times tvK, tiK are counted
*   from span K's start (tlp1, tlp2).
* VOUT: vfK + dvh from 10 ns after span K's start to tvK, then vfK within 10 ns (with
*   |dvh| = 0.9 mV it leaves the +-0.6 mV band last at tvK + 3.3 ns). vfK = 1.2 V + vosK.
* AVDD current: idK (1 + dih) from 10 ns after span K's start to tiK, then idK within 10 ns
*   (with dih = 2% it leaves +-1% last at tiK + 5 ns). IREF (XDUT.VIREF) is irefK from 0.5 us
*   after span K's start.
* The case supplies dvh vos0 vos1 tv0 tv1 dih id0 id1 ti0 ti1 iref0 iref1.
.param vf0={1.2+vos0} vf1={1.2+vos1}
VIN  vin  0 1.2
VOUT vout 0 pwl(0 1.2 {tlp1+10n} 1.2 {tlp1+20n} {vf0+dvh} {tlp1+tv0} {vf0+dvh} {tlp1+tv0+10n} {vf0}
+               {tlp2+10n} {vf0} {tlp2+20n} {vf1+dvh} {tlp2+tv1} {vf1+dvh} {tlp2+tv1+10n} {vf1})
VDD  avdd 0 3.3
ILD  avdd 0 pwl(0 200u {tlp1+10n} 200u {tlp1+20n} {id0*(1+dih)} {tlp1+ti0} {id0*(1+dih)}
+               {tlp1+ti0+10n} {id0} {tlp2+10n} {id0} {tlp2+20n} {id1*(1+dih)}
+               {tlp2+ti1} {id1*(1+dih)} {tlp2+ti1+10n} {id1})
VDDI vddi 0 3.3                        $ the IREF device's own rail
XDUT vddi stub_refbuf
.subckt stub_refbuf vddi
VIREF vddi iref 0                      $ the IREF meter of spice/refbuf.sp
XI iref stub_ref
.ends stub_refbuf
.subckt stub_ref vddi
ROUT  vddi d 1                         $ the reference's output; IREF = IB
IB    d 0 pwl(0 10u {tlp1+0.5u} 10u {tlp1+1u} {iref0} {tlp2+0.5u} {iref0} {tlp2+1u} {iref1})
.ends stub_ref
.save v(vout) v(vin) i(vdd) i(v.xdut.viref)
