* model_macro: the model's amplifier in ideal elements, loop gain and output impedance
* The first stage draws gm1 (VIN - FB) out of N1; Rz and Cc run from N1 to VOUT; the second
* stage draws gm6 V(N1) out of VOUT. Known answer: A0 87.9588 dB (gm1 gm6 / (g1 go) = 25000),
* A2 40 dB, GBW 10.6103 MHz, p2 31.8310 MHz, zero 53.0516 MHz (1 / (2 pi Cc (Rz - 1/gm6))),
* CL 5 pF. The third copy adds 10 pF on N1, a third pole that the model cannot follow.

*---- Parameters ----
.param gm1=100u g1=0.4u rz=3k cc=1.5p gm6=1m go=10u cl=5p c1=10p

*---- Loop gain, a voltage injected between VOUT and FB ----
G1  n1 0 0 fb {gm1}
R1  n1 0 {1/g1}
RZ  n1 x {rz}
CC  x vout {cc}
G6  vout 0 n1 0 {gm6}
RO  vout 0 {1/go}
CL  vout 0 {cl}
VX  fb vout dc 0 ac 1

*---- Output impedance, the loop closed ----
G1Z m1 0 0 mout {gm1}
R1Z m1 0 {1/g1}
RZZ m1 mx {rz}
CCZ mx mout {cc}
G6Z mout 0 m1 0 {gm6}
ROZ mout 0 {1/go}
CLZ mout 0 {cl}
IZ  0 mout dc 0 ac 1

*---- Loop gain with a third pole ----
G1P p1 0 0 pfb {gm1}
R1P p1 0 {1/g1}
C1P p1 0 {c1}
RZP p1 px {rz}
CCP px pout {cc}
G6P pout 0 p1 0 {gm6}
ROP pout 0 {1/go}
CLP pout 0 {cl}
VXP pfb pout dc 0 ac 1

*---- Control ----
.control
set num_threads=1
ac dec 40 1 1g
let t = -v(vout)/v(fb)
let z = v(mout)
let tp = -v(pout)/v(pfb)
wrdata model_macro.txt t z tp
.endc
.end
