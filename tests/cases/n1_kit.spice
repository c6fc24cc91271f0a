* n1_kit: kit MOS on every terminal of N1, biased by their own currents, for the device part
* The bias block is a divider that holds IREF at vdd/2. N1 sits near 0.9 V between the diode X1
* (gate and drain on N1) and the PMOS X2, X5 and NMOS X3. X3 and X5 are written with their source
* on N1, so that PSP reports them with drain and source interchanged (sdint = -1); X5 then
* conducts in saturation, where the two sides' capacitances differ most. X6 has its well on N1.

.subckt refbuf_ibias IREF PD LP AVDD AVSS
R1 AVDD IREF 100k
R2 IREF AVSS 100k
.ends refbuf_ibias

.subckt refbuf_core VIN FB VOUT IREF PD LP AVDD AVSS
X1 n1 n1 AVSS AVSS sg13_hv_nmos w=4.5u l=3u
X2 n1 IREF AVDD AVDD sg13_hv_pmos w=2u l=2u
X3 AVSS IREF n1 AVSS sg13_hv_nmos w=1u l=4u
X4 AVDD n1 AVSS AVSS sg13_hv_nmos w=10u l=1u
X5 AVDD IREF n1 AVDD sg13_hv_pmos w=2u l=2u
X6 AVSS AVSS AVSS n1 sg13_hv_pmos w=2u l=1u
Cw1 n1 AVSS 10f
Cw2 VOUT n1 5f
R1 VOUT AVSS 100k
.ends refbuf_core
