* n1_first_small: refbuf_core defined twice, 3 fF first and 7 fF second; the first is simulated

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
Cw1 n1 AVSS 3f
.ends refbuf_core

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
Cw1 n1 AVSS 7f
.ends refbuf_core
