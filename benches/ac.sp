gaincell6 small-signal response
* Gain error at 10 MHz, -3 dB bandwidth, peaking and VDD current at the code given
.param code=4 cload=0.2p
.csparam code={code}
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
VIN vin 0 dc 0 ac 1
EIP INP VCM vin 0 0.5
EIN INN VCM vin 0 -0.5
XDUT INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6
CLP OUTP 0 {cload}
CLN OUTN 0 {cload}

.control
op
let vcm_in = v(vcm)
let idd_ma = -i(vdd)*1000
print vcm_in idd_ma

ac dec 40 100k 10G
let gain_db = db(v(outp) - v(outn))
meas ac g10 find gain_db at=10e6
meas ac gmax max gain_db
let gain_error_db = g10 - (-12 + 6*code)
let peaking_db = gmax - g10
let g3 = g10 - 3
meas ac f3 when gain_db=g3 fall=1
let bw_mhz = f3/1e6
print gain_error_db bw_mhz peaking_db

* flatness of the attenuator from the input pins to the gates of M3, 100 kHz to 100 MHz,
* which are points 0 to 120 of the sweep
let att_db = db((v(xdut.gp) - v(xdut.gn))/(v(inp) - v(inn)))
let att_band = att_db[0,120]
let att_flat_db = vecmax(att_band) - vecmin(att_band)
print att_flat_db
.endc
.end
