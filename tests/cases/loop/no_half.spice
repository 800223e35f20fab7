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


.subckt gaincell6 INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS
RGP INP GP 1k
RGN INN GN 1k
CCEN CEN VSS 7p
RBIAS IBIAS VSS 10k
XHP GP OUTN CEN VBP VBN VBNC VBC SWB1 SWB2 SWB3 SWB4 CB1 SEL2 SEL3 VDD VSS gc6_half
XHN GN OUTP CEN VBP VBN VBNC VBC SWB1 SWB2 SWB3 SWB4 CB1 SEL2 SEL3 VDD VSS gc6_half
.ends gaincell6
