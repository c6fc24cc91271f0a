* ---------------------------------------------------------------------------
* refbuf_comp.sp: Miller capacitor and triode nulling device
* ---------------------------------------------------------------------------
* Junction areas: the kit's defaults (as = 0, computed from w and ng).

.subckt refbuf_comp VOUT N1 VZ AVSS

* Cc's bottom plate (MINUS, Metal5) sits on VOUT, the low-impedance side that
* already carries the load; the top plate faces X and gets the small parasitic.
XCC X  VOUT cap_cmim     w=31.6u l=31.6u ; 1.5 pF: UGF 9.5 MHz at tt, 7.5 MHz at ss_hot
XMZ N1 VZ   X    AVSS sg13_hv_nmos w=6.6u l=2u ; (W/L)Z 3.3: Rz gm6 = 4.3 = 1 + CL/Cc; 13.2 um2

.ends refbuf_comp
