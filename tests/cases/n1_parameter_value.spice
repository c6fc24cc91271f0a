* n1_parameter_value: a capacitor on N1 whose value is a parameter expression

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
Cw1 n1 AVSS {cwire}
.ends refbuf_core
