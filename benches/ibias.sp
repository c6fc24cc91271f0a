* ---------------------------------------------------------------------------
* ibias.sp: refbuf_ibias start-up, power-down and wake-up (the block's shortest bench)
* ---------------------------------------------------------------------------

*---------------------------------------------------------------- Include
* The kit's models, the corner's temperature and vdd come from signoff's header.
.include ../spice/refbuf_ibias.sp

*---------------------------------------------------------------- Options
.option method=gear reltol=1e-4

*---------------------------------------------------------------- Parameters
.param lp=0             $ mode (rows in LP set 1)
.param tramp=1u
.param tsettle=20u
.param tpdhigh=10u
.param twake=30u
.param tpd={tramp+tsettle}
.param trel={tramp+tsettle+tpdhigh}
.param tstop={tramp+tsettle+tpdhigh+twake}
.csparam tramp={tramp}
.csparam tpd={tpd}
.csparam trel={trel}
.csparam tstop={tstop}

*---------------------------------------------------------------- Force
* the block sits at xdut.xi, so its start-up nodes are xdut.xi.su, .pc and .nc
.subckt ibias_dut IREF PD LP AVDD AVSS
xi IREF PD LP AVDD AVSS refbuf_ibias
.ends ibias_dut

vavss avss 0 0
vavdd avdd avss pwl(0 0 {tramp} {vdd})
* PD: 2 ns edges through 1 kOhm of rppd
vpd pdsrc avss pwl(0 0 {tpd} 0 {tpd+2n} {vdd} {trel} {vdd} {trel+2n} 0)
xrpd pdsrc pd avss rppd w=1u l=3.6u b=0   $ PD driver's source resistance, about 1 kOhm of rppd
vlp lpsrc avss pwl(0 0 {tramp} {lp*vdd})  $ mode, AVDD level, rising with AVDD: 0 normal, 1 low power
xrlp lpsrc lp avss rppd w=1u l=3.6u b=0   $ LP driver's source resistance, about 1 kOhm of rppd
xdut iref pd lp avdd avss ibias_dut
* load: the next block's NMOS diode; vload reads IREF
vload iref ld 0
xload ld ld avss avss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up device's current, read off its terminals
* The reference is drawn and extracted, so its devices have no schematic names to probe. A copy of
* XMSU (size as in spice/refbuf_ibias.sp) sees the voltages of its gate SU, drain PC and source NC
* through unity-gain VCVS, which load nothing; vsuc reads the copy's drain current.
esug sug avss xdut.xi.su avss 1
esud sud avss xdut.xi.pc avss 1
esus sus avss xdut.xi.nc avss 1
vsuc sud sudc 0
xsuc sudc sug sus avss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of XMSU

*---------------------------------------------------------------- Probe
.save v(avdd) v(pd) v(iref) i(vload) i(vavdd) i(vsuc)

*---------------------------------------------------------------- Control
*
* AVDD ramps from 0 to {vdd} in {tramp} with every node at 0 (uic). PD rises {tsettle} after the
* ramp ends, stays high for {tpdhigh}, then falls with AVDD steady. IREF drives an NMOS diode
* (sg13_hv_nmos 4/2 um), roughly the next block's input.
* Prints:  iref_ua     IREF at the end of the run (uA)
*          istart_pct  largest |I| of XMSU's copy over the last 2 us, in % of IREF
*          ready_us    time after the ramp ends until IREF stays within 1% of its value before PD
*          wake_us     time after PD falls until IREF stays within 1% of its final value
*          ipd_ua      AVDD current over the last 2 us of PD high (uA)
* A figure that cannot be measured prints nothing.
.control
set num_threads=1
tran 2n $&tstop 0 20n uic

* a run that stopped early measures nothing
let tlast = time[length(time) - 1]
if tlast < 0.999 * tstop
  echo "ibias: transient stopped at $&tlast s, no figures"
  quit 1
end
let iload = i(vload)
let idd = -i(vavdd)
let isu = abs(i(vsuc))
let t_a = tstop - 2u
let t_b = tpd - 2u
let t_c = trel - 2u
let t_end = tstop

* sentinels: a failed meas leaves its vector unchanged
let ifin = -1
let ipre = -1
let isumax = -1
let ipd = -1
let tready = -1
let twoke = -1
meas tran ifin avg iload from=$&t_a to=$&t_end
meas tran ipre avg iload from=$&t_b to=$&tpd
meas tran isumax max isu from=$&t_a to=$&t_end
meas tran ipd avg idd from=$&t_c to=$&trel

* last exit from the 1% band: the last falling zero crossing of |I - Ifinal| - 1% Ifinal
* the 1% band is only meaningful once the reference runs (more than a tenth of 10 uA)
if ipre > 1e-6
  let eready = abs(iload - ipre) - 0.01 * ipre
  meas tran tready when eready=0 fall=last from=0 to=$&tpd
  * the last entry into the band counts only if IREF is still inside it at PD
  let eready_end = 1
  meas tran eready_end find eready at=$&tpd
  if eready_end ge 0
    let tready = -1
  end
end
if ifin > 1e-6
  let ewake = abs(iload - ifin) - 0.01 * ifin
  meas tran twoke when ewake=0 fall=last from=$&trel to=$&t_end
  * the last entry into the band counts only if IREF is still inside it at the end
  let ewake_end = 1
  meas tran ewake_end find ewake at=$&t_end
  if ewake_end ge 0
    let twoke = -1
  end
end

if ifin > 0
  let v = ifin * 1e6
  echo "iref_ua = $&v"
end
if (isumax >= 0) & (ifin > 1e-6)
  let v = 100 * isumax / ifin
  echo "istart_pct = $&v"
end
if tready > 0
  let v = tready - tramp
  if v < 0
    let v = 0
  end
  let v = v * 1e6
  echo "ready_us = $&v"
end
if twoke > 0
  let v = (twoke - trel) * 1e6
  echo "wake_us = $&v"
end
if ipd > -1
  let v = ipd * 1e6
  echo "ipd_ua = $&v"
end
quit 0
.endc
.end
