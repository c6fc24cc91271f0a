* n1_first_large: refbuf_core defined twice, 7 fF first and 3 fF second; the first is simulated

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
Cw1 n1 AVSS 7f
.ends refbuf_core

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
Cw1 n1 AVSS 3f
.ends refbuf_core
