* ---------------------------------------------------------------------------
* refbuf_core.sp: drawn core, mirrors, amplifier, compensation, replica
* ---------------------------------------------------------------------------
* Drawn by layout/refbuf_core.py. Junction areas: the kit's defaults.

.include refbuf_mirrors.sp
.include refbuf_amp.sp
.include refbuf_comp.sp
.include refbuf_replica.sp

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS

* ---- blocks
XBIAS IREF S   VOUT VZ   PD PDB LP AVDD AVSS refbuf_mirrors
XAMP  VIN  FB  S    N1   VOUT AVSS        refbuf_amp
XCOMP VOUT N1  VZ   AVSS                  refbuf_comp
XREP  VZ   PD  PDB  AVDD AVSS             refbuf_replica

* ---- PD inverter, AVDD level
XMIP PDB  PD AVDD AVDD sg13_hv_pmos w=2u   l=0.5u ; drives three clamp gates, a few fF
XMIN PDB  PD AVSS AVSS sg13_hv_nmos w=1u   l=0.5u ; half the PMOS width, balanced edges

* ---- VOUT pull-down in power-down
XMPO VOUT PD AVSS AVSS sg13_hv_nmos w=0.5u l=10u  ; weak: microamps, CDAC node to AVSS within microseconds

.ends refbuf_core
