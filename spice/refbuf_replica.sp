* refbuf_replica: replica bias for the nulling device of donau-refbuf (hand-written).
* REP (30 uA from refbuf_mirrors) enters VZ. MR2, a diode (gate on VZ), is stacked on
* MR1, a diode replica of M6 at M6's current density, so MR1's source-gate level is
* V(N1) and VZ = V(N1) + VGS(MR2). MZ's source sits at V(N1) too (no DC through Cc):
* MZ and MR2 share overdrive, source level and body effect, and Rz tracks 1/gm6.
* MR2 at four times M6's current density gives Vov,Z about 0.3 V, so MZ carries
* more than twice the worst tail current before it saturates.
* PD high: MSW opens MR2's drain (no static current through the diodes while VZ is
* pulled to AVDD), and MPU pulls VZ to AVDD: MZ stays on and Cc stays in the loop.
* Junction areas: the kit's defaults.
.subckt refbuf_replica VZ PD PDB AVDD AVSS
XMSW D2  PD  VZ  AVDD sg13_hv_pmos w=10u l=0.5u ; series switch, on while running (VSG about 2 V, VSB 1 V): drop about 40 mV keeps MR2 saturated
XMR2 D2  VZ  R1  AVSS sg13_hv_nmos w=5u l=2u   ; W/L 2.5 at 30 uA: four times M6's density, Vov about 0.3 V; 10 um2; L as MZ
XMR1 R1  R1  AVSS AVSS sg13_hv_nmos w=10u l=1u ; replica of M6: W 10u/L 1u at 30 uA = 3 uA/um as M6; 10 um2
XMPU VZ  PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u ; PD: VZ to AVDD (MZ on)
.ends refbuf_replica
