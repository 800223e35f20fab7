gaincell6 cascade gain
.param code=4 cload=0.2p
.csparam code={code}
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
XCM INP INN VCM gc6_cmfollow
VIN vin 0 dc 0 ac 1
EIP DINP VCM vin 0 0.5
EIN DINN VCM vin 0 -0.5
XDRV DINP DINN INP INN IBIASD DSEL0 DSEL1 DSEL2 DSEL3 DSEL4 VDD VSS gaincell6

* Feed the cell under test from the driver's outputs
XDUT INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6
CLP OUTP 0 {cload}
CLN OUTN 0 {cload}

.control
op
let vcm_drv_in = v(vcm)
let vcm_dut_in = (v(inp) + v(inn))/2
let vcm_dut_out = (v(outp) + v(outn))/2
print vcm_drv_in vcm_dut_in vcm_dut_out

* Measure each cell from its own input pins at 10 MHz. The sweep runs to 10 GHz so that
* the driver's peak lies inside it.
ac dec 40 100k 10G
let dut_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let drv_db = db((v(inp) - v(inn))/(v(dinp) - v(dinn)))
meas ac g10 find dut_db at=10e6
meas ac driver_gain_db find drv_db at=10e6
let gain_error_db = g10 - (-12 + 6*code)
print gain_error_db

* Find the driver's largest gain over the whole sweep, as the ac bench does
meas ac driver_max_db max drv_db
let driver_peaking_db = driver_max_db - driver_gain_db
print driver_peaking_db
.endc
.end
