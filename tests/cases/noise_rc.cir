* noise_rc: kT/C on known elements. The reference's six rppd resistors in series from VIN to
* node a on 1 uF, an ideal 10 MOhm from VIN to node b on 1 nF, VOUT = V(b) + gain_a (V(a) -
* V(VIN)) through noiseless controlled sources. VIREF carries iref. Needs the kit (-kit 1).
* The case supplies iref and gain_a.
.lib cornerRES.lib res_typ
VREF vin 0 dc 1.2 ac 1

.subckt reference IN OUT
XR0  IN n1  0 rppd w=2u l=10u b=0
XR0L n1 n2  0 rppd w=2u l=10u b=0
XRN  n2 n3  0 rppd w=2u l=10u b=0
XRNL n3 n4  0 rppd w=2u l=10u b=0
XRC  n4 n5  0 rppd w=2u l=10u b=0
XRCL n5 OUT 0 rppd w=2u l=10u b=0
.ends reference

.subckt buffer VIN A
XI    VIN A reference
IREF  0 m {iref}
VIREF m 0 0
.ends buffer

XDUT vin a buffer
CA   a 0 1u
RB   vin b 10meg
CB   b 0 1n
EA   vout c a vin {gain_a}
EB   c 0 b 0 1
