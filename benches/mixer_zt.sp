mixer_zt: conversion transimpedance of the mixer alone at 10 mhz, lo at 1.2 ghz
* lo: lo_gen's final drivers (its mfp and mfn, 56u and 24u, as in cells/lo_gen.spice: keep them alike),
* each phase's gates driven by an ideal 25% low pulse with 35 ps edges (the edge of lo_gen's nand stage
* at tt), so the switches see the drivers' own edges and source impedance. the row's bench holds no cell
* but the mixer: a cell with no layout in it fails the row. rf: differential norton current at 1.21 ghz,
* 2 kohm each side to vdd/2, standing in for the lnta. baseband: tia stand-in per side, r_f = 700 ohm ||
* c_f = 11.4 pf around an ideal inverting amplifier (gain 1000, input common mode 0.35 v), as
* benches/blocks/mixer.sp.
.param flo=1.2e9 frf=1.21e9 irf=100u tlo={1/flo} tedge=35p
vdd vdd 0 {vdd}
vg0 g0 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/4-tedge} {tlo})
vg1 g1 0 pulse({vdd} 0 {tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vg2 g2 0 pulse({vdd} 0 {tlo/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
vg3 g3 0 pulse({vdd} 0 {3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
xfp0 lo0 g0 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=7
xfn0 lo0 g0 0 0 sg13_lv_nmos w=24u l=0.13u ng=2
xfp1 lo1 g1 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=7
xfn1 lo1 g1 0 0 sg13_lv_nmos w=24u l=0.13u ng=2
xfp2 lo2 g2 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=7
xfn2 lo2 g2 0 0 sg13_lv_nmos w=24u l=0.13u ng=2
xfp3 lo3 g3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=7
xfn3 lo3 g3 0 0 sg13_lv_nmos w=24u l=0.13u ng=2
vcm cm 0 {vdd/2}
irfp cm inp sin(0 {irf} {frf})
irfm cm inm sin(0 {-irf} {frf})
rsp inp cm 2k noisy=0
rsm inm cm 2k noisy=0
x2 inp inm lo0 lo1 lo2 lo3 bip bim bqp bqm 0 mixer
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
* 50 ns to settle (the window from 50 ns reads within 0.002 db of one from 150 ns), then one
* 100 ns baseband period (121 rf periods): whole periods of both tones
tran 2p 150n 50n 5p
linearize
let t = time
let bbi = v(oip) - v(oim)
let bbq = v(oqp) - v(oqm)
* single-bin dft at 10 mhz over the window
let fbb = 10e6
let ci = 2 * mean(bbi * cos(2 * pi * fbb * t))
let si = 2 * mean(bbi * sin(2 * pi * fbb * t))
let cq = 2 * mean(bbq * cos(2 * pi * fbb * t))
let sq = 2 * mean(bbq * sin(2 * pi * fbb * t))
* transimpedance: baseband differential amplitude over the rf differential current amplitude
let conv_zt_dbohm = 20 * log10(sqrt(ci * ci + si * si) / 100u)
let iq_gain_err_db = 20 * log10(sqrt((cq * cq + sq * sq) / (ci * ci + si * si)))
print conv_zt_dbohm iq_gain_err_db
rusage time
.endc
.end
