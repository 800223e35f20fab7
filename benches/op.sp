gaincell6 operating point
* Prints the device voltages that wangaincell.design reads, at the code given
.param code=1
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

.control
op
let vcm_in = v(vcm)
let vcm_out = (v(outp) + v(outn))/2
let v_s = v(xdut.xhp.s)
let v_gs1 = v(xdut.xhp.d3)
let v_sg3 = v(xdut.xhp.s) - v(xdut.gp)
let v_dsat_ib1 = @n.xdut.xhp.xmib1.nsg13_lv_pmos[vdss]
let v_sd_ib1 = v(vdd) - v(xdut.xhp.s)
let v_dsat_mit = @n.xdut.xhp.xmit.nsg13_lv_pmos[vdss]
let v_sd_mit = v(vdd) - v(xdut.xhp.md)
let v_dsat_m3 = @n.xdut.xhp.xm3.nsg13_lv_pmos[vdss]
let v_sd_m3 = v(xdut.xhp.s) - v(xdut.xhp.d3)
let v_dsat_m1 = @n.xdut.xhp.xm1.nsg13_lv_nmos[vdss]
let v_dsat_m1c = @n.xdut.xhp.xm1c.nsg13_lv_nmos[vdss]
let v_ds_mib2 = v(xdut.xhp.x)
let v_dsat_mib2 = @n.xdut.xhp.xmib2.nsg13_lv_nmos[vdss]
let v_ds_mib2c = v(xdut.xhp.d3) - v(xdut.xhp.x)
let v_dsat_mib2c = @n.xdut.xhp.xmib2c.nsg13_lv_nmos[vdss]
let g_m1 = @n.xdut.xhp.xm1.nsg13_lv_nmos[gm]
let g_m3 = @n.xdut.xhp.xm3.nsg13_lv_pmos[gm]
let g_src = @n.xdut.xhp.xmib1.nsg13_lv_pmos[gds] + @n.xdut.xhp.xmit.nsg13_lv_pmos[gds]
let i_m1 = @n.xdut.xhp.xm1.nsg13_lv_nmos[ids]
let i_sw = @n.xdut.xhp.xmib1.nsg13_lv_pmos[ids] - @n.xdut.xhp.xmib2.nsg13_lv_nmos[ids]
print vcm_in vcm_out v_s v_gs1 v_sg3 v_dsat_ib1 v_sd_ib1 v_dsat_mit v_sd_mit v_dsat_m3 v_sd_m3
print v_dsat_m1 v_dsat_m1c v_ds_mib2 v_dsat_mib2 v_ds_mib2c v_dsat_mib2c g_m1 g_m3 g_src i_m1 i_sw

* A = g_m3·r_3, the gain from M3's gate-source voltage to D3
ac lin 1 1e6 1e6
let loop_gain = mag(v(xdut.xhp.d3)/(v(xdut.gp) - v(xdut.xhp.s)))
print loop_gain
.endc
.end
