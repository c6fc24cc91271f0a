* n1_no_cell: the bias block alone, with a net n1 of its own

.subckt refbuf_ibias IREF PD LP AVDD AVSS
Cb1 n1 AVSS 5f
.ends refbuf_ibias
