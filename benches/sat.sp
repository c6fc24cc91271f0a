* ---------------------------------------------------------------------------
* sat.sp: saturation margin of the core's signal-path MOS
* ---------------------------------------------------------------------------

* ---- Include ----
.include ../spice/refbuf.sp

* ---- Parameters ----
.param lp=0             $ mode (rows in LP set 1)
.csparam lp={lp}
.param rs_l=77u          $ 10 kOhm rppd source resistance (2 um wide, 38.5 squares)

* ---- Force ----
VDD  avdd 0 {vdd}
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0
VPD  pd 0 0
VLP  lpsrc 0 {lp*vdd}                                      $ mode, AVDD level: 0 normal, 1 low power
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0                        $ LP driver's source resistance, about 1 kOhm
XDUT vin vout pd lp avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u                         $ 5 pF CDAC load

* ---- Options ----
.option method=gear reltol=1e-4

* ---- Control ----
* Margin |VDS| - |VDS,sat| in mV for each listed device, the least as sat_margin_mv. MZ works
* in triode by design, so it is left out of the list and its VGS - VT printed as mz_vov_mv.
* The PD switches, clamps and MSW are switches and not listed. Schematic names only.
.control
set num_threads=1
op
let worst = 1e6
let bad = 0
set pvds = "[vds]"
set pvdss = "[vdss]"
foreach dev xamp.xm1.nsg13_hv_pmos xamp.xm2.nsg13_hv_pmos xamp.xm3.nsg13_hv_nmos xamp.xm4.nsg13_hv_nmos xamp.xm6.nsg13_hv_nmos xbias.xmpt.nsg13_hv_pmos xbias.xmptc.nsg13_hv_pmos xbias.xm7.nsg13_hv_pmos xbias.xm7c.nsg13_hv_pmos xbias.xmp1.nsg13_hv_pmos xbias.xmp1c.nsg13_hv_pmos xbias.xmp2.nsg13_hv_pmos xbias.xmpr.nsg13_hv_pmos xbias.xmn1.nsg13_hv_nmos xbias.xmn1c.nsg13_hv_nmos xbias.xmn2.nsg13_hv_nmos xbias.xmn2c.nsg13_hv_nmos xbias.xmn3.nsg13_hv_nmos xbias.xmn3c.nsg13_hv_nmos xrep.xmr1.nsg13_hv_nmos xrep.xmr2.nsg13_hv_nmos
* sentinel: a device that cannot be read leaves m at it, and the figure is withheld
  let m = -1e9
  let m = (abs(@n.xdut.xc.$dev$pvds) - abs(@n.xdut.xc.$dev$pvdss)) * 1e3
  if m lt -1e8
    echo "sat: device $dev could not be read"
    let bad = 1
  else
    echo "margin $dev: $&m mV"
    if m lt worst
      let worst = m
    end
  end
end
if bad eq 0
  echo "sat_margin_mv = $&worst"
else
  echo "sat: no sat_margin_mv, a listed device is missing"
end
* MZ, guarded like the list: a device that cannot be read leaves the sentinels
let vovz = -1e9
let vdsz = -1e9
let vovz = (@n.xdut.xc.xcomp.xmz.nsg13_hv_nmos[vgs] - @n.xdut.xc.xcomp.xmz.nsg13_hv_nmos[vth]) * 1e3
let vdsz = abs(@n.xdut.xc.xcomp.xmz.nsg13_hv_nmos[vds]) * 1e3
if (vovz lt -1e8) or (vdsz lt -1e8)
  echo "sat: MZ could not be read, no mz_vov_mv or mz_vds_mv"
else
  echo "mz_vov_mv = $&vovz"
  echo "mz_vds_mv = $&vdsz"
end
.endc
.end
