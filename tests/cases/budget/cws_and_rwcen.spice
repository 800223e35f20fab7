* budget case, schematic with a capacitor named CWS and a net RWCEN in gc6_half
* gaincell6, the 6 dB-step IF gain cell

* Select driver, falls fast to close a PMOS switch and rises slowly to open it
.subckt gc6_seldrv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=1u
.ends gc6_seldrv

* Select driver of tap t1, on unless SEL2, SEL3 or SEL4 is high
.subckt gc6_selt1 A B C Y VDD VSS
XPA n1 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XPB n2 B n1 VDD sg13_lv_pmos w=1.5u l=0.13u
XPC X C n2 VDD sg13_lv_pmos w=1.5u l=0.13u
XNA X A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNB X B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNC X C VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN Y X VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP Y X VDD VDD sg13_lv_pmos w=0.3u l=1u
.ends gc6_selt1

* Logic inverter
.subckt gc6_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends gc6_inv

* Bias from IBIAS
.subckt gc6_bias IBIAS VBP VBN VBNC VBC VDD VSS
* PMOS bias line from IBIAS, in units of MIB1
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u
XMB1 VBP IBIAS VSS VSS sg13_lv_nmos w=4u l=2u
XMPD VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XCBP1 VBP VDD cap_cmim w=63u l=63u
XCBP2 VBP VDD cap_cmim w=63u l=63u
* NMOS line for MIB2: one MIB1 unit into one MIB2C and one MIB2 unit, so that MIB2 sinks
* what MIB1 supplies. MNR is diode-connected through the follower MF, which holds N1 near
* node S, so the PMOS unit sees the drain voltage of MIB1 and MNRC stays saturated.
XMPB1 N1 VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XMNRC N1 VBNC XR VSS sg13_lv_nmos w=6u l=0.35u ng=2
XMNR XR VBN VSS VSS sg13_lv_nmos w=32u l=2u
XMF VDD N1 VBN VSS sg13_lv_nmos w=6u l=1u
XRF VBN VSS VSS rppd w=0.5u l=20u
* CN1 sets the dominant pole of the MF loop; without it the loop rings at the hd3 swing
XCN1 N1 VSS cap_cmim w=60u l=60u
* replica of M1 for the MIB2 cascode, so its gate follows V_GS1
XMPB2 VBNC VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=2
XMR1 VBNC VBNC RX VSS sg13_lv_nmos w=4u l=0.35u
XRX1 RX VSS VSS rppd w=0.5u l=13u
* replica of M1C for the M1 and M1a cascodes
XMPB3 VBC VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=2
XMRC VBC VBC RY VSS sg13_lv_nmos w=4u l=0.5u
XRY1 RY VSS VSS rppd w=0.5u l=23u
.ends gc6_bias

* Input attenuator of one half
.subckt gc6_att IN G CT ON VSS
XRA1 IN a1 VSS rppd w=0.5u l=20u
XRA2 a1 a2 VSS rppd w=0.5u l=20u
XRA3 a2 a3 VSS rppd w=0.5u l=20u
XRA4 a3 a4 VSS rppd w=0.5u l=20u
XRA5 a4 a5 VSS rppd w=0.5u l=20u
XRA6 a5 a6 VSS rppd w=0.5u l=20u
XRA7 a6 a7 VSS rppd w=0.5u l=20u
XRA8 a7 a8 VSS rppd w=0.5u l=20u
XRA9 a8 a9 VSS rppd w=0.5u l=20u
XRA10 a9 G VSS rppd w=0.5u l=20u
XRB1 G b1 VSS rppd w=0.5u l=20u
XRB2 b1 b2 VSS rppd w=0.5u l=20u
XRB3 b2 b3 VSS rppd w=0.5u l=20u
XRB4 b3 b4 VSS rppd w=0.5u l=20u
XRB5 b4 b5 VSS rppd w=0.5u l=20u
XRB6 b5 b6 VSS rppd w=0.5u l=20u
XRB7 b6 b7 VSS rppd w=0.5u l=20u
XRB8 b7 b8 VSS rppd w=0.5u l=20u
XRB9 b8 b9 VSS rppd w=0.5u l=20u
XRB10 b9 CT VSS rppd w=0.5u l=20u
XCA IN G cap_cmim w=15.7u l=15.7u
XCB G CT cap_cmim w=14u l=14u
XSA IN ON G VSS sg13_lv_nmos w=2u l=0.13u
.ends gc6_att

