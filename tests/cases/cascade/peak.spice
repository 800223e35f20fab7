* Stand-in of gaincell6 with a series RL output for the cascade bench

* Each output is driven through rout and lout in series, which resonate with the input
* capacitance of the cell that it drives. That capacitance is cin0 to cin4 per side at codes 0
* to 4, so a driver at the 0 dB code peaks at 0.90 GHz into a cell at code 0 and at 2.15 GHz into
* one at code 4. OUTP - OUTN is gain_trim times the nominal gain of the code times INP - INN ahead
* of rout, so that the gain error and the driver's own gain are not zero. The output common mode
* is 0.1 V plus half the input common mode, so the follower settles at 0.2 V.
.subckt gaincell6 INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS
.param gain_trim=1.1 rout=300 lout=50n cmax=0.5p cin0=0.4p cin1=0.3p cin2=0.2p cin3=0.15p cin4=0.1p
.param keep0={1 - cin0/cmax} keep1={1 - cin1/cmax} keep2={1 - cin2/cmax} keep3={1 - cin3/cmax}
+ keep4={1 - cin4/cmax}

* input capacitance of the selected code
* Each input sees cmax to a node that follows it by 1 - cin/cmax, which leaves cin.
BKP KP VSS V = V(INP)*(V(SEL0, VSS)*{keep0} + V(SEL1, VSS)*{keep1}
+ + V(SEL2, VSS)*{keep2} + V(SEL3, VSS)*{keep3} + V(SEL4, VSS)*{keep4})
+ /V(VDD, VSS)
CKP INP KP {cmax}
BKN KN VSS V = V(INN)*(V(SEL0, VSS)*{keep0} + V(SEL1, VSS)*{keep1}
+ + V(SEL2, VSS)*{keep2} + V(SEL3, VSS)*{keep3} + V(SEL4, VSS)*{keep4})
+ /V(VDD, VSS)
CKN INN KN {cmax}

* output stage at the nominal gain of the selected code
BCM CMO VSS V = 0.1 + 0.25*(V(INP) + V(INN))
BDM DM VSS V = 0.5*(V(INP) - V(INN))*(V(SEL0, VSS)*0.251189 + V(SEL1, VSS)*0.501187
+ + V(SEL2, VSS) + V(SEL3, VSS)*1.995262 + V(SEL4, VSS)*3.981072)*{gain_trim}/V(VDD, VSS)
BOP XP VSS V = V(CMO, VSS) + V(DM, VSS)
BON XN VSS V = V(CMO, VSS) - V(DM, VSS)
ROP XP LP {rout}
LOP LP OUTP {lout}
RON XN LN {rout}
LON LN OUTN {lout}

* supply and bias loads
RDD VDD VSS 1.6k
RIB IBIAS VSS 10k
.ends gaincell6
