gaincell6 cascade common-mode step
* Overshoot of the common mode of node S after a 10 mV common-mode step inserted between a
* second gaincell6 at the 0 dB code and the inputs of the cell under test
.param code=4 cload=0.2p tdm=50n
.csparam code={code}
.param tdm0={tdm - 1n}
.csparam tdm={tdm}
.csparam tdm0={tdm0}
.include benches/common.inc

* Supply each cell with its own bias
VDD VDD 0 {vdd}
VSS VSS 0 0
IB 0 IBIAS {ibias}
IBD 0 IBIASD {ibias}

* Set the code of the cell under test
VS0 SEL0 0 {code==0 ? vdd : 0}
VS1 SEL1 0 {code==1 ? vdd : 0}
VS2 SEL2 0 {code==2 ? vdd : 0}
VS3 SEL3 0 {code==3 ? vdd : 0}
VS4 SEL4 0 {code==4 ? vdd : 0}

* Hold the driver at the 0 dB code
VDS0 DSEL0 0 0
VDS1 DSEL1 0 0
VDS2 DSEL2 0 {vdd}
VDS3 DSEL3 0 0
VDS4 DSEL4 0 0

* Drive the driver at its own output common mode
XCM DOUTP DOUTN VCM gc6_cmfollow
XDRV VCM VCM DOUTP DOUTN IBIASD DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 VDD VSS gaincell6

* Step both lines between the driver and the cell by 10 mV at 5 ns
VCP INP DOUTP pulse(0 10m 5n 50p 50p 1 2)
VCN INN DOUTN pulse(0 10m 5n 50p 50p 1 2)
XDUT INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6
CLP OUTP 0 {cload}
CLN OUTN 0 {cload}

.control
op
let vcm_drv_in = v(vcm)
let vcm_dut_in = (v(inp) + v(inn))/2
print vcm_drv_in vcm_dut_in

* Fix the step at 50 ps and end the record at tdm, as the step bench does before its
* differential step, which this bench leaves out
tran 50p $&tdm
let s_cm = (v(xdut.xhp.s) + v(xdut.xhn.s))/2
meas tran cm_before avg s_cm from=4n to=5n
meas tran cm_peak max s_cm from=5n to=$&tdm
meas tran cm_after avg s_cm from=$&tdm0 to=$&tdm

* a response that never passes its final value has no overshoot
let cm_overshoot_pct = 100*(cm_peak - cm_after)/(cm_after - cm_before)
if cm_overshoot_pct < 0
  let cm_overshoot_pct = 0
end
print cm_overshoot_pct
.endc
.end
