* ---------------------------------------------------------------------------
* refbuf_replica.sp: replica bias of the nulling device
* ---------------------------------------------------------------------------
* Junction areas: the kit's defaults (as = 0, computed from w and ng).

.subckt refbuf_replica VZ PD PDB AVDD AVSS

* ---- replica stack: VZ = V(N1) + VGS(MR2), so Rz tracks 1/gm6
XMSW D2 PD  VZ   AVDD sg13_hv_pmos w=10u l=0.5u ; series switch: about 40 mV drop while running, open in power-down
XMR2 D2 VZ  R1   AVSS sg13_hv_nmos w=5u  l=2u   ; four times M6's density: Vov about 0.3 V; 10 um2; L as MZ
XMR1 R1 R1  AVSS AVSS sg13_hv_nmos w=10u l=1u   ; replica of M6: 3 uA/um at 30 uA; 10 um2

* ---- power-down: VZ to AVDD keeps MZ on and Cc in the loop
XMPU VZ PDB AVDD AVDD sg13_hv_pmos w=2u  l=0.5u ; static pull in PD only, so small

.ends refbuf_replica
