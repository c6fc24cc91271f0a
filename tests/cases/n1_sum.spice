* n1_sum: N1 wiring written both ways round, with scale suffixes and plain exponents
* N1 sums to 1 + 2 + 4 + 8 + 16 + 32 = 63 fF; each other net carries a distinct power of two

.subckt refbuf_ibias IREF PD LP AVDD AVSS
Cb1 n1 AVSS 512f
R1  IREF n1 10k
.ends refbuf_ibias

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
* on N1
Cw1 n1 AVSS 1f
Cw2 VOUT n1 2e-15
Cw3 N1 s 4fF
Cw4 vz n1 0.008p
Cw5 n1 xamp_d1 c=16f
Cw6 n1
+ xcomp_x 16e-15 m=2
* beside N1
Cw7 n10 AVSS 64f
Cw8 xn1 n1x 128f
Cw9 n1_b AVSS 256f
X1 VOUT n1 AVSS AVSS sg13_hv_nmos w=10u l=1u ; M6
.ends refbuf_core
