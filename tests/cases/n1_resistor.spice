* n1_resistor: a resistor on N1, as an RC extraction would split the net

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
Cw1 n1 AVSS 1f
R1 n1 n1__1 12
Cw2 n1__1 AVSS 1f
.ends refbuf_core
