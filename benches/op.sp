gaincell6 operating point
* Device voltages, saturation margins (V_DS - V_dsat) and switch currents at rest, and the
* margins of half P at both peaks of the hd3 swing, at the code given
.param code=1 vout_pp=0.2
.csparam code={code}
.include benches/common.inc
.param vin_peak={vout_pp/2/pwr(10, nominal_db(code)/20)}
.csparam vin_peak={vin_peak}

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
let g_m1 = @n.xdut.xhp.xm1.nsg13_lv_nmos[gm]
let g_m3 = @n.xdut.xhp.xm3.nsg13_lv_pmos[gm]
let g_src = @n.xdut.xhp.xmib1.nsg13_lv_pmos[gds] + @n.xdut.xhp.xmit.nsg13_lv_pmos[gds]
let i_m1 = @n.xdut.xhp.xm1.nsg13_lv_nmos[ids]
let k_copy = @n.xdut.xhp.xm8.nsg13_lv_pmos[ids]/@n.xdut.xhp.xm1.nsg13_lv_nmos[ids]
* copy ratio for signals, from the transconductances of the two mirrors, and M8's output conductance
let k_copy_ss = (@n.xdut.xhp.xm1a.nsg13_lv_nmos[gm]/@n.xdut.xhp.xm1.nsg13_lv_nmos[gm])*(@n.xdut.xhp.xm8.nsg13_lv_pmos[gm]/@n.xdut.xhp.xm7.nsg13_lv_pmos[gm])
let g_ds8 = @n.xdut.xhp.xm8.nsg13_lv_pmos[gds]
print vcm_in vcm_out v_s v_gs1 v_sg3 v_dsat_ib1 v_sd_ib1 v_dsat_mit v_sd_mit v_dsat_m3 v_sd_m3
print v_dsat_m1 v_dsat_m1c g_m1 g_m3 g_src i_m1 k_copy k_copy_ss g_ds8

* resistance at D3 by hand: M3's output conductance beside the cascoded sink's
let g_ds3 = @n.xdut.xhp.xm3.nsg13_lv_pmos[gds]
let g_sink = @n.xdut.xhp.xmib2c.nsg13_lv_nmos[gds]*@n.xdut.xhp.xmib2.nsg13_lv_nmos[gds]/@n.xdut.xhp.xmib2c.nsg13_lv_nmos[gm]
let a_hand = g_m3/(g_ds3 + g_sink)
print g_ds3 g_sink a_hand

