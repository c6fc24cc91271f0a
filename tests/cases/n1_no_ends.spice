* n1_no_ends: refbuf_core cut off before its .ends

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
Cw1 n1 AVSS 1f
