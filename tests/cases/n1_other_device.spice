* n1_other_device: a cap_cmim on N1, whose capacitance the bench does not read

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
Cw1 n1 AVSS 1f
X1 n1 VOUT cap_cmim w=10u l=10u
.ends refbuf_core