* saturation margins of half P and of the bias
let sat_mib1 = @n.xdut.xhp.xmib1.nsg13_lv_pmos[vds] - @n.xdut.xhp.xmib1.nsg13_lv_pmos[vdss]
let sat_mit = @n.xdut.xhp.xmit.nsg13_lv_pmos[vds] - @n.xdut.xhp.xmit.nsg13_lv_pmos[vdss]
let sat_m3 = @n.xdut.xhp.xm3.nsg13_lv_pmos[vds] - @n.xdut.xhp.xm3.nsg13_lv_pmos[vdss]
let sat_m7 = @n.xdut.xhp.xm7.nsg13_lv_pmos[vds] - @n.xdut.xhp.xm7.nsg13_lv_pmos[vdss]
let sat_m8 = @n.xdut.xhp.xm8.nsg13_lv_pmos[vds] - @n.xdut.xhp.xm8.nsg13_lv_pmos[vdss]
let sat_mib2c = @n.xdut.xhp.xmib2c.nsg13_lv_nmos[vds] - @n.xdut.xhp.xmib2c.nsg13_lv_nmos[vdss]
let sat_mib2 = @n.xdut.xhp.xmib2.nsg13_lv_nmos[vds] - @n.xdut.xhp.xmib2.nsg13_lv_nmos[vdss]
let sat_m1 = @n.xdut.xhp.xm1.nsg13_lv_nmos[vds] - @n.xdut.xhp.xm1.nsg13_lv_nmos[vdss]
let sat_m1c = @n.xdut.xhp.xm1c.nsg13_lv_nmos[vds] - @n.xdut.xhp.xm1c.nsg13_lv_nmos[vdss]
let sat_m1a = @n.xdut.xhp.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xhp.xm1a.nsg13_lv_nmos[vdss]
let sat_m1ac = @n.xdut.xhp.xm1ac.nsg13_lv_nmos[vds] - @n.xdut.xhp.xm1ac.nsg13_lv_nmos[vdss]
print sat_mib1 sat_mit sat_m3 sat_m7 sat_m8 sat_mib2c
print sat_mib2 sat_m1 sat_m1c sat_m1a sat_m1ac
let sat_mpd = @n.xdut.xbias.xmpd.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmpd.nsg13_lv_pmos[vdss]
let sat_mpb1 = @n.xdut.xbias.xmpb1.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmpb1.nsg13_lv_pmos[vdss]
let sat_mpb2 = @n.xdut.xbias.xmpb2.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmpb2.nsg13_lv_pmos[vdss]
let sat_mpb3 = @n.xdut.xbias.xmpb3.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmpb3.nsg13_lv_pmos[vdss]
let sat_mb0 = @n.xdut.xbias.xmb0.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmb0.nsg13_lv_nmos[vdss]
let sat_mb1 = @n.xdut.xbias.xmb1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmb1.nsg13_lv_nmos[vdss]
let sat_mnrc = @n.xdut.xbias.xmnrc.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmnrc.nsg13_lv_nmos[vdss]
let sat_mnr = @n.xdut.xbias.xmnr.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmnr.nsg13_lv_nmos[vdss]
let sat_mf = @n.xdut.xbias.xmf.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmf.nsg13_lv_nmos[vdss]
let sat_mr1 = @n.xdut.xbias.xmr1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmr1.nsg13_lv_nmos[vdss]
let sat_mrc = @n.xdut.xbias.xmrc.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmrc.nsg13_lv_nmos[vdss]
print sat_mpd sat_mpb1 sat_mpb2 sat_mpb3 sat_mb0 sat_mb1
print sat_mnrc sat_mnr sat_mf sat_mr1 sat_mrc

* DC current in uA and on-resistance in ohm of each switch of half P
let i_sw1 = 1e6*@n.xdut.xhp.xsw1.nsg13_lv_pmos[ids]
let r_sw1 = 1/@n.xdut.xhp.xsw1.nsg13_lv_pmos[gds]
let i_sw2 = 1e6*@n.xdut.xhp.xsw2.nsg13_lv_pmos[ids]
let r_sw2 = 1/@n.xdut.xhp.xsw2.nsg13_lv_pmos[gds]
let i_sw3 = 1e6*@n.xdut.xhp.xsw3.nsg13_lv_pmos[ids]
let r_sw3 = 1/@n.xdut.xhp.xsw3.nsg13_lv_pmos[gds]
let i_sw4 = 1e6*@n.xdut.xhp.xsw4.nsg13_lv_pmos[ids]
let r_sw4 = 1/@n.xdut.xhp.xsw4.nsg13_lv_pmos[gds]
let i_by2 = 1e6*@n.xdut.xhp.xby2.nsg13_lv_pmos[ids]
let r_by2 = 1/@n.xdut.xhp.xby2.nsg13_lv_pmos[gds]
let i_by3 = 1e6*@n.xdut.xhp.xby3.nsg13_lv_pmos[ids]
let r_by3 = 1/@n.xdut.xhp.xby3.nsg13_lv_pmos[gds]
let i_by4 = 1e6*@n.xdut.xhp.xby4.nsg13_lv_pmos[ids]
let r_by4 = 1/@n.xdut.xhp.xby4.nsg13_lv_pmos[gds]
print i_sw1 i_sw2 i_sw3 i_sw4 i_by2 i_by3 i_by4
print r_sw1 r_sw2 r_sw3 r_sw4 r_by2 r_by3 r_by4

* gain from M3's gate-source voltage to D3 with the loop closed; this is not A of
* equation (7), which the loop bench measures
ac lin 1 1e6 1e6
let vd3_per_vgs3 = mag(v(xdut.xhp.d3)/(v(xdut.gp) - v(xdut.xhp.s)))
print vd3_per_vgs3

