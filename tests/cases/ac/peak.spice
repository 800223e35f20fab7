* Stand-in of gaincell6 with a peak

* As the one-pole stand-in, but lout in series with rout resonates with the bench's load,
* which puts the largest gain at 17 MHz with 0.2 pF and at 32 MHz with 0.1 pF. GP - GN rises
* from half the input at low frequency towards three quarters of it. Its shunts return to the
* input common mode to keep DC current out of the follower, whose 5 kohm would otherwise move
* vcm_in.
.subckt gaincell6 INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS
.param gain0=2 rout=39.7887k lout=0.2m ratt=1k cspeed=3p rshunt=1k cshunt=1p rsupply=1.6k

* output stage
BCM CMO VSS V = 0.1 + 0.25*(V(INP) + V(INN))
GOP CMO OUTP INP INN {gain0/(2*rout)}
GON OUTN CMO INP INN {gain0/(2*rout)}
ROP OUTP LP {rout}
LOP LP CMO {lout}
RON OUTN LN {rout}
LON LN CMO {lout}

* attenuator probe
BCI CMI VSS V = 0.5*(V(INP) + V(INN))
RAP INP GP {ratt}
CAP INP GP {cspeed}
RGP GP CMI {rshunt}
CGP GP CMI {cshunt}
RAN INN GN {ratt}
CAN INN GN {cspeed}
RGN GN CMI {rshunt}
CGN GN CMI {cshunt}

* supply and bias loads
RDD VDD VSS {rsupply}
RIB IBIAS VSS 10k
.ends gaincell6
