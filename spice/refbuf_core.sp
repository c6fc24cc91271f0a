* refbuf_core: the drawn core of donau-refbuf (hand-written): bias mirrors, two-stage
* amplifier, compensation with the triode nulling device and its replica bias.
* FB is the amplifier's inverting input, tied to VOUT one level up (spice/refbuf.sp),
* so that a loop bench can inject between VOUT and FB.
* PD (AVDD level, high = off): bias lines clamped, VZ to AVDD, VOUT pulled weakly to AVSS.
.include refbuf_mirrors.sp
.include refbuf_amp.sp
.include refbuf_comp.sp
.include refbuf_replica.sp
.subckt refbuf_core VIN FB VOUT IREF PD AVDD AVSS
XBIAS IREF S VOUT VZ PD PDB AVDD AVSS refbuf_mirrors
XAMP  VIN FB S N1 VOUT AVSS refbuf_amp
XCOMP VOUT N1 VZ AVSS refbuf_comp
XREP  VZ PD PDB AVDD AVSS refbuf_replica
* PD inverter at AVDD level
XMIP PDB PD AVDD AVDD sg13_hv_pmos w=2u l=0.5u ; small: drives three clamp gates (XMPD1, XMPD2, XMPU), a few fF
XMIN PDB PD AVSS AVSS sg13_hv_nmos w=1u l=0.5u ; half the PMOS width: NMOS mobility about twice, balanced edges
* weak pull-down of VOUT in PD
XMPO VOUT PD AVSS AVSS sg13_hv_nmos w=0.5u l=10u ; weak: microamps, takes the CDAC node to AVSS within microseconds
* estimated wire loads (estimates; they go when the core is drawn and extracted)
XCWN1  N1   AVSS cparasitic c=30f  ; N1 wiring budget 30 fF
XCWO   VOUT AVSS cparasitic c=50f  ; VOUT trunk inside the core
.ends refbuf_core
