* refbuf_amp: two-stage Miller amplifier of donau-refbuf, without its bias and
* compensation (hand-written). PMOS input pair, NMOS mirror load, NMOS common-source
* second stage; the second stage's PMOS current-source load (M7) sits in refbuf_mirrors.
* INP (the reference) drives M2, whose drain is N1: non-inverting to VOUT.
* INM (FB, tied to VOUT one level up) drives M1 on the diode side.
* Junction areas: the kit's defaults (as, ad, ps, pd computed by the model from w and ng).
.subckt refbuf_amp INP INM S N1 VOUT AVSS
XM1 D1  INM S S   sg13_hv_pmos w=40u l=2u ng=4 ; W/L 20 at 10 uA: gm/Id 9.3, gm1 93 uS (simulated at tt) for UGF 9.5 MHz with Cc 1.5 pF; 80 um2 for offset; bulk on S, no body effect
XM2 N1  INP S S   sg13_hv_pmos w=40u l=2u ng=4 ; matched to M1 (common centroid in layout)
XM3 D1  D1  AVSS AVSS sg13_hv_nmos w=9u l=3u   ; 27 um2 (>= 25 for offset); W/L 3 puts VGS3 at VGS6: mean offset near 0; mirror pole above 50 MHz by hand
XM4 N1  D1  AVSS AVSS sg13_hv_nmos w=9u l=3u   ; matched to M3
XM6 VOUT N1 AVSS AVSS sg13_hv_nmos w=40u l=1u ng=4 ; 120 uA at 3 uA/um: gm6 about 1 mS, p2 near 30 MHz with 5 pF; L 1 keeps Cgs6 (N1) small
.ends refbuf_amp
