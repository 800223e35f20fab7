gaincell6 harmonic distortion
* HD2 and HD3 of the differential output at vout_pp and fin, from a record of whole periods
.param code=1 vout_pp=0.2 fin=20e6 cload=0.2p
.csparam code={code}
.csparam vout_pp={vout_pp}
.include benches/common.inc
.param vin_peak={vout_pp/2/pwr(10, nominal_db(code)/20)}

* record of the last 4 periods of fin on a fixed step of 512 points a period. The
* record stops one step short of the run's 250 ns, because the spectrum takes it as
* one period of a repeating signal. At code 0 the attenuator's RC is still settling
* at 50 ns, which holds hd2_dbc near -90 dBc there. hd3_dbc moves by less than
* 0.1 dB when the record starts at 150 ns instead.
.param periods=4 points=2048 tsettle=50n
.param trecord={periods/fin} tstep={trecord/points}
.param tstart={tsettle} tstop={tsettle + trecord - tstep}
.csparam fin={fin}
.csparam tstep={tstep}
.csparam tstart={tstart}
.csparam tstop={tstop}

VDD VDD 0 {vdd}
VSS VSS 0 0
IB 0 IBIAS {ibias}
VS0 SEL0 0 {code==0 ? vdd : 0}
VS1 SEL1 0 {code==1 ? vdd : 0}
VS2 SEL2 0 {code==2 ? vdd : 0}
VS3 SEL3 0 {code==3 ? vdd : 0}
VS4 SEL4 0 {code==4 ? vdd : 0}

* input at the cell's own output common mode, vout_pp differential at the nominal gain
XCM OUTP OUTN VCM gc6_cmfollow
VIN vin 0 dc 0 sin(0 {vin_peak} {fin})
EIP INP VCM vin 0 0.5
EIN INN VCM vin 0 -0.5
XDUT INP INN OUTP OUTN IBIAS SEL0 SEL1 SEL2 SEL3 SEL4 VDD VSS gaincell6
CLP OUTP 0 {cload}
CLN OUTN 0 {cload}

.control
op
let vcm_in = v(vcm)
print vcm_in

tran $&tstep $&tstop $&tstart $&tstep

* spectrum of OUTP - OUTN
linearize v(outp) v(outn)
set record = $curplot
let out_dm = v(outp) - v(outn)
let record_points = length(time)
let record_periods = fin*record_points*(time[1] - time[0])
let fund_bin = nint(record_periods)
set specwindow = none
fft out_dm

* refuse a record of part periods, one that the fft pads, or one on too long a step.
* tran takes the step as printed text, a few parts per million off, and a record
* 1e-5 of a period short of whole leaks less than -100 dBc into the harmonic bins.
* linearize interpolates the run linearly, which at 32 points a period already
* moved a known harmonic by 0.25 dB.
let bin = {$record}.fund_bin
let whole = bin ge 1 and abs({$record}.record_periods - bin) lt 1e-5*bin
let unpadded = length(frequency) eq {$record}.record_points/2 + 1
let fine = {$record}.record_points ge 128*bin
if whole and unpadded and fine
  let fund_mvpp = 2000*mag(out_dm[bin])
  let hd2_dbc = db(mag(out_dm[2*bin])/mag(out_dm[bin]))
  let hd3_dbc = db(mag(out_dm[3*bin])/mag(out_dm[bin]))
  print fund_mvpp hd2_dbc hd3_dbc
end
if not whole
  echo "Error: the record is not whole periods of fin"
end
if not unpadded
  echo "Error: the fft padded the record to a power of two points"
end
if not fine
  echo "Error: the record has fewer than 128 points a period of fin"
end
.endc
.end
