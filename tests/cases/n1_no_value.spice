* n1_no_value: a capacitor on N1 with no value

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
Cw1 n1 AVSS
.ends refbuf_core
