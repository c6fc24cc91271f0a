* n1_bad_value: a capacitor on N1 whose value has an unknown suffix

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
Cw1 n1 AVSS 1f
Cw2 n1 VOUT 1.5x
.ends refbuf_core
