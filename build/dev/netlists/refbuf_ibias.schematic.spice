* refbuf_ibias
.subckt refbuf_ibias IREF PD AVDD AVSS
XR AVDD A AVSS rppd w=0.5u l=490u b=0
XN1 A A AVSS AVSS sg13_hv_nmos w=10u l=2u
XN2 B A AVSS AVSS sg13_hv_nmos w=10u l=2u
XP1 B B AVDD AVDD sg13_hv_pmos w=30u l=2u ng=2
XMOUT IREF B AVDD AVDD sg13_hv_pmos w=30u l=2u ng=2
.ends refbuf_ibias
