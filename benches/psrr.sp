gaincell6 supply rejection
* Differential gain over the gain from VDD to the differential output, at fripple
.param code=2 fripple=50e6 cload=0.2p
.csparam code={code}
.csparam fripple={fripple}
.include benches/common.inc

VDD VDD 0 dc {vdd} ac 0
VSS VSS 0 0
IB 0 IBIAS {ibias}
VS0 SEL0 0 {code==0 ? vdd : 0}
VS1 SEL1 0 {code==1 ? vdd : 0}
VS2 SEL2 0 {code==2 ? vdd : 0}
VS3 SEL3 0 {code==3 ? vdd : 0}
VS4 SEL4 0 {code==4 ? vdd : 0}

* input at the cell's own output common mode
XCM OUTP OUTN VCM gc6_cmfollow
VIN vin 0 dc 0 ac 1
EIP INP VCM vin 0 0.5
EIN INN VCM vin 0 -0.5
XDUT INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6
CLP OUTP 0 {cload}
CLN OUTN 0 {cload}

.control
op
let vcm_in = v(vcm)
print vcm_in

* drive the differential input alone
ac lin 1 $&fripple $&fripple
let gain_dm = mag(v(outp) - v(outn))
let gain_dm_db = db(gain_dm)
print gain_dm_db

* ripple VDD alone at the same operating point
alter vin acmag=0
alter vdd acmag=1
ac lin 1 $&fripple $&fripple
let gain_vdd = mag(v(outp) - v(outn))
let gain_vdd_db = db(gain_vdd)

* the first run's vectors stay in plot ac1
let psrr_db = ac1.gain_dm_db - gain_vdd_db
print gain_vdd_db psrr_db
.endc
.end
