* ---------------------------------------------------------------------------
* ibias_out.sp: refbuf_ibias output compliance and supply sensitivity of IREF
* ---------------------------------------------------------------------------

*---------------------------------------------------------------- Include
.include ../spice/refbuf_ibias.sp

*---------------------------------------------------------------- Options
.option method=gear reltol=1e-4

*---------------------------------------------------------------- Parameters
.param lp=0             $ mode (rows in LP set 1)
.csparam vdd={vdd}

*---------------------------------------------------------------- Force
.subckt ibias_dut IREF PD LP AVDD AVSS
xi IREF PD LP AVDD AVSS refbuf_ibias
.ends ibias_dut

vavss avss 0 0
vavdd avdd avss dc {vdd} ac 1
vpd pd avss 0
vlp lpsrc avss {lp*vdd}                 $ mode, AVDD level: 0 normal, 1 low power
xrlp lpsrc lp avss rppd w=1u l=3.6u b=0   $ LP driver's source resistance, about 1 kOhm of rppd
* instance A: NMOS diode load (supply figures); instance B: forced pin voltage (compliance)
xduta irefa pd lp avdd avss ibias_dut
vloada irefa lda 0
xloada lda lda avss avss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdutb irefb pd lp avdd avss ibias_dut
vpin irefb avss 1.2
.nodeset v(xduta.xi.nb)=0.8 v(xduta.xi.nc)=1.2 v(xduta.xi.pb)={vdd-0.9} v(xduta.xi.pc)={vdd-1.2}
.nodeset v(xdutb.xi.nb)=0.8 v(xdutb.xi.nc)=1.2 v(xdutb.xi.pb)={vdd-0.9} v(xdutb.xi.pc)={vdd-1.2}

*---------------------------------------------------------------- Probe
.save i(vloada) i(vpin) v(irefb)

*---------------------------------------------------------------- Control
*
* IREF is forced by a voltage source from 0.6 V to 1.9 V (the next block's input range) and by the
* NMOS diode load for the supply figures. The operating point is steered off the zero state by
* .nodeset (the start-up is checked by the ibias bench).
* Prints:  iref_ua          IREF into the NMOS diode load (uA)
*          iout06_ua        IREF with the pin at 0.6 V (uA)
*          iout19_ua        IREF with the pin at 1.9 V (uA)
*          compl_pct        largest |IREF - IREF(1.2 V)| from 0.6 V to 1.9 V, in % of IREF(1.2 V)
*          sdc_pct_per_v    DC change of IREF per volt of AVDD, in % of IREF
*          s100k_pct_per_v  the same for a 100 kHz tone on AVDD
* A figure that cannot be measured prints nothing.
.control
set num_threads=1
* each analysis makes a new plot: figures carried across are kept in shell variables
op
let v = i(vloada)
set i0 = $&v
dc vpin 0.6 1.9 0.01
let ipin = i(vpin)
let inom = -1
let imin = -1
let imax = -1
let i06 = -1
let i19 = -1
meas dc inom find ipin at=1.2
meas dc imin min ipin
meas dc imax max ipin
meas dc i06 find ipin at=0.6
meas dc i19 find ipin at=1.9
let d = imax - inom
if inom - imin > d
  let d = inom - imin
end
set compl_ok = 0
if (inom > 1e-6) & (imin >= 0) & (i06 >= 0) & (i19 >= 0)
  set compl_ok = 1
  let v = 100 * d / inom
  set compl = $&v
  let v = i06 * 1e6
  set i06v = $&v
  let v = i19 * 1e6
  set i19v = $&v
end
* DC supply sensitivity: AVDD moved by +-0.1 V
alter vavdd dc = $&vdd + 0.1
op
let v = i(vloada)
set iup = $&v
alter vavdd dc = $&vdd - 0.1
op
let v = i(vloada)
set idn = $&v
alter vavdd dc = $&vdd
ac dec 10 1k 10meg
let iac = mag(i(vloada))
let s100k = -1
meas ac s100k find iac at=100k

* the reference must run (more than a tenth of 10 uA) for any figure to mean something
if $i0 > 1e-6
  let v = $i0 * 1e6
  echo "iref_ua = $&v"
  let v = 100 * ($iup - $idn) / 0.2 / $i0
  echo "sdc_pct_per_v = $&v"
  if s100k >= 0
    let v = 100 * s100k / $i0
    echo "s100k_pct_per_v = $&v"
  end
end
if $compl_ok > 0
  echo "iout06_ua = $i06v"
  echo "iout19_ua = $i19v"
  echo "compl_pct = $compl"
end
quit 0
.endc
.end
