gaincell6 step response
* Overshoot of the common mode of node S after a 10 mV input common-mode step, and of
* the differential output after a differential input step worth 20 mV at the output
* Code 0 settles through the attenuator's RC, so its differential record runs 200 ns past
* the step. Codes 1 to 4 settle within 25 ns, and 50 ns keeps their last 20 ns clear of the step.
.param code=4 cload=0.2p tdm=50n tsettle={code==0 ? 200n : 50n}
.csparam code={code}
.param tdm0={tdm - 1n} tstop={tdm + tsettle} tend0={tdm + tsettle - 20n}
.csparam tdm={tdm}
.csparam tdm0={tdm0}
.csparam tstop={tstop}
.csparam tend0={tend0}
.csparam tsettle={tsettle}
.include benches/common.inc
.param vdm={0.02/pwr(10, nominal_db(code)/20)}

VDD VDD 0 {vdd}
VSS VSS 0 0
IB 0 IBIAS {ibias}
VS0 SEL0 0 {code==0 ? vdd : 0}
VS1 SEL1 0 {code==1 ? vdd : 0}
VS2 SEL2 0 {code==2 ? vdd : 0}
VS3 SEL3 0 {code==3 ? vdd : 0}
VS4 SEL4 0 {code==4 ? vdd : 0}

* input at the cell's own output common mode, common-mode step at 5 ns, differential at tdm.
* The overshoot is taken against the last 20 ns of the record.
XCM OUTP OUTN VCM gc6_cmfollow
VCS vcs 0 pulse(0 10m 5n 50p 50p 1 2)
VDS vds 0 pulse(0 {vdm} {tdm} 50p 50p 1 2)
EIP INP 0 vol='v(VCM) + v(vcs) + 0.5*v(vds)'
EIN INN 0 vol='v(VCM) + v(vcs) - 0.5*v(vds)'
XDUT INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6
CLP OUTP 0 {cload}
CLN OUTN 0 {cload}

.control
op
let vcm_in = v(vcm)
print vcm_in

* Fix the step at 50 ps. A coarser step reads more overshoot than a 10 ps step (dm overshoot
* +0.12 points at 50 ps, +0.48 at 100 ps), and ngspice's own step control under a TMAX of
* 1 ns read up to 16 points more.
tran 50p $&tstop
let s_cm = (v(xdut.xhp.s) + v(xdut.xhn.s))/2
let out_dm = v(outp) - v(outn)
meas tran cm_before avg s_cm from=4n to=5n
meas tran cm_peak max s_cm from=5n to=$&tdm
meas tran cm_after avg s_cm from=$&tdm0 to=$&tdm
meas tran dm_before avg out_dm from=$&tdm0 to=$&tdm
meas tran dm_peak max out_dm from=$&tdm to=$&tstop
meas tran dm_after avg out_dm from=$&tend0 to=$&tstop

* a response that never passes its final value has no overshoot
let cm_overshoot_pct = 100*(cm_peak - cm_after)/(cm_after - cm_before)
let dm_overshoot_pct = 100*(dm_peak - dm_after)/(dm_after - dm_before)
if cm_overshoot_pct < 0
  let cm_overshoot_pct = 0
end
if dm_overshoot_pct < 0
  let dm_overshoot_pct = 0
end
let dm_step_mv = 1000*(dm_after - dm_before)
print cm_overshoot_pct dm_overshoot_pct dm_step_mv
.endc
.end
