gaincell6 loop gain
* Return ratio of the gm-boosting loop, broken at the gates of M1 and M1a of both halves,
* differential and common mode, and the follower gain A with the loop open for signals.
* Return ratio of the bias follower loop, broken at the gate of MF in the bias.
.param code=4 cload=0.2p
.csparam code={code}
.include benches/common.inc
.include build/open.spice

VDD VDD 0 {vdd}
VSS VSS 0 0
IB1 0 IBIAS1 {ibias}
IB2 0 IBIAS2 {ibias}
IB3 0 IBIAS3 {ibias}
IB4 0 IBIAS4 {ibias}
IB5 0 IBIAS5 {ibias}
IB6 0 IBIAS6 {ibias}
IB7 0 IBIAS7 {ibias}
VS0 SEL0 0 {code==0 ? vdd : 0}
VS1 SEL1 0 {code==1 ? vdd : 0}
VS2 SEL2 0 {code==2 ? vdd : 0}
VS3 SEL3 0 {code==3 ? vdd : 0}
VS4 SEL4 0 {code==4 ? vdd : 0}

* The gates of M1 and M1a are a large part of the capacitance at D3, so a voltage injection alone
* overstates the loop near its crossover. Each mode is injected once as a voltage and once as
* a current, and the two ratios are combined (Middlebrook's double injection).

* differential voltage injection
XCM1 OUTP1 OUTN1 VCM1 gc6_cmfollow
VTP1 GLP1 D3P1 dc 0 ac 1
VTN1 GLN1 D3N1 dc 0 ac -1
XDUT1 VCM1 VCM1 GLP1 GLN1 D3P1 D3N1 NB1 NB1 OUTP1 OUTN1 IBIAS1 SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6_open
CLP1 OUTP1 0 {cload}
CLN1 OUTN1 0 {cload}

* common-mode voltage injection
XCM2 OUTP2 OUTN2 VCM2 gc6_cmfollow
VTP2 GLP2 D3P2 dc 0 ac 1
VTN2 GLN2 D3N2 dc 0 ac 1
XDUT2 VCM2 VCM2 GLP2 GLN2 D3P2 D3N2 NB2 NB2 OUTP2 OUTN2 IBIAS2 SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6_open
CLP2 OUTP2 0 {cload}
CLN2 OUTN2 0 {cload}

* differential current injection, VMP4 and VMN4 carry the share that flows back into D3
XCM4 OUTP4 OUTN4 VCM4 gc6_cmfollow
VMP4 GLP4 D3P4 dc 0
VMN4 GLN4 D3N4 dc 0
IIP4 0 GLP4 dc 0 ac 1
IIN4 0 GLN4 dc 0 ac -1
XDUT4 VCM4 VCM4 GLP4 GLN4 D3P4 D3N4 NB4 NB4 OUTP4 OUTN4 IBIAS4 SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6_open
CLP4 OUTP4 0 {cload}
CLN4 OUTN4 0 {cload}

* common-mode current injection
XCM5 OUTP5 OUTN5 VCM5 gc6_cmfollow
VMP5 GLP5 D3P5 dc 0
VMN5 GLN5 D3N5 dc 0
IIP5 0 GLP5 dc 0 ac 1
IIN5 0 GLN5 dc 0 ac 1
XDUT5 VCM5 VCM5 GLP5 GLN5 D3P5 D3N5 NB5 NB5 OUTP5 OUTN5 IBIAS5 SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6_open
CLP5 OUTP5 0 {cload}
CLN5 OUTN5 0 {cload}

* loop open for signals only, input at M3's gates: A = g_m3·r_3
XCM3 OUTP3 OUTN3 VCM3 gc6_cmfollow
VIN3 vin3 0 dc 0 ac 1
EIP3 INP3 VCM3 vin3 0 0.5
EIN3 INN3 VCM3 vin3 0 -0.5
LBP3 D3P3 GLP3 1e6
LBN3 D3N3 GLN3 1e6
CBP3 GLP3 0 1
CBN3 GLN3 0 1
XDUT3 INP3 INN3 GLP3 GLN3 D3P3 D3N3 NB3 NB3 OUTP3 OUTN3 IBIAS3 SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6_open
CLP3 OUTP3 0 {cload}
CLN3 OUTN3 0 {cload}

* loop of the bias follower MF, broken at its gate, by voltage and by current injection
XCM6 OUTP6 OUTN6 VCM6 gc6_cmfollow
VTB6 NF6 NX6 dc 0 ac 1
XDUT6 VCM6 VCM6 D3P6 D3N6 D3P6 D3N6 NF6 NX6 OUTP6 OUTN6 IBIAS6 SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6_open
CLP6 OUTP6 0 {cload}
CLN6 OUTN6 0 {cload}
XCM7 OUTP7 OUTN7 VCM7 gc6_cmfollow
VMB7 NF7 NX7 dc 0
IIB7 0 NF7 dc 0 ac 1
XDUT7 VCM7 VCM7 D3P7 D3N7 D3P7 D3N7 NF7 NX7 OUTP7 OUTN7 IBIAS7 SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6_open
CLP7 OUTP7 0 {cload}
CLN7 OUTN7 0 {cload}

.control
op
ac dec 40 100k 10G

* follower gain from M3's gate-source voltage to D3
let a_m3 = (v(d3p3) - v(d3n3))/((v(xdut3.gp) - v(xdut3.xhp.s)) - (v(xdut3.gn) - v(xdut3.xhn.s)))
meas ac a_follower find vm(a_m3) at=1e6

* voltage and current ratios at the break (2 A is injected in either mode), then the return ratio
let tv_dm = -(v(d3p1) - v(d3n1))/(v(glp1) - v(gln1))
let tv_cm = -(v(d3p2) + v(d3n2))/(v(glp2) + v(gln2))
let iy_dm = i(vmp4) - i(vmn4)
let iy_cm = i(vmp5) + i(vmn5)
let ti_dm = iy_dm/(2 - iy_dm)
let ti_cm = iy_cm/(2 - iy_cm)
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)

* gain at 1 MHz, crossover and phase margin
let t_dm_db = db(t_dm)
let t_cm_db = db(t_cm)
meas ac a_dm find vr(t_dm) at=1e6
meas ac a_cm find vr(t_cm) at=1e6
meas ac fc_dm when t_dm_db=0 fall=1
meas ac fc_cm when t_cm_db=0 fall=1
let ph_dm = 180*cph(t_dm)/pi
let ph_cm = 180*cph(t_cm)/pi
meas ac pm_dm find ph_dm at=fc_dm
meas ac pm_cm find ph_cm at=fc_cm
let pm_dm_deg = 180 + pm_dm
let pm_cm_deg = 180 + pm_cm
let fc_dm_mhz = fc_dm/1e6
let fc_cm_mhz = fc_cm/1e6
print a_follower a_dm a_cm fc_dm_mhz fc_cm_mhz pm_dm_deg pm_cm_deg

* the bias loop, gain at 100 kHz, crossover and phase margin
let tv_b = -v(nx6)/v(nf6)
let iy_b = i(vmb7)
let ti_b = iy_b/(1 - iy_b)
let t_b = (tv_b*ti_b - 1)/(tv_b + ti_b + 2)
let t_b_db = db(t_b)
meas ac a_bias find vr(t_b) at=1e5
meas ac fc_b when t_b_db=0 fall=1
let ph_b = 180*cph(t_b)/pi
meas ac pm_b find ph_b at=fc_b
let pm_bias_deg = 180 + pm_b
let fc_bias_mhz = fc_b/1e6
print a_bias fc_bias_mhz pm_bias_deg
.endc
.end
