* offset_follower: a known VOUT - VIN for the offset bench's measurement.
* VIN is 1.2 V, VOUT = VIN + vos (an ideal VCVS), so vos_mv = 1e3 * vos. IREF, the current
* of the meter XDUT.VIREF that the benches read, is iref. Needs the kit (-kit 1). The case supplies vos, iref.
.lib cornerMOShv.lib mos_tt
VIN  vin 0 1.2
EOS  vout vin nos 0 1                  $ VOUT = VIN + vos
VOS  nos 0 {vos}
VDDI vddi 0 3.3                        $ the IREF device's own rail
XDUT vddi stub_refbuf
.subckt stub_refbuf vddi
VIREF vddi iref 0                      $ the IREF meter of spice/refbuf.sp
XI iref stub_ref
.ends stub_refbuf
.subckt stub_ref vddi
ROUT  vddi d 1                         $ the reference's output; IREF = iref
IB    d 0 {iref}
.ends stub_ref