* half P at the negative and the positive peak of node S
let vin_neg = -vin_peak
alter vin dc = vin_neg
op
let neg_mib1 = @n.xdut.xhp.xmib1.nsg13_lv_pmos[vds] - @n.xdut.xhp.xmib1.nsg13_lv_pmos[vdss]
let neg_mit = @n.xdut.xhp.xmit.nsg13_lv_pmos[vds] - @n.xdut.xhp.xmit.nsg13_lv_pmos[vdss]
let neg_m3 = @n.xdut.xhp.xm3.nsg13_lv_pmos[vds] - @n.xdut.xhp.xm3.nsg13_lv_pmos[vdss]
let neg_m7 = @n.xdut.xhp.xm7.nsg13_lv_pmos[vds] - @n.xdut.xhp.xm7.nsg13_lv_pmos[vdss]
let neg_m8 = @n.xdut.xhp.xm8.nsg13_lv_pmos[vds] - @n.xdut.xhp.xm8.nsg13_lv_pmos[vdss]
let neg_mib2c = @n.xdut.xhp.xmib2c.nsg13_lv_nmos[vds] - @n.xdut.xhp.xmib2c.nsg13_lv_nmos[vdss]
let neg_mib2 = @n.xdut.xhp.xmib2.nsg13_lv_nmos[vds] - @n.xdut.xhp.xmib2.nsg13_lv_nmos[vdss]
let neg_m1 = @n.xdut.xhp.xm1.nsg13_lv_nmos[vds] - @n.xdut.xhp.xm1.nsg13_lv_nmos[vdss]
let neg_m1c = @n.xdut.xhp.xm1c.nsg13_lv_nmos[vds] - @n.xdut.xhp.xm1c.nsg13_lv_nmos[vdss]
let neg_m1a = @n.xdut.xhp.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xhp.xm1a.nsg13_lv_nmos[vdss]
let neg_m1ac = @n.xdut.xhp.xm1ac.nsg13_lv_nmos[vds] - @n.xdut.xhp.xm1ac.nsg13_lv_nmos[vdss]
print neg_mib1 neg_mit neg_m3 neg_m7 neg_m8 neg_mib2c
print neg_mib2 neg_m1 neg_m1c neg_m1a neg_m1ac
alter vin dc = vin_peak
op
let pos_mib1 = @n.xdut.xhp.xmib1.nsg13_lv_pmos[vds] - @n.xdut.xhp.xmib1.nsg13_lv_pmos[vdss]
let pos_mit = @n.xdut.xhp.xmit.nsg13_lv_pmos[vds] - @n.xdut.xhp.xmit.nsg13_lv_pmos[vdss]
let pos_m3 = @n.xdut.xhp.xm3.nsg13_lv_pmos[vds] - @n.xdut.xhp.xm3.nsg13_lv_pmos[vdss]
let pos_m7 = @n.xdut.xhp.xm7.nsg13_lv_pmos[vds] - @n.xdut.xhp.xm7.nsg13_lv_pmos[vdss]
let pos_m8 = @n.xdut.xhp.xm8.nsg13_lv_pmos[vds] - @n.xdut.xhp.xm8.nsg13_lv_pmos[vdss]
let pos_mib2c = @n.xdut.xhp.xmib2c.nsg13_lv_nmos[vds] - @n.xdut.xhp.xmib2c.nsg13_lv_nmos[vdss]
let pos_mib2 = @n.xdut.xhp.xmib2.nsg13_lv_nmos[vds] - @n.xdut.xhp.xmib2.nsg13_lv_nmos[vdss]
let pos_m1 = @n.xdut.xhp.xm1.nsg13_lv_nmos[vds] - @n.xdut.xhp.xm1.nsg13_lv_nmos[vdss]
let pos_m1c = @n.xdut.xhp.xm1c.nsg13_lv_nmos[vds] - @n.xdut.xhp.xm1c.nsg13_lv_nmos[vdss]
let pos_m1a = @n.xdut.xhp.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xhp.xm1a.nsg13_lv_nmos[vdss]
let pos_m1ac = @n.xdut.xhp.xm1ac.nsg13_lv_nmos[vds] - @n.xdut.xhp.xm1ac.nsg13_lv_nmos[vdss]
print pos_mib1 pos_mit pos_m3 pos_m7 pos_m8 pos_mib2c
print pos_mib2 pos_m1 pos_m1c pos_m1a pos_m1ac
.endc
.end