* One half of the core
.subckt gc6_half G OUT CEN VBP VBN VBNC VBC SWB1 SWB2 SWB3 SWB4 CB1 CB2 CB3 CB4 VDD VSS
* follower and its sources
XMIB1 S VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=10
XM3 D3 G S S sg13_lv_pmos w=8u l=0.5u ng=2 m=8
XMIB2C D3 VBNC X VSS sg13_lv_nmos w=6u l=0.35u ng=2 m=10
XMIB2 X VBN VSS VSS sg13_lv_nmos w=32u l=2u m=10
* pair device, copy and their cascodes
XM1 Y1 D3 VSS VSS sg13_lv_nmos w=5u l=0.35u m=4
XM1C MD VBC Y1 VSS sg13_lv_nmos w=5u l=0.5u m=4
XMIT MD VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=10
XM1A Y1A D3 VSS VSS sg13_lv_nmos w=5u l=0.35u m=2
XM1AC G7 VBC Y1A VSS sg13_lv_nmos w=5u l=0.5u m=2
* output mirror, 2.04 to 1, and load
XM7 G7 G7 VDD VDD sg13_lv_pmos w=3.93u l=0.25u m=3
XM8 OUT G7 VDD VDD sg13_lv_pmos w=4u l=0.25u m=6
XRL1 OUT l1 VSS rppd w=1u l=0.5u
XRL2 l1 l2 VSS rppd w=1u l=0.5u
XRL3 l2 l3 VSS rppd w=1u l=0.5u
XRL4 l3 l4 VSS rppd w=1u l=0.5u
XRL5 l4 l5 VSS rppd w=1u l=0.5u
XRL6 l5 l6 VSS rppd w=1u l=0.5u
XRL7 l6 l7 VSS rppd w=1u l=0.5u
XRL8 l7 VSS VSS rppd w=1u l=0.5u
* string, centre outward: 2, 2, 4 and 9 units; the ninth unit of code 1 offsets
* the output conductance of MIB1 and MIT
XRS1 CEN s1 VSS rppd w=1u l=0.5u
XRS2 s1 T4 VSS rppd w=1u l=0.5u
XRS3 T4 s3 VSS rppd w=1u l=0.5u
XRS4 s3 T3 VSS rppd w=1u l=0.5u
XRS5 T3 s5 VSS rppd w=1u l=0.5u
XRS6 s5 s6 VSS rppd w=1u l=0.5u
XRS7 s6 s7 VSS rppd w=1u l=0.5u
XRS8 s7 T2 VSS rppd w=1u l=0.5u
XRS9 T2 s9 VSS rppd w=1u l=0.5u
XRS10 s9 s10 VSS rppd w=1u l=0.5u
XRS11 s10 s11 VSS rppd w=1u l=0.5u
XRS12 s11 s12 VSS rppd w=1u l=0.5u
XRS13 s12 s13 VSS rppd w=1u l=0.5u
XRS14 s13 s14 VSS rppd w=1u l=0.5u
XRS15 s14 s15 VSS rppd w=1u l=0.5u
XRS16 s15 s16 VSS rppd w=1u l=0.5u
XRS17 s16 S VSS rppd w=1u l=0.5u
* select and bypass switches, each in its own n-well on the string side
XSW1 MD SWB1 S S sg13_lv_pmos w=10u l=0.13u ng=2
XSW2 MD SWB2 T2 T2 sg13_lv_pmos w=5u l=0.13u ng=2
XSW3 MD SWB3 T3 T3 sg13_lv_pmos w=5u l=0.13u ng=2
XSW4 MD SWB4 T4 T4 sg13_lv_pmos w=5u l=0.13u ng=2
XBY2 S SWB2 T2 S sg13_lv_pmos w=10u l=0.13u ng=2
XBY3 S SWB3 T3 S sg13_lv_pmos w=10u l=0.13u ng=2
XBY4 S SWB4 T4 S sg13_lv_pmos w=10u l=0.13u ng=2 m=4
* compensation bank at D3, one switch per unit: CB3 and the small unit CT3 at code 3, CB2 at
* code 2, CB1 and CB4 at codes 0 and 1. Code 4 takes no bank unit, because its bandwidth falls
* fastest with capacitance at D3. The small switches add a series resistance that damps the loop.
XCC1 D3 p1 cap_cmim w=7u l=7u
XSC1 p1 CB3 VSS VSS sg13_lv_nmos w=0.15u l=0.26u
XCC2 D3 p2 cap_cmim w=7u l=7u
XSC2 p2 CB2 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XCC3 D3 p3 cap_cmim w=7u l=7u
XSC3 p3 CB2 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XCC4 D3 p4 cap_cmim w=7u l=7u
XSC4 p4 CB2 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XCC5 D3 p5 cap_cmim w=7u l=7u
XSC5 p5 CB2 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XCC6 D3 p6 cap_cmim w=7u l=7u
XSC6 p6 CB1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XCC7 D3 p7 cap_cmim w=7u l=7u
XSC7 p7 CB1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XCC8 D3 p8 cap_cmim w=7u l=7u
XSC8 p8 CB1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XCC9 D3 p9 cap_cmim w=7u l=7u
XSC9 p9 CB1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XCC10 D3 p10 cap_cmim w=7u l=7u
XSC10 p10 CB1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XCC11 D3 p11 cap_cmim w=7u l=7u
XSC11 p11 CB1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XCC12 D3 p12 cap_cmim w=7u l=7u
XSC12 p12 CB1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XCC13 D3 p13 cap_cmim w=7u l=7u
XSC13 p13 CB1 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
XCC14 D3 p14 cap_cmim w=7u l=7u
XSC14 p14 CB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* a unit of one third, since one more 7 um unit is too much for code 3 and none too little
XCT3 D3 pt3 cap_cmim w=4u l=4u
XST3 pt3 CB3 VSS VSS sg13_lv_nmos w=0.15u l=0.2u
CWS S VSS 1f
CTAKEN RWCEN VSS 1f
.ends gc6_half

