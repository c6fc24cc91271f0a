* ---------------------------------------------------------------------------
* sat.sp: saturation margins, Rz gm6 and reference switches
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
VPD  pdsrc 0 0                                             $ running throughout
XRPD pdsrc pd 0 rppd w=1u l=3.6u b=0                        $ PD driver's source resistance, about 1 kOhm
VLP  lpsrc 0 {lp*vdd}                                      $ mode, AVDD level: 0 normal, 1 low power
XRLP lpsrc lp 0 rppd w=1u l=3.6u b=0                        $ LP driver's source resistance, about 1 kOhm
XDUT vin vout pd lp avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u                         $ 5 pF CDAC load

* ---- Options ----
.option method=gear reltol=1e-4

* ---- Control ----
* Margin |VDS| - |VDS,sat| in mV for each listed device, the least as sat_margin_mv. MZ works
* in triode by design, so it is left out of the list and its VGS - VT printed as mz_vov_mv.
* Switches and clamps are not listed; M7's and MPR's half B only in normal mode, since LP
* leaves them without current. Schematic names only.
.control
set num_threads=1
op
let worst = 1e6
let bad = 0
set pvds = "[vds]"
set pvdss = "[vdss]"

* ---- device lists
set devices = ( xc.xamp.xm1.nsg13_hv_pmos xc.xamp.xm2.nsg13_hv_pmos xc.xamp.xm3.nsg13_hv_nmos xc.xamp.xm4.nsg13_hv_nmos xc.xamp.xm6.nsg13_hv_nmos )
set devices = ( $devices xc.xbias.xmpt.nsg13_hv_pmos xc.xbias.xmptc.nsg13_hv_pmos xc.xbias.xm7a.nsg13_hv_pmos xc.xbias.xm7ca.nsg13_hv_pmos )
set devices = ( $devices xc.xbias.xmp1.nsg13_hv_pmos xc.xbias.xmp1c.nsg13_hv_pmos xc.xbias.xmp2.nsg13_hv_pmos xc.xbias.xmpra.nsg13_hv_pmos )
set devices = ( $devices xc.xbias.xmn1.nsg13_hv_nmos xc.xbias.xmn1c.nsg13_hv_nmos xc.xbias.xmn2.nsg13_hv_nmos xc.xbias.xmn2c.nsg13_hv_nmos )
set devices = ( $devices xc.xbias.xmn3.nsg13_hv_nmos xc.xbias.xmn3c.nsg13_hv_nmos xc.xrep.xmr1.nsg13_hv_nmos xc.xrep.xmr2.nsg13_hv_nmos )
set devices = ( $devices xi.xmn1.nsg13_hv_nmos xi.xmn2a.nsg13_hv_nmos xi.xmn2b.nsg13_hv_nmos xi.xmn2c.nsg13_hv_nmos xi.xmn2d.nsg13_hv_nmos )
set devices = ( $devices xi.xmnc1.nsg13_hv_nmos xi.xmnc2.nsg13_hv_nmos xi.xmp1.nsg13_hv_pmos xi.xmp2.nsg13_hv_pmos )
set devices = ( $devices xi.xmpc1.nsg13_hv_pmos xi.xmpc2.nsg13_hv_pmos xi.xmp5.nsg13_hv_pmos xi.xmout.nsg13_hv_pmos )
if lp eq 0
  set devices = ( $devices xc.xbias.xm7b.nsg13_hv_pmos xc.xbias.xm7cb.nsg13_hv_pmos xc.xbias.xmprb.nsg13_hv_pmos )
end

* ---- saturation margins
foreach dev $devices
* sentinel: a device that cannot be read leaves m at it, and the figure is withheld
  let m = -1e9
  let m = (abs(@n.xdut.$dev$pvds) - abs(@n.xdut.$dev$pvdss)) * 1e3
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

* ---- MZ, guarded like the list: a device that cannot be read leaves the sentinels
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

* ---- Rz gm6, against 1 + CL/Cc = 4.33
* Rz is MZ's channel resistance 1/gds in triode; a missing or zero reading gives no figure.
let gdsz = -1e9
let gm6 = -1e9
let gdsz = @n.xdut.xc.xcomp.xmz.nsg13_hv_nmos[gds]
let gm6 = @n.xdut.xc.xamp.xm6.nsg13_hv_nmos[gm]
if (gdsz gt 0) and (gm6 gt 0)
  let rzgm6 = gm6 / gdsz
  let rz_kohm = 1e-3 / gdsz
  echo "rzgm6 = $&rzgm6"
  echo "rz_kohm = $&rz_kohm"
else
  echo "sat: MZ's gds or M6's gm not read, no rzgm6"
end

* ---- reference switches against their segments
* Normal mode: each switch's on-resistance 1/gds in % of the rppd segment it shorts
* (sw_*_pct). LP: the segment's resistance in % of the open switch's (sw_*_leak_pct),
* the share of the branch current that bypasses the segment.
set switches = ( r0 rn rc )
set switch_devices = ( xsr0.nsg13_hv_nmos xsrn.nsg13_hv_nmos xsrc.nsg13_hv_pmos )
set segments = ( xr0l.nr1 xrnl.nr1 xrcl.nr1 )
set pgds = "[gds]"
set prdc = "[r_dc]"
foreach k 1 2 3
  set sw = $switches[$k]
  set mos = $switch_devices[$k]
  set res = $segments[$k]
  let gsw = -1e9
  let rseg = -1e9
  let gsw = @n.xdut.xi.$mos$pgds
  let rseg = @n.xdut.xi.$res$prdc
  if (gsw gt 0) and (rseg gt 0)
    if lp eq 0
      let share = 100 / (gsw * rseg)
      echo "sw_{$sw}_pct = $&share"
    else
      let share = 100 * gsw * rseg
      echo "sw_{$sw}_leak_pct = $&share"
    end
  else
    echo "sat: switch or segment of $sw not read, no share"
  end
end
.endc
.end
