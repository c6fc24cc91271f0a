* n1_no_net: refbuf_core with no net n1

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
Cw1 n10 AVSS 5f
X1 VOUT n10 AVSS AVSS sg13_hv_nmos w=10u l=1u
.ends refbuf_core
