* psrr_paths: known AC paths from AVDD and from AVSS to VOUT for the psrr bench's measurement.
* VOUT = VIN + vos + gd * HP(s) * v(avdd) + gs * LP(s) * v(avss), with
*   HP(s) = s/wd / (1 + s/wd)   (a first-order high-pass, corner fd; no DC path from AVDD)
*   LP(s) = 1 / (1 + s/ws)      (a first-order low-pass, corner fs)
* so psrr = -20 log10 |gd HP(j2 pi f)| and avss_rej = -20 log10 |gs LP(j2 pi f)|.
* The sources are the bench's own: VDD (AC 1) and VSS (AC 0, AC 1 in the second run).
* IREF: the current of XDUT.VIREF, iref, as in offset_follower.cir.
* Needs the kit (-kit 1). The case supplies vos, iref, gd, fd, gs, fs.
.lib cornerMOShv.lib mos_tt
.param rp=1k twopi=6.283185307179586
VDD  avdd 0 dc 3.3 ac 1
VSS  avss 0 dc 0 ac 0
VIN  vin 0 1.2
CD   avdd hd {1/(twopi*fd*rp)}         $ high-pass from AVDD, corner fd
RD   hd 0 {rp}
ES1  ls 0 avss 0 1
RS   ls ns {rp}
CS   ns 0 {1/(twopi*fs*rp)}            $ low-pass from AVSS, corner fs
VOS  nos 0 {vos}
EOUT vout 0 value={v(vin) + v(nos) + gd*v(hd) + gs*v(ns)}
VDDI vddi 0 3.3
XDUT vddi stub_refbuf
.subckt stub_refbuf vddi
VIREF vddi iref 0                      $ the IREF meter of spice/refbuf.sp
XI iref stub_ref
.ends stub_refbuf
.subckt stub_ref vddi
ROUT  vddi d 1                         $ the reference's output; IREF = iref
IB    d 0 {iref}
.ends stub_ref
