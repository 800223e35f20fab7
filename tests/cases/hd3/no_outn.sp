Known harmonics on OUTP alone
* OUTP carries half of a fundamental of fund_vpp with a second and a third harmonic
* at hd2_set and hd3_set below it, each at a phase of its own
.param fin=20e6 fund_vpp=0.2 hd2_set=-200 hd3_set=-45 vcm=0.19
.param a1={fund_vpp/2} a2={a1*pwr(10, hd2_set/20)} a3={a1*pwr(10, hd3_set/20)}
* <record of benches/hd3.sp>

BP outp 0 V = {vcm} + 0.5*({a1}*sin(2*pi*{fin}*time) + {a2}*sin(4*pi*{fin}*time + 0.3) + {a3}*sin(6*pi*{fin}*time + 0.7))
RP outp 0 1k

.control
* <spectrum of benches/hd3.sp>
.endc
.end
