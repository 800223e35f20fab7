* Stand-in of gaincell6 with one pole

* OUTP - OUTN is gain0 times INP - INN behind the pole that rout forms with the bench's load:
* 20 MHz with 0.2 pF on each output, 40 MHz with 0.1 pF. The output common mode is 0.1 V plus
* half the input common mode, so the follower settles at 0.2 V. GP - GN is the input behind a
* pole at 100 MHz, and VDD draws vdd/rsupply.
.subckt gaincell6 INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS
.param gain0=2 rout=39.7887k ratt=1k catt=1.59155p rsupply=1.6k

* output stage
BCM CMO VSS V = 0.1 + 0.25*(V(INP) + V(INN))
GOP CMO OUTP INP INN {gain0/(2*rout)}
GON OUTN CMO INP INN {gain0/(2*rout)}
ROP OUTP CMO {rout}
RON OUTN CMO {rout}

* attenuator probe
RAP INP GP {ratt}
CAP GP VSS {catt}
RAN INN GN {ratt}
CAN GN VSS {catt}

* supply and bias loads
RDD VDD VSS {rsupply}
RIB IBIAS VSS 10k
.ends gaincell6
