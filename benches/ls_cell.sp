* ---------------------------------------------------------------------------
* ls_cell.sp: level shifter alone, delay into its PD load
* ---------------------------------------------------------------------------

* ---- Include ----
* sg13g2_buf_1 is the kit's SPICE, which signoff supplies by name.
.include ../spice/refbuf_ls.sp

* ---- Parameters ----
.param ton=2u               $ run rises
.param toff=7u              $ run falls
.param tend=12u
.csparam vdd={vdd}
.csparam dvdd={dvdd}
.csparam ton={ton}
.csparam toff={toff}
.csparam tend={tend}

* ---- Force ----
* Both supplies are up from the operating point on, which holds PD high with run low: the
* delay needs no supply ramp, and a DVDD ramp under uic stalled at ff_hot ("timestep too
* small" at node rund).
* The load on OUT stands for the PD gates of the reference and the core. Their charge over
* a full PD edge at tt, read on the extracted core and the reference's schematic, is 0.336 pC:
* 102 fF at 3.3 V.
* 9 um x 9 um of cmim gives 123 fF at tt, the rest for the macro's PD wire.
VDD  avdd   0 {vdd}
VDV  dvdd   0 {dvdd}
VRUN runsrc 0 pwl(0 0 {ton} 0 {ton+0.5n} {dvdd} {toff} {dvdd} {toff+0.5n} 0)
XRRUN runsrc rund 0 rppd w=1u l=3.6u b=0                    $ about 1 kOhm
XDRV in rund dvdd 0 sg13g2_buf_1                            $ the controller's output cell
XLS  in pd pdb dvdd avdd 0 refbuf_ls
XCPD pd 0 cap_cmim w=9u l=9u                                $ PD gates and wire, 123 fF

* ---- Probe ----
.save v(in) v(pd)

* ---- Options ----
.option method=gear reltol=1e-4 trtol=1

* ---- Control ----
* The delays run from IN at DVDD/2 to PD at AVDD/2, on each edge of run after DVDD is up; an
* edge of PD counts only before the next edge of IN (the measure of ls.sp).
.control
set num_threads=1
tran 0.1n $&tend 0 5n
let hin = dvdd / 2
let hout = vdd / 2
let twin = 0.5u
* sentinels: a measure that fails keeps these, and its figure does not print
let tr = -1
let tp = -1
let t1 = ton - twin
let t2 = toff - twin
let trmax = toff - ton
let tpmax = tend - toff
meas tran tr trig v(in) val=$&hin rise=1 td=$&t1 targ v(pd) val=$&hout fall=1 td=$&t1 > /dev/null
meas tran tp trig v(in) val=$&hin fall=1 td=$&t2 targ v(pd) val=$&hout rise=1 td=$&t2 > /dev/null
if (tr gt 0) and (tr lt trmax) and (tp gt 0) and (tp lt tpmax)
  let run_ns = tr * 1e9
  let pd_ns = tp * 1e9
  let worst_ns = run_ns
  if pd_ns gt run_ns
    let worst_ns = pd_ns
  end
  echo "delay_run_ns = $&run_ns"
  echo "delay_pd_ns = $&pd_ns"
  echo "ls_delay_ns = $&worst_ns"
else
  echo "ls_cell: an edge of PD was not seen after its edge of IN: no delays"
end
.endc
.end
