* ---------------------------------------------------------------------------
* psrr.sp: rejection of AVDD and AVSS ripple at VOUT, 100 kHz and 1 MHz
* ---------------------------------------------------------------------------

*---- Include ----
.include ../spice/refbuf.sp

*---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param rs_l=77u          $ 10 kOhm rppd source resistance of the reference (2 um wide, 38.5 squares)

*---- Force ----
VDD  avdd 0 dc {vdd} ac 1                                   $ supply ripple
VSS  avss 0 dc 0 ac 0                                       $ ground ripple (AC 1 in the second run)
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0                     $ reference source impedance
VPD  pdsrc 0 0                                             $ running throughout
XRPD pdsrc pd 0 rppd w=1u l=3.6u b=0                        $ PD driver's source resistance, about 1 kOhm
VLP  lpsrc 0 {lp*vdd}                                      $ mode, AVDD level: 0 normal, 1 low power
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0                        $ LP driver's source resistance, about 1 kOhm
XDUT vin vout pd lp avdd avss refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u                        $ 5 pF CDAC load (3330 um2 at 1.5 fF/um2)

*---- Probe ----
.save v(vout) v(vin) v(avdd) v(avss) i(v.xdut.viref)

*---- Options ----
.option method=gear reltol=1e-4

*---- Control ----
* AC 1 on the AVDD source: psrr = -20 log10 |v(vout)/v(avdd)| (positive dB = rejection).
* Then AC 1 on a 0 V source that drives the IP's AVSS pin alone (VREF, the load and the
* source resistance stay on ground): avss_rej = -20 log10 |v(vout)/v(avss)|.
* Valid only if the operating point is the running one: |VOUT - VIN| < 10 mV and IREF
* (read by VIREF in spice/refbuf.sp) within 5 to 20 uA, in LP 3 to 12 uA.
.control
set num_threads=1
* IREF window of the mode: 5 to 20 uA, in LP 3 to 12 uA
let irlo = 5 - 2 * lp
let irhi = 20 - 8 * lp
op
* sentinels: a vector that cannot be made keeps these, and no figure prints
let valid = 0
let dv = (v(vout) - v(vin)) * 1e3
let iref_ua = i(v.xdut.viref) * 1e6
let valid = (abs(dv) lt 10) and (iref_ua ge irlo) and (iref_ua le irhi)
if valid = 1
  ac dec 10 10k 10meg
  let rej = -db(v(vout) / v(avdd))
  meas ac p100k find rej at=100k > /dev/null
  meas ac p1m find rej at=1meg > /dev/null
  echo "psrr100k_db = $&p100k"
  echo "psrr1m_db = $&p1m"
  alter @vdd[acmag] = 0
  alter @vss[acmag] = 1
  ac dec 10 10k 10meg
  let rejs = -db(v(vout) / v(avss))
  meas ac s100k find rejs at=100k > /dev/null
  meas ac s1m find rejs at=1meg > /dev/null
  echo "avss_rej100k_db = $&s100k"
  echo "avss_rej1m_db = $&s1m"
else
  echo "psrr: the operating point is not the running one (VOUT - VIN $&dv mV, IREF $&iref_ua uA): no figures"
end
.endc
.end
