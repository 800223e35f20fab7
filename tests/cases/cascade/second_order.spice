* gaincell6 stand-in of second order for the cascade_step bench

* The common mode of S follows the input common mode through a low-pass of natural frequency
* standin_fn and damping standin_zeta. The output common mode is 0.1 V plus half the input
* common mode behind a pole at standin_fcm, so the bench's follower settles the driver's input
* at 0.2 V, and a step ahead of the driver would reach the cell slowed by that pole.
.param standin_fn=200meg standin_zeta=0.5 standin_fcm=200meg standin_vs=0.5

* unity-gain RLC low-pass, 1/(s^2 LC + s RC + 1)
.subckt gc6_lowpass IN OUT
.param c=1p l={1/(pwr(6.283185307179586*standin_fn, 2)*c)} r={2*standin_zeta*sqrt(l/c)}
R1 IN mid {r}
L1 mid OUT {l}
C1 OUT 0 {c}
.ends gc6_lowpass

* unity-gain RC low-pass
.subckt gc6_lag IN OUT
.param c=1p r={1/(6.283185307179586*standin_fcm*c)}
R1 IN OUT {r}
C1 OUT 0 {c}
.ends gc6_lag

* Node S of one half. The halves part by half the error of the low-pass, with opposite signs,
* so that only their average follows the low-pass alone.
.subckt gc6_standin_half ICM sign=1
EIN in 0 ICM 0 1
XLP in cm gc6_lowpass
BS s 0 V = V(cm) + {sign}*0.5*(V(in) - V(cm)) + {standin_vs}
.ends gc6_standin_half

.subckt gaincell6 INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS
RIB IBIAS VSS 10k
RDD VDD VSS 100k

* common mode of S
BCM icm 0 V = (V(INP) + V(INN))/2
XHP icm gc6_standin_half sign=1
XHN icm gc6_standin_half sign=-1

* output common mode behind its pole, and the differential path at the nominal gain of the code
XLAG icm ocm gc6_lag
BDM dm 0 V = (V(INP) - V(INN))*(V(SEL0, VSS)*0.251189 + V(SEL1, VSS)*0.501187 + V(SEL2, VSS)
+ + V(SEL3, VSS)*1.995262 + V(SEL4, VSS)*3.981072)/V(VDD, VSS)
BOP OUTP 0 V = 0.1 + 0.5*V(ocm) + 0.5*V(dm)
BON OUTN 0 V = 0.1 + 0.5*V(ocm) - 0.5*V(dm)
.ends gaincell6
