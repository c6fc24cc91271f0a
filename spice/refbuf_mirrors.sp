* refbuf_mirrors: cascoded bias mirrors of donau-refbuf (hand-written).
* IREF (10 uA, sourced by refbuf_ibias) enters an NMOS diode stack; two NMOS copies
* pull 10 uA each through the PMOS bias diodes that set VBP (current sources) and
* VBPC (their cascodes, wide-swing). Outputs: TAIL (20 uA, cascoded, to the input
* pair), LOAD (120 uA, cascoded, M7: the second stage's current-source load) and
* REP (30 uA, plain long-L source, to the replica bias; its node sits high, so no
* cascode fits there at 3.0 V).
* PD high: VBP and VBPC clamped to AVDD, VBN and IREF to AVSS; all outputs stop.
* Junction areas: the kit's defaults (as, ad, ps, pd computed by the model from w and ng).
.subckt refbuf_mirrors IREF TAIL LOAD REP PD PDB AVDD AVSS
* ---- NMOS reference stack: V(IREF) = 2 VGS, the cascode gate line of the copies ----
XMN1  VBN  VBN  AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2 ; wide: keeps IREF below 1.9 V at ss_cold so the ibias output stays saturated
XMN1C IREF IREF VBN  AVSS sg13_hv_nmos w=20u l=2u ng=2 ; cascode diode; its gate, IREF, biases the copies' cascodes
* copy 1: 10 uA through the PMOS source diode (VBP)
XMN2  NB2  VBN  AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2 ; 1:1 with XMN1
XMN2C VBP  IREF NB2  AVSS sg13_hv_nmos w=20u l=2u ng=2 ; cascode: equal VDS with XMN1, ratio within 1%
* copy 2: 10 uA through the PMOS cascode-bias diode (VBPC)
XMN3  NB3  VBN  AVSS AVSS sg13_hv_nmos w=20u l=2u ng=2 ; 1:1 with XMN1
XMN3C VBPC IREF NB3  AVSS sg13_hv_nmos w=20u l=2u ng=2 ; cascode
* ---- PMOS bias: unit 10 uA = W 30u / L 2u source (Vov about 0.2 V by hand) ----
XMP1  NP1  VBP  AVDD AVDD sg13_hv_pmos w=30u l=2u ng=2 ; unit source, wide-swing: its gate sits at the cascode's drain
XMP1C VBP  VBPC NP1  AVDD sg13_hv_pmos w=30u l=1u ng=2 ; unit cascode
XMP2  VBPC VBPC AVDD AVDD sg13_hv_pmos w=4u  l=2u      ; W/L 2, 1/7.5 of the unit's: VSG = VSG(cascode) + about 0.35 V, keeps the sources saturated (margin >= 116 mV, sat bench)
* tail: 2 units, 20 uA
XMPT  NT   VBP  AVDD AVDD sg13_hv_pmos w=60u l=2u ng=4 ; 2 x unit: Itail 20 uA, 10 uA a side of the pair
XMPTC TAIL VBPC NT   AVDD sg13_hv_pmos w=60u l=1u ng=4 ; cascode: high tail impedance for CMRR and supply rejection
* M7: 12 units, 120 uA, second-stage load
XM7   N7   VBP  AVDD AVDD sg13_hv_pmos w=360u l=2u ng=12 ; 12 x unit: 120 uA puts gm6 near 1 mS and recharges a kick at 20 V/us
XM7C  LOAD VBPC N7   AVDD sg13_hv_pmos w=360u l=1u ng=12 ; cascode: AVDD reaches VOUT only through its output resistance
* replica source: 3 units, 30 uA
XMPR  REP  VBP  AVDD AVDD sg13_hv_pmos w=90u l=2u ng=6 ; 3 x unit: 30 uA puts MR1 (W 10u) at M6's current density
* ---- decoupling to AVDD: PMOS gate lines ride the supply ----
XCBP  AVDD VBP  cap_cmim w=20u l=20u ; 0.6 pF: VBP follows AVDD above a few MHz with the gates' own Cgs
XCBPC AVDD VBPC cap_cmim w=20u l=20u ; 0.6 pF: same for the cascode line
* ---- power-down clamps ----
XMPD1 VBP  PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u ; PD: VBP to AVDD, all PMOS sources off
XMPD2 VBPC PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u ; PD: VBPC to AVDD
XMPD3 VBN  PD  AVSS AVSS sg13_hv_nmos w=2u l=0.5u ; PD: VBN to AVSS
XMPD4 IREF PD  AVSS AVSS sg13_hv_nmos w=2u l=0.5u ; PD: IREF to AVSS
.ends refbuf_mirrors
