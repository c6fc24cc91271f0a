* ---------------------------------------------------------------------------
* refbuf_amp.sp: two-stage Miller amplifier, signal devices
* ---------------------------------------------------------------------------
* Junction areas: the kit's defaults (as = 0, computed from w and ng).

.subckt refbuf_amp INP INM S N1 VOUT AVSS

* ---- input pair, bulk on S
XM1 D1   INM S    S    sg13_hv_pmos w=40u l=2u ng=4 ; gm/Id 9.3 at 10 uA: UGF 9.5 MHz with Cc 1.5 pF; 80 um2 for offset
XM2 N1   INP S    S    sg13_hv_pmos w=40u l=2u ng=4 ; matched to M1, common centroid

* ---- mirror load
XM3 D1   D1  AVSS AVSS sg13_hv_nmos w=9u  l=3u      ; 27 um2 for offset; W/L 3 puts VGS3 at VGS6, mean offset near 0
XM4 N1   D1  AVSS AVSS sg13_hv_nmos w=9u  l=3u      ; matched to M3

* ---- second stage, its load M7 in refbuf_mirrors
XM6 VOUT N1  AVSS AVSS sg13_hv_nmos w=40u l=1u ng=4 ; 3 uA/um at 120 uA: gm6 near 1 mS; L 1 keeps Cgs6 on N1 small

.ends refbuf_amp
