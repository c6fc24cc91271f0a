* ---------------------------------------------------------------------------
* noise.sp: output noise of the whole IP at VOUT, VIN held by an ideal source
* ---------------------------------------------------------------------------

*---- Include ----
.include ../spice/refbuf.sp

*---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}

*---- Force ----
VDD  avdd 0 {vdd}
VREF vin 0 dc 1.2 ac 1                                     $ ideal: the source's noise is the user's
VPD  pdsrc 0 0
XRPD pdsrc pd 0 rppd w=1u l=3.6u b=0                        $ PD driver's source resistance, about 1 kOhm
VLP  lpsrc 0 {lp*vdd}                                      $ mode, AVDD level: 0 normal, 1 low power
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0                        $ LP driver's source resistance, about 1 kOhm
XDUT vin vout pd lp avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u                        $ 5 pF CDAC load (3330 um2 at 1.5 fF/um2)

* operating-point hints for the self-biased reference (its zero-current state is also a solution)
.nodeset v(xdut.xi.nb)=0.8 v(xdut.xi.nc)=1.2 v(xdut.xi.pb)={vdd-0.9} v(xdut.xi.pc)={vdd-1.2}

*---- Probe ----
* no .save list: ngspice then keeps no noise vectors, so every vector is kept

*---- Options ----
.option method=gear reltol=1e-4
.option sparse          $ KLU does not run .noise; this wins over a klu option set before it

*---- Control ----
* The source's own noise is the user's, so VIN is driven without source resistance. vn_uvrms
* integrates the output noise density from 0.1 Hz to 100 MHz, vn_lf_uvrms from 0.1 Hz to 10 Hz;
* spot densities at 1 kHz and 100 kHz. No figure is printed when the density is nan anywhere
* (negative noise power of a device). The reference is drawn and extracted, so the names of
* its resistors, and so their share of the noise, are not read here.
.control
set num_threads=1
* IREF window of the mode: 5 to 20 uA, in LP 3 to 12 uA, as the other benches
let irlo = 5 - 2 * lp
let irhi = 20 - 8 * lp
op
let iref = i(v.xdut.viref) * 1e6
let dv = (v(vout) - v(vin)) * 1e3
echo "noise: VOUT - VIN $&dv mV, IREF $&iref uA"

if (abs(dv) lt 10) and (iref ge irlo) and (iref le irhi)
  * 20 points a decade put 0.1, 10, 1k and 100k Hz on the grid
  noise v(vout) vref dec 20 0.1 100meg
  setplot noise1

  * power integrals, trapezoids over frequency
  let power = integ(onoise_spectrum^2)
  let top = length(power) - 1
  let total = power[top]

  * the running integral rises, so its largest value up to a grid frequency is the value there
  let at10 = vecmax(power * (frequency lt 10.0001))
  let at1k = abs(frequency / 1k - 1) lt 1e-6
  let at100k = abs(frequency / 100k - 1) lt 1e-6
  let spot1k = vecmax(onoise_spectrum * at1k) * 1e9
  let spot100k = vecmax(onoise_spectrum * at100k) * 1e9
  let vn = sqrt(total) * 1e6
  let vnlf = sqrt(at10) * 1e6
  * a device with negative noise power makes the density nan where it outweighs the rest; the
  * integral is then nan, and nan compares false, so no figure is printed
  if (vn gt 0) and (spot1k gt 0) and (spot100k gt 0)
    echo "vn_uvrms = $&vn"
    echo "vn_lf_uvrms = $&vnlf"
    echo "spot_1k_nv = $&spot1k"
    echo "spot_100k_nv = $&spot100k"
  else
    echo "noise: total $&vn uVrms, or a spot frequency off the grid: no figures"
  end
else
  echo "noise: not running (VOUT - VIN $&dv mV, IREF $&iref uA): no figures"
end
.endc
.end
