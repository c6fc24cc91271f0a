* run at ff, 3.6 V, 85 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 85
.param vdd=3.6
.param dvdd=1.32
.include cells.spice
.subckt refbuf VIN VOUT PD AVDD AVSS
XI IREF PD AVDD AVSS refbuf_ibias
XC VIN VOUT VOUT IREF PD AVDD AVSS refbuf_core
.ends refbuf
.param rs_l=77u
.param t1=2u t2=5u
.param tw=1.5u
VDD  avdd 0 {vdd}
VREF vref 0 1.2
XRS  vref vin 0 rppd w=2u l={rs_l} b=0
VPD  pd 0 0
XDUT vin vout pd avdd 0 refbuf
XCL  vout 0 cap_cmim w=57.7u l=57.7u
XCK  ck 0 cap_cmim w=25.8u l=25.8u
XSWC vout gc ck 0 sg13_hv_nmos w=10u l=0.45u
XSWP ck gp pre 0 sg13_hv_nmos w=10u l=0.45u
VPRE pre 0 pwl(0 0 3.6u 0 3.602u 2.4)
VGP  gp 0 pwl(0 0 0.5u 0 0.502u {vdd} 1.5u {vdd} 1.502u 0 3.7u 0 3.702u {vdd+2.4} 4.6u {vdd+2.4} 4.602u 0)
VGC  gc 0 pwl(0 0 {t1} 0 {t1+2n} {vdd} {t1+tw} {vdd} {t1+tw+2n} 0 {t2} 0 {t2+2n} {vdd})
.save v(vout) v(ck)
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.2n 6.6u 0 0.2n
let t1 = 2u
let t2 = 5u
let tw = 1.5u
let t1b = t1 - 1n
let t2b = t2 - 1n
let t1e = t1 + tw
let t2e = t2 + tw
meas tran vpre1 find v(vout) at=$&t1b
meas tran vpre2 find v(vout) at=$&t2b
meas tran vmin1 min v(vout) from=$&t1 to=$&t1e
meas tran vmax2 max v(vout) from=$&t2 to=$&t2e
let w1 = (time gt t1) and (time lt t1e)
let w2 = (time gt t2) and (time lt t2e)
let out1 = abs(v(vout) - vpre1) gt 0.6m
let out2 = abs(v(vout) - vpre2) gt 0.6m
let last1 = vecmax(time * out1 * w1)
let last2 = vecmax(time * out2 * w2)
let ok1 = (last1 gt t1) and (last1 lt t1e - 10n)
let ok2 = (last2 gt t2) and (last2 lt t2e - 10n)
if ok1 and ok2
let s1 = (last1 - t1) * 1e9
let s2 = (last2 - t2) * 1e9
let sw = s1
if s2 gt s1
let sw = s2
end
echo "settle_dn_ns = $&s1"
echo "settle_up_ns = $&s2"
echo "settle_ns = $&sw"
else
echo "kick: a kick left no measurable recovery in its window (ok1 $&ok1, ok2 $&ok2)"
end
let d1 = (vmin1 - vpre1) * 1e3
let d2 = (vmax2 - vpre2) * 1e3
echo "droop_mv = $&d1"
echo "rise_mv = $&d2"
.endc
.param vdd=3.6
.param dvdd=1.32
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
