* ---------------------------------------------------------------------------
* refbuf_mirrors.sp: cascoded bias mirrors from IREF
* ---------------------------------------------------------------------------
* Junction areas: the kit's defaults (as = 0, computed from w and ng).

.subckt refbuf_mirrors IREF TAIL LOAD REP PD PDB LP AVDD AVSS

* ---- NMOS reference stack, V(IREF) = 2 VGS
XMN1  VBN  VBN  AVSS AVSS sg13_hv_nmos w=20u  l=2u ng=2  ; wide: IREF below 1.9 V at ss_cold keeps the reference's output saturated
XMN1C IREF IREF VBN  AVSS sg13_hv_nmos w=20u  l=2u ng=2  ; cascode diode, biases the copies' cascodes

* ---- copies into the PMOS bias diodes
XMN2  NB2  VBN  AVSS AVSS sg13_hv_nmos w=20u  l=2u ng=2  ; 1:1
XMN2C VBP  IREF NB2  AVSS sg13_hv_nmos w=20u  l=2u ng=2  ; equal VDS with XMN1: ratio within 1%
XMN3  NB3  VBN  AVSS AVSS sg13_hv_nmos w=20u  l=2u ng=2  ; 1:1
XMN3C VBPC IREF NB3  AVSS sg13_hv_nmos w=20u  l=2u ng=2 ; as XMN2C

* ---- PMOS bias, unit 10 uA = 30u / 2u
XMP1  NP1  VBP  AVDD AVDD sg13_hv_pmos w=30u  l=2u ng=2  ; unit source, Vov about 0.2 V
XMP1C VBP  VBPC NP1  AVDD sg13_hv_pmos w=30u  l=1u ng=2  ; unit cascode, wide-swing
XMP2  VBPC VBPC AVDD AVDD sg13_hv_pmos w=4u   l=2u       ; 1/7.5 of a unit: VBPC 0.35 V below the cascode's need

* ---- tail, 2 units
XMPT  NT   VBP  AVDD AVDD sg13_hv_pmos w=60u  l=2u ng=4  ; 20 uA, 10 uA a side of the pair
XMPTC TAIL VBPC NT   AVDD sg13_hv_pmos w=60u  l=1u ng=4  ; cascode: tail impedance for CMRR and supply rejection

* ---- M7, 12 units in two halves; LP opens half B
XM7A  N7A  VBP  AVDD AVDD sg13_hv_pmos w=180u l=2u ng=6  ; 60 uA: with half B, gm6 near 1 mS and kick recharge at 20 V/us
XM7CA LOAD VBPC N7A  AVDD sg13_hv_pmos w=180u l=1u ng=6  ; cascode: AVDD reaches VOUT only through its output resistance
XM7B  N7B  VBP  AVDD AVDD sg13_hv_pmos w=180u l=2u ng=6  ; 60 uA, normal mode only
XM7CB LDB  VBPC N7B  AVDD sg13_hv_pmos w=180u l=1u ng=6 ; as XM7CA
XSL   LOAD LP   LDB  AVDD sg13_hv_pmos w=20u  l=0.5u      ; half B's switch, about 0.35 V drop: M7CB has a volt to spare

* ---- replica source, 3 units in two halves, split as M7 so that MR1 stays at M6's density
XMPRA REP  VBP  AVDD AVDD sg13_hv_pmos w=45u  l=2u ng=3  ; 15 uA; no room for a cascode at 3.0 V
XMPRB RPB  VBP  AVDD AVDD sg13_hv_pmos w=45u  l=2u ng=3  ; 15 uA, normal mode only
XSR   REP  LP   RPB  AVDD sg13_hv_pmos w=10u  l=0.5u      ; half B's switch, about 20 mV drop

* ---- decoupling to AVDD
XCBP  AVDD VBP  cap_cmim w=20u l=20u                      ; 0.6 pF: VBP follows AVDD above a few MHz
XCBPC AVDD VBPC cap_cmim w=20u l=20u                      ; 0.6 pF: same for the cascode line

* ---- power-down clamps
XMPD1 VBP  PDB  AVDD AVDD sg13_hv_pmos w=2u   l=0.5u ; VBP to AVDD in PD: every PMOS copy off; static, so small
XMPD2 VBPC PDB  AVDD AVDD sg13_hv_pmos w=2u   l=0.5u ; VBPC to AVDD in PD, as XMPD1
XMPD3 VBN  PD   AVSS AVSS sg13_hv_nmos w=2u   l=0.5u ; VBN to AVSS in PD: every NMOS copy off
XMPD4 IREF PD   AVSS AVSS sg13_hv_nmos w=2u   l=0.5u ; IREF to AVSS in PD, as XMPD3

.ends refbuf_mirrors
