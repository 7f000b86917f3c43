mixer_block: conversion transimpedance and input impedance of the passive mixer, lo at 1.2 ghz
* lo: lo_gen from a 2.4 ghz complementary clock (20 ps edges, 50 ohm each).
* rf: differential norton current at 1.21 ghz, 2 kohm each side to the lnta's vdd/2, standing in
* for the lnta. baseband: tia stand-in per side, r_f = 700 ohm || c_f = 11.4 pf (20 mhz) around
* an ideal inverting amplifier (gain 1000, input common mode 0.35 v).
.param fck=2.4e9 frf=1.21e9 irf=100u
vdd vdd 0 {vdd}
vckp ckp0 0 pulse(0 {vdd} 0 20p 20p {0.5/fck-20p} {1/fck})
vckm ckm0 0 pulse({vdd} 0 0 20p 20p {0.5/fck-20p} {1/fck})
rckp ckp0 ckp 50 noisy=0
rckm ckm0 ckm 50 noisy=0
x1 vdd 0 ckp ckm lo0 lo1 lo2 lo3 lo_gen
.ic v(x1.mq)=0
* lnta stand-in: irf peak into inp, out of inm; 2 kohm each side to vdd/2; zero-volt probes
vcm cm 0 {vdd/2}
irfp cm np sin(0 {irf} {frf})
irfm cm nm sin(0 {-irf} {frf})
rsp np cm 2k noisy=0
rsm nm cm 2k noisy=0
vprp np inp 0
vprm nm inm 0
x2 inp inm lo0 lo1 lo2 lo3 bip bim bqp bqm 0 mixer
* tia stand-in: out = 0.35 - 1000 (v(in) - 0.35); r_f || c_f from out back to in
vref ref 0 0.35
eip oip ref bip ref -1000
eim oim ref bim ref -1000
eqp oqp ref bqp ref -1000
eqm oqm ref bqm ref -1000
rfip oip bip 700 noisy=0
rfim oim bim 700 noisy=0
rfqp oqp bqp 700 noisy=0
rfqm oqm bqm 700 noisy=0
cfip oip bip 11.4p
cfim oim bim 11.4p
cfqp oqp bqp 11.4p
cfqm oqm bqm 11.4p
.control
* 250 ns: 150 ns to settle (coupling caps, baseband poles), then one 100 ns baseband period
tran 2p 250n 150n 5p
linearize
let t = time
let bbi = v(oip) - v(oim)
let bbq = v(oqp) - v(oqm)
* single-bin dft over the window (whole periods of 10 mhz and of 1.21 ghz)
let fbb = 10e6
let ci = 2 * mean(bbi * cos(2 * pi * fbb * t))
let si = 2 * mean(bbi * sin(2 * pi * fbb * t))
let cq = 2 * mean(bbq * cos(2 * pi * fbb * t))
let sq = 2 * mean(bbq * sin(2 * pi * fbb * t))
let ai = sqrt(ci * ci + si * si)
let aq = sqrt(cq * cq + sq * sq)
* transimpedance: baseband differential amplitude over the rf differential current amplitude
let zc_i = ai / 100u
let zc_q = aq / 100u
let conv_zt_ohm = zc_i
let conv_zt_dbohm = 20 * log10(zc_i)
let iq_gain_err_db = 20 * log10(zc_q / zc_i)
* input impedance at 1.21 ghz: v(inp) - v(inm) over the current into the mixer (probes)
let frf = 1.21e9
let vd = v(inp) - v(inm)
let id = (i(vprp) - i(vprm)) / 2
let vc = 2 * mean(vd * cos(2 * pi * frf * t))
let vs = 2 * mean(vd * sin(2 * pi * frf * t))
let ic = 2 * mean(id * cos(2 * pi * frf * t))
let is = 2 * mean(id * sin(2 * pi * frf * t))
* z = (vc - j vs) / (ic - j is)
let den = ic * ic + is * is
let zin_r_ohm = (vc * ic + vs * is) / den
let zin_x_ohm = (vc * is - vs * ic) / den
let zin_mag_ohm = sqrt(zin_r_ohm * zin_r_ohm + zin_x_ohm * zin_x_ohm)
let zin_phase_deg = 180 / pi * atan(zin_x_ohm / zin_r_ohm)
print conv_zt_ohm conv_zt_dbohm iq_gain_err_db zin_r_ohm zin_x_ohm zin_mag_ohm zin_phase_deg
* ngspice time of the bench
rusage time
.endc
.end
