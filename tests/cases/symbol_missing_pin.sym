v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* symbol_missing_pin.sym: deliberate test case, DVDD pin missing
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
T {Deliberate test case: missing pin, DVDD left out} -120 -140 0 0 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {Reference buffer, 10-bit SAR ADC} 0 -8 0 0 0.15 0.15 {hcenter=true}
T {Supplies AVDD, AVSS: inout} 0 4 0 0 0.15 0.15 {hcenter=true}
T {@name} 120 -100 0 1 0.2 0.2 {}

L 4 -120 -80  120 -80 {}
L 4  120 -80  120  80 {}
L 4  120  80 -120  80 {}
L 4 -120  80 -120 -80 {}

L 4 -140 -40 -120 -40 {}
L 4  120 -40  140 -40 {}
L 4 -140  20 -120  20 {}
L 4 -140  40 -120  40 {}
L 4   40 -100  40 -80 {}
L 4    0  80    0 100 {}

B 5 -142.5 -42.5 -137.5 -37.5 {name=VIN  dir=in}
B 5  137.5 -42.5  142.5 -37.5 {name=VOUT dir=out}
B 5 -142.5  17.5 -137.5  22.5 {name=RUN  dir=in}
B 5 -142.5  37.5 -137.5  42.5 {name=LP   dir=in}
B 5   37.5 -102.5  42.5 -97.5 {name=AVDD dir=inout}
B 5   -2.5  97.5    2.5 102.5 {name=AVSS dir=inout}

T {VIN}  -115 -46 0 0 0.2 0.2 {}
T {VOUT}  115 -46 0 1 0.2 0.2 {}
T {RUN}  -115  14 0 0 0.2 0.2 {}
T {LP}   -115  34 0 0 0.2 0.2 {}
T {AVDD}   40 -76 0 0 0.2 0.2 {hcenter=true}
T {AVSS}    0  60 0 0 0.2 0.2 {hcenter=true}
