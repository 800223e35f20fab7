* review case, schematic with no subcircuit gc6_half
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

* Logic NOR of two inputs
.subckt gc6_nor2 A B Y VDD VSS
XPA n1 A VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB Y B n1 VDD sg13_lv_pmos w=1u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends gc6_nor2

* Bias from IBIAS
.subckt gc6_bias IBIAS VBP VBN VBNC VBC VDD VSS
* PMOS bias line from IBIAS, in units of MIB1
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u
XMB1 VBP IBIAS VSS VSS sg13_lv_nmos w=4u l=2u
XMPD VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XCBP VBP VDD cap_cmim w=20u l=20u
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

.subckt gaincell6 INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS
XBIAS IBIAS VBP VBN VBNC VBC VDD VSS gc6_bias
XD1 SEL2 SEL3 SEL4 SWB1 VDD VSS gc6_selt1
XD2 SEL2 SWB2 VDD VSS gc6_seldrv
XD3 SEL3 SWB3 VDD VSS gc6_seldrv
XD4 SEL4 SWB4 VDD VSS gc6_seldrv
XD0 SEL0 ATTOFF VDD VSS gc6_inv
XD5 SWB1 CB1 VDD VSS gc6_inv
XD6 SEL2 SEL4 CB4 VDD VSS gc6_nor2
XATTP INP GP CTP ATTOFF VSS gc6_att
XATTN INN GN CTN ATTOFF VSS gc6_att
* common-mode capacitor at the string centre
XCEN1 CEN VSS cap_cmim w=34u l=34u
XCEN2 CEN VSS cap_cmim w=34u l=34u
XCEN3 CEN VSS cap_cmim w=34u l=34u
XCEN4 CEN VSS cap_cmim w=34u l=34u
XSC CTP SEL0 CTN VSS sg13_lv_nmos w=2u l=0.13u
* the half at INP drives OUTN
XHP GP OUTN CEN VBP VBN VBNC VBC SWB1 SWB2 SWB3 SWB4 CB1 SEL2 SEL3 CB4 VDD VSS gc6_half
XHN GN OUTP CEN VBP VBN VBNC VBC SWB1 SWB2 SWB3 SWB4 CB1 SEL2 SEL3 CB4 VDD VSS gc6_half
.ends gaincell6
