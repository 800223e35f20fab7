* Bench constants of gaincell6, written by python -m wangaincell.design --common benches/common.inc; do not edit
.param ibias=10u
.param rfollow=5k cfollow=32u
* nominal gain of each code in dB
.func nominal_db(c) {-12 + 6*c}
* common-mode follower: the input common mode follows the average of OUTP and OUTN below 1 Hz
.subckt gc6_cmfollow OUTP OUTN VCM
BAV avg 0 V=(V(OUTP)+V(OUTN))/2
RF avg VCM {rfollow}
CF VCM 0 {cfollow}
.ends gc6_cmfollow
