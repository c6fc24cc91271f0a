* The cells of bench loop
* refbuf_ibias
.subckt refbuf_ibias IREF PD AVDD AVSS
XR AVDD A AVSS rppd w=0.5u l=490u b=0
XN1 A A AVSS AVSS sg13_hv_nmos w=10u l=2u
XN2 B A AVSS AVSS sg13_hv_nmos w=10u l=2u
XP1 B B AVDD AVDD sg13_hv_pmos w=30u l=2u ng=2
XMOUT IREF B AVDD AVDD sg13_hv_pmos w=30u l=2u ng=2
.ends refbuf_ibias

* refbuf_core
.subckt refbuf_mirrors IREF TAIL LOAD REP PD PDB AVDD AVSS
XMN1 VBN VBN AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2
XMN1C IREF IREF VBN AVSS sg13_hv_nmos w=20u l=2u ng=2
XMN2 NB2 VBN AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2
XMN2C VBP IREF NB2 AVSS sg13_hv_nmos w=20u l=2u ng=2
XMN3 NB3 VBN AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2
XMN3C VBPC IREF NB3 AVSS sg13_hv_nmos w=20u l=2u ng=2
XMP1 NP1 VBP AVDD AVDD sg13_hv_pmos w=30u l=2u ng=2
XMP1C VBP VBPC NP1 AVDD sg13_hv_pmos w=30u l=1u ng=2
XMP2 VBPC VBPC AVDD AVDD sg13_hv_pmos w=4u l=2u
XMPT NT VBP AVDD AVDD sg13_hv_pmos w=60u l=2u ng=4
XMPTC TAIL VBPC NT AVDD sg13_hv_pmos w=60u l=1u ng=4
XM7 N7 VBP AVDD AVDD sg13_hv_pmos w=360u l=2u ng=12
XM7C LOAD VBPC N7 AVDD sg13_hv_pmos w=360u l=1u ng=12
XMPR REP VBP AVDD AVDD sg13_hv_pmos w=90u l=2u ng=6
XCBP AVDD VBP cap_cmim w=20u l=20u
XCBPC AVDD VBPC cap_cmim w=20u l=20u
XMPD1 VBP PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XMPD2 VBPC PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XMPD3 VBN PD AVSS AVSS sg13_hv_nmos w=2u l=0.5u
XMPD4 IREF PD AVSS AVSS sg13_hv_nmos w=2u l=0.5u
.ends refbuf_mirrors

.subckt refbuf_amp INP INM S N1 VOUT AVSS
XM1 D1 INM S S sg13_hv_pmos w=40u l=2u ng=4
XM2 N1 INP S S sg13_hv_pmos w=40u l=2u ng=4
XM3 D1 D1 AVSS AVSS sg13_hv_nmos w=9u l=3u
XM4 N1 D1 AVSS AVSS sg13_hv_nmos w=9u l=3u
XM6 VOUT N1 AVSS AVSS sg13_hv_nmos w=40u l=1u ng=4
.ends refbuf_amp

.subckt refbuf_comp VOUT N1 VZ AVSS
XCC X VOUT cap_cmim w=31.6u l=31.6u
XMZ N1 VZ X AVSS sg13_hv_nmos w=6.6u l=2u
XCWX X AVSS cparasitic c=10f
.ends refbuf_comp

.subckt refbuf_replica VZ PD PDB AVDD AVSS
XMSW D2 PD VZ AVDD sg13_hv_pmos w=10u l=0.5u
XMR2 D2 VZ R1 AVSS sg13_hv_nmos w=5u l=2u
XMR1 R1 R1 AVSS AVSS sg13_hv_nmos w=10u l=1u
XMPU VZ PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
.ends refbuf_replica

.subckt refbuf_core VIN FB VOUT IREF PD AVDD AVSS
XBIAS IREF S VOUT VZ PD PDB AVDD AVSS refbuf_mirrors
XAMP VIN FB S N1 VOUT AVSS refbuf_amp
XCOMP VOUT N1 VZ AVSS refbuf_comp
XREP VZ PD PDB AVDD AVSS refbuf_replica
XMIP PDB PD AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XMIN PDB PD AVSS AVSS sg13_hv_nmos w=1u l=0.5u
XMPO VOUT PD AVSS AVSS sg13_hv_nmos w=0.5u l=10u
XCWN1  N1   AVSS cparasitic c=30f
XCWO   VOUT AVSS cparasitic c=50f
.ends refbuf_core
