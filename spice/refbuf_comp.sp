* refbuf_comp: pole-splitting compensation of donau-refbuf (hand-written).
* Cc from VOUT to X, the triode nulling device MZ from X to N1. Cc's bottom plate
* (MINUS) is on VOUT, the low-impedance side that already carries the 5 pF load;
* its top plate faces X. VZ, MZ's gate, comes from refbuf_replica so that
* Rz = 1/(uCox (W/L)Z Vov,Z) tracks 1/gm6 (Rz gm6 = sqrt((W/L)6 (W/L)R2 I6/IR) / (W/L)Z).
* Junction areas: the kit's defaults.
.subckt refbuf_comp VOUT N1 VZ AVSS
XCC X  VOUT cap_cmim w=31.6u l=31.6u ; Cc 1.5 pF: UGF = gm1/(2 pi Cc) about 9.5 MHz at tt, 7.5 MHz at ss_hot (2 pF gave 5.5 MHz there)
XMZ N1 VZ X AVSS sg13_hv_nmos w=6.6u l=2u ; (W/L)Z 3.3: Rz gm6 = 4.3 = 1 + CL/Cc (zero on p2; simulated, square law gives 6.1); L as MR2; 13.2 um2 (>= 10)
XCWX X AVSS cparasitic c=10f ; estimated wiring of X (MZ to Cc's top plate); goes when the core is drawn
.ends refbuf_comp
