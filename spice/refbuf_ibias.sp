* ---------------------------------------------------------------------------
* refbuf_ibias.sp: beta-multiplier bias reference with start-up
* ---------------------------------------------------------------------------
* Junction areas: explicit (as, ad, ps, pd written out).
*
* K = 4 sets gm(MN1) = 1/R0 and I = 1/(2 beta1 R0^2) in square law; the cascode drops I RN and
* I RC scale like Vov, so they track every corner. The reference runs in moderate inversion, so
* LP's segments were sized by simulation: R0 1.39 times longer gives 0.61 of the current, not
* the 0.52 of square law.

.subckt refbuf_ibias IREF PD LP AVDD AVSS

* ---- core, NMOS side
XMN1  n1   NB   AVSS AVSS  sg13_hv_nmos w=10u  l=2u    as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; W/L 5, Vov about 0.2 V at 10 uA
XMN2A n2   NB   NR   AVSS  sg13_hv_nmos w=10u  l=2u    as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; four repeats of MN1, K = 4
XMN2B n2   NB   NR   AVSS  sg13_hv_nmos w=10u  l=2u    as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; as XMN2A
XMN2C n2   NB   NR   AVSS  sg13_hv_nmos w=10u  l=2u    as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; as XMN2A
XMN2D n2   NB   NR   AVSS  sg13_hv_nmos w=10u  l=2u    as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; as XMN2A
XMNC1 NB   NC   n1   AVSS  sg13_hv_nmos w=20u  l=1u    as=6.8p   ad=6.8p   ps=40.68u pd=40.68u ; W/L 20: low VGS leaves MN1 saturated
XMNC2 PC   NC   n2   AVSS  sg13_hv_nmos w=20u  l=1u    as=6.8p   ad=6.8p   ps=40.68u pd=40.68u ; VDS(MN2) near VDS(MN1): I free of AVDD

* ---- R0 and RN, each with its LP segment
XR0   NR   NRL  AVSS       rppd         w=2u   l=73.5u b=0                                     ; about 9.5 kOhm with XSR0: 10 uA at tt
XR0L  NRL  AVSS AVSS       rppd         w=2u   l=28.5u b=0                                     ; LP segment: 0.6 of the current, tail 12 uA for ugf at ss_hot
XSR0  NRL  LPB  AVSS AVSS  sg13_hv_nmos w=20u  l=0.5u  as=6.8p   ad=6.8p   ps=40.68u pd=40.68u ; about 2% of XR0L, 0.7% of R0
XRN   NC   NBL  AVSS       rppd         w=1u   l=150u  b=0                                     ; I RN about 0.4 V: Vov(MN1) plus margin
XRNL  NBL  NB   AVSS       rppd         w=1u   l=40u   b=0                                     ; LP segment: VDS(MN1) kept at 0.6 of the current
XSRN  NBL  LPB  NB   AVSS  sg13_hv_nmos w=20u  l=0.5u  as=6.8p   ad=6.8p   ps=40.68u pd=40.68u ; about 1% of XRNL

* ---- core, PMOS side
XMP1  p1   PB   AVDD AVDD  sg13_hv_pmos w=32u  l=2u    as=10.88p ad=10.88p ps=64.68u pd=64.68u ; W/L 16, Vov about 0.2 V: IREF compliant above 1.9 V
XMP2  p2   PB   AVDD AVDD  sg13_hv_pmos w=32u  l=2u    as=10.88p ad=10.88p ps=64.68u pd=64.68u ; matched to XMP1: the two branches carry one current
XMPC1 NC   PC   p1   AVDD  sg13_hv_pmos w=32u  l=1u    as=10.88p ad=10.88p ps=64.68u pd=64.68u ; W/L 32, low VSG: MP1, MP2 saturated
XMPC2 PB   PC   p2   AVDD  sg13_hv_pmos w=32u  l=1u    as=10.88p ad=10.88p ps=64.68u pd=64.68u ; as XMPC1
XRCL  PB   PBL  AVSS       rppd         w=1u   l=35u   b=0                                     ; LP segment: MP1, MP2 saturated at 0.6 of the current
XSRC  PBL  LP   PB   AVDD  sg13_hv_pmos w=40u  l=0.5u  as=13.6p  ad=13.6p  ps=80.68u pd=80.68u ; about 3% of XRCL; source on PB, VSG near 2 V
XRC   PBL  PC   AVSS       rppd         w=1u   l=130u  b=0                                     ; I RC about 0.35 V: Vov(MP) plus margin
XCPB  AVDD PB              cap_cmim     w=20u  l=20u                                           ; 0.6 pF to AVDD: PB follows AVDD
XCPC  AVDD PC              cap_cmim     w=20u  l=20u                                           ; 0.6 pF to AVDD, same reason

* ---- output, 1:1 cascoded copy of MP2/MPC2
XMP5  p5   PB   AVDD AVDD  sg13_hv_pmos w=32u  l=2u    as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 1:1 copy of XMP2: IREF = I
XMOUT IREF PC   p5   AVDD  sg13_hv_pmos w=32u  l=1u    as=10.88p ad=10.88p ps=64.68u pd=64.68u ; cascode as XMPC2: IREF holds as its pin moves

* ---- start-up
* MPU's gate stays at AVSS so that its large channel charge never moves: with its gate on PD,
* the PD edge kicked SU to 3.2 V and XMSU drew 115 uA.
XMPUS su1  PD   AVDD AVDD  sg13_hv_pmos w=1u   l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; small: little charge into SU
XMPU  SU   AVSS su1  AVDD  sg13_hv_pmos w=0.5u l=100u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; weak pull-up, about 0.45 uA
XMS   SU   NB   AVSS AVSS  sg13_hv_nmos w=4u   l=1u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; SU low once NB is up
XMSU  PC   SU   NC   AVSS  sg13_hv_nmos w=2u   l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; tens of uA at start, off running

* ---- mode inverter, AVDD level
XMLP  LPB  LP   AVDD AVDD  sg13_hv_pmos w=2u   l=0.5u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u ; drives the gates of XSR0 and XSRN, tens of fF
XMLN  LPB  LP   AVSS AVSS  sg13_hv_nmos w=1u   l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u ; half the PMOS width: balanced edges

* ---- power-down
XMPI  PDB  PD   AVDD AVDD  sg13_hv_pmos w=2u   l=0.5u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u ; drives the gates of XMPD1 and XMPD2, a few fF
XMNI  PDB  PD   AVSS AVSS  sg13_hv_nmos w=1u   l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u ; half the PMOS width: balanced edges
XMPD1 PB   PDB  AVDD AVDD  sg13_hv_pmos w=2u   l=0.5u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; PB, PC to AVDD: IREF = 0
XMPD2 PC   PDB  AVDD AVDD  sg13_hv_pmos w=2u   l=0.5u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u ; as XMPD1
XMND1 NB   PD   AVSS AVSS  sg13_hv_nmos w=1u   l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; NB, NC to AVSS
XMND2 NC   PD   AVSS AVSS  sg13_hv_nmos w=1u   l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u ; as XMND1
XMND3 SU   PD   AVSS AVSS  sg13_hv_nmos w=1u   l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; start-up held off

.ends refbuf_ibias
