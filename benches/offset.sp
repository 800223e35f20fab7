gaincell6 input offset
* Differential output at zero input over the DC differential gain, referred to the input
.param code=4 vstep=2m
.csparam code={code}
.csparam vstep={vstep}
.include benches/common.inc

VDD VDD 0 {vdd}
VSS VSS 0 0
IB 0 IBIAS {ibias}
VS0 SEL0 0 {code==0 ? vdd : 0}
VS1 SEL1 0 {code==1 ? vdd : 0}
VS2 SEL2 0 {code==2 ? vdd : 0}
VS3 SEL3 0 {code==3 ? vdd : 0}
VS4 SEL4 0 {code==4 ? vdd : 0}

* input at the cell's own output common mode
XCM OUTP OUTN VCM gc6_cmfollow
VIN vin 0 dc 0
EIP INP VCM vin 0 0.5
EIN INN VCM vin 0 -0.5
XDUT INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6

.control
* sweep the input through -vstep, 0 and +vstep
let vneg = -vstep
dc vin $&vneg $&vstep $&vstep
let out_dm = v(outp) - v(outn)
let vcm_in = v(vcm)[1]
let gain_dc = (out_dm[2] - out_dm[0])/(2*vstep)
let vos_out_mv = 1000*out_dm[1]
let vos_mv = vos_out_mv/gain_dc
print vcm_in gain_dc vos_out_mv vos_mv
.endc
.end
