* offset_follower: a known VOUT - VIN for the offset bench's measurement.
* VIN is 1.2 V, VOUT = VIN + vos (an ideal VCVS), so vos_mv = 1e3 * vos. IREF is the current
* of a kit PMOS diode at the bench's probe path XDUT.XI.XMOUT, fed iref to ground: its ids is
* iref. Needs the kit (-kit 1). The case supplies vos, iref.
.lib cornerMOShv.lib mos_tt
VIN  vin 0 1.2
EOS  vout vin nos 0 1                  $ VOUT = VIN + vos
VOS  nos 0 {vos}
VDDI vddi 0 3.3                        $ the IREF device's own rail
XDUT vddi stub_refbuf
.subckt stub_refbuf vddi
XI vddi stub_ref
.ends stub_refbuf
.subckt stub_ref vddi
XMOUT d d vddi vddi sg13_hv_pmos w=2u l=2u   $ ids = iref (diode, fed by IB)
IB    d 0 {iref}
.ends stub_ref
