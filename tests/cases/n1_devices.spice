* n1_devices: MOS devices with N1 on each terminal, one split over a continuation line

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
X1 VOUT n1 AVSS AVSS sg13_hv_nmos w=10u l=1u
X2 n1 VIN s s sg13_hv_pmos w=10u l=2u
X3 s VIN n1 s sg13_hv_pmos w=10u l=2u
X4 AVSS AVSS AVSS n1 sg13_hv_pmos w=1u l=1u
X5 n1 n1 AVSS AVSS sg13_hv_nmos w=4.5u l=3u
X6 xcomp_x vz
+ n1 AVSS sg13_hv_nmos w=6.6u l=2u
X7 n10 xn1 AVSS AVSS sg13_hv_nmos w=1u l=1u
X8 xcomp_x VOUT cap_cmim w=31.6u l=31.6u
Cw1 n1 AVSS 3f
.ends refbuf_core