.subckt gaincell6 INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS
XBIAS IBIAS VBP VBN VBNC VBC VDD VSS gc6_bias
XD1 SEL2 SEL3 SEL4 SWB1 VDD VSS gc6_selt1
XD2 SEL2 SWB2 VDD VSS gc6_seldrv
XD3 SEL3 SWB3 VDD VSS gc6_seldrv
XD4 SEL4 SWB4 VDD VSS gc6_seldrv
XD0 SEL0 ATTOFF VDD VSS gc6_inv
XD5 SWB1 CB1 VDD VSS gc6_inv
XATTP INP GP CTP ATTOFF VSS gc6_att
XATTN INN GN CTN ATTOFF VSS gc6_att
* common-mode capacitor at the string centre
XCEN1 CEN VSS cap_cmim w=34u l=34u
XCEN2 CEN VSS cap_cmim w=34u l=34u
XCEN3 CEN VSS cap_cmim w=34u l=34u
XCEN4 CEN VSS cap_cmim w=34u l=34u
XSC CTP SEL0 CTN VSS sg13_lv_nmos w=2u l=0.13u
* the half at INP drives OUTN
XHP GP OUTN CEN VBP VBN VBNC VBC SWB1 SWB2 SWB3 SWB4 CB1 SEL2 SEL3 CB1 VDD VSS gc6_half
XHN GN OUTP CEN VBP VBN VBNC VBC SWB1 SWB2 SWB3 SWB4 CB1 SEL2 SEL3 CB1 VDD VSS gc6_half
.ends gaincell6
