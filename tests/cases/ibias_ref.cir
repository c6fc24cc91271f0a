* ibias_ref: a known IREF, AVDD current and start-up current for the ibias bench's measurement.
* The bench's timing: AVDD ramps in tramp; PD rises at tpd = tramp + tsettle, falls at
* trel = tpd + tpdhigh; the run ends at tstop = trel + twake (.csparam, as in the bench).
* IREF (an ideal source into IREF, read by VLOAD as in the bench; absolute times):
*   0 to tr0; then 1.5 % below ipre, enters the +-1 % band of ipre at tready - 2 us (first
*   entry), steps 1.5 % above it at tready - 1 us and back to ipre at tready: its last entry is
*   tready + 3.3 ns. Then ipre, ramping by dpre (a fraction) over the last 2 us before tpd.
*   0 in PD. From trel 1.5 % above ifin, back to ifin at twoke (last entry twoke + 3.3 ns),
*   ramping by dfin over the last 2 us of the run.
* AVDD current (an ideal sink): ion, imid in PD to trel - 3 us, ipd from trel - 2.5 us to trel.
* Start-up device (the current of vsuc, the meter of the bench's copy of XMSU): 30 uA at 0.5 us
*   (the kick), then isu0, with a pulse of 3 isupk from tstop - 3.3 us to tstop - 3 us (before
*   the last 2 us) and one of isupk from tstop - 1.1 us to tstop - 0.8 us (inside them), 0.1 us
*   edges.
* The case supplies tramp tsettle tpdhigh twake tr0 tready twoke ipre ifin dpre dfin
* ion imid ipd isu0 isupk.
.lib cornerMOShv.lib mos_tt
.param tpd={tramp+tsettle}
.param trel={tramp+tsettle+tpdhigh}
.param tstop={tramp+tsettle+tpdhigh+twake}
.csparam tramp={tramp}
.csparam tpd={tpd}
.csparam trel={trel}
.csparam tstop={tstop}
vavss avss 0 0
vavdd avdd avss pwl(0 0 {tramp} 3.3)
IDD   avdd avss pwl(0 {ion} {tpd} {ion} {tpd+0.1u} {imid} {trel-3u} {imid} {trel-2.5u} {ipd}
+ {trel} {ipd} {trel+0.5u} {ion})
IREF  avss iref pwl(0 0 {tr0} 0 {tr0+0.5u} {ipre*0.985} {tready-2u} {ipre*0.985}
+ {tready-2u+10n} {ipre} {tready-1u} {ipre} {tready-1u+10n} {ipre*1.015} {tready} {ipre*1.015}
+ {tready+10n} {ipre} {tpd-2u} {ipre} {tpd} {ipre*(1+dpre)} {tpd+0.2u} 0 {trel} 0
+ {trel+0.5u} {ifin*1.015} {twoke} {ifin*1.015} {twoke+10n} {ifin} {tstop-2u} {ifin}
+ {tstop} {ifin*(1+dfin)})
vload iref ld 0
RLD   ld avss 10k                      $ the load: IREF at 0.1 V
VDDI  vddi avss 3.3                    $ the copy's own rail, not AVDD
vsuc  vddi sudc 0                      $ the bench's meter of XMSU's copy
IS    sudc avss pwl(0 0 0.3u 30u 0.7u 30u 1u {isu0} {tstop-3.4u} {isu0} {tstop-3.3u} {3*isupk}
+ {tstop-3u} {3*isupk} {tstop-2.9u} {isu0} {tstop-1.2u} {isu0} {tstop-1.1u} {isupk}
+ {tstop-0.8u} {isupk} {tstop-0.7u} {isu0})
.save v(avdd) v(iref) i(vload) i(vavdd) i(vsuc)
