* linear.spice without gc6_half

* NMOS as a transconductance with its gate capacitance
.subckt lin_nmos d g s b gm=1m cg=10f
GM d s g s {gm}
CG g s {cg}
.ends lin_nmos

* PMOS as a transconductance with its output conductance
.subckt lin_pmos d g s b gm=1m gds=10u
GM s d s g {gm}
RDS d s {1/gds}
.ends lin_pmos

* bias follower MF, held by the loop through MNR and its cascode MNRC back to N1
.subckt gc6_bias IBIAS VBP VBN VBNC VBC VDD VSS
XMF VDD N1 VBN VSS lin_nmos gm=1m cg=1p
RF VBN VSS 2k
XMNR XR VBN VSS VSS lin_nmos gm=5m cg=1p
XMNRC N1 VBNC XR VSS lin_nmos gm=1m cg=0.5p
RBNC VBNC VSS 2k
* RN1 and CN1 set the dominant pole at N1
RN1 N1 VSS 20k
CN1 N1 VSS 1p
.ends gc6_bias

.subckt gaincell6 INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS
RGP INP GP 1k
RGN INN GN 1k
CCEN CEN VSS 7p
RBIAS IBIAS VSS 10k
XBIAS IBIAS VBP VBN VBNC VBC VDD VSS gc6_bias
XHP GP OUTN CEN VBP VBN VBNC VBC SWB1 SWB2 SWB3 SWB4 CB1 SEL2 SEL3 VDD VSS gc6_half
XHN GN OUTP CEN VBP VBN VBNC VBC SWB1 SWB2 SWB3 SWB4 CB1 SEL2 SEL3 VDD VSS gc6_half
.ends gaincell6
