* power_supply: a known AVDD current for the power bench's measurement.
* AVDD ramps from 0 in 1 us as in the bench; the IP is an ideal current sink from AVDD:
* i0 (a start-up surge) until 29 us, i1 from 29.5 us to 35 us, i2 from 35.01 us to the end.
* So the bench's averages are ia = i1 (30 to 35 us) and ib = i2 (35 to 40 us), to within
* the 10 ns step (0.1 % of i2 - i1). VOUT = VIN + vos; IREF, the current of
* XDUT.VIREF, is iref. Needs the kit (-kit 1). The case supplies i0 i1 i2 vos iref.
.lib cornerMOShv.lib mos_tt
VDD  avdd 0 pwl(0 0 1u 3.3)
IDD  avdd 0 pwl(0 {i0} 29u {i0} 29.5u {i1} 35u {i1} 35.01u {i2})
VIN  vin 0 1.2
EOS  vout vin nos 0 1                  $ VOUT = VIN + vos
VOS  nos 0 {vos}
VDDI vddi 0 3.3                        $ the IREF device's own rail, not AVDD
XDUT vddi stub_refbuf
.subckt stub_refbuf vddi
VIREF vddi iref 0                      $ the IREF meter of spice/refbuf.sp
XI iref stub_ref
.ends stub_refbuf
.subckt stub_ref vddi
ROUT  vddi d 1                         $ the reference's output; IREF = iref
IB    d 0 {iref}
.ends stub_ref
.save v(vout) v(vin) i(vdd) i(v.xdut.viref)
