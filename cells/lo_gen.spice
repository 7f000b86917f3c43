* lo_gen: divide-by-2 of the 2 x lo clock into four non-overlapping 25% phases, no reset

.subckt lo_gen vdd gnd ckp ckm lo0 lo1 lo2 lo3
* master latch (tracks while ckp is high), d = slave output crossed: divide by 2
Mmc1 ms1 ckp gnd gnd sg13_lv_nmos w=14u l=0.13u   $ clock switch = tail: the rail-to-rail clock steers all of the current, so no bias net; current = vdd / rl
Mmc2 ms2 ckm gnd gnd sg13_lv_nmos w=14u l=0.13u   $ as above, hold side; 14u keeps the low level near 0.12 v at 0.9 ma
Mmd1 mqb sqb ms1 gnd sg13_lv_nmos w=6u l=0.13u   $ track pair: 6u, the nodes also carry 21u of enable gates and their kickback
Mmd2 mq sq ms1 gnd sg13_lv_nmos w=6u l=0.13u   $ as above
Mmh1 mq mqb ms2 gnd sg13_lv_nmos w=6u l=0.13u   $ hold pair, cross-coupled: loop gain well above 1
Mmh2 mqb mq ms2 gnd sg13_lv_nmos w=6u l=0.13u   $ as above
XRm1 vdd mq gnd rppd w=2u l=10u b=0   $ 1.3 kohm: 0.9 ma a latch; rise fast enough for the enables at 4 ghz ss (1.6 kohm lost the divide at ss 4 ghz)
XRm2 vdd mqb gnd rppd w=2u l=10u b=0   $ as above
* slave latch (tracks while ckm is high), d = master output
Msc1 ss1 ckm gnd gnd sg13_lv_nmos w=14u l=0.13u   $ as in the master
Msc2 ss2 ckp gnd gnd sg13_lv_nmos w=14u l=0.13u   $ as in the master
Msd1 sqb mq ss1 gnd sg13_lv_nmos w=6u l=0.13u   $ as in the master
Msd2 sq mqb ss1 gnd sg13_lv_nmos w=6u l=0.13u   $ as in the master
Msh1 sq sqb ss2 gnd sg13_lv_nmos w=6u l=0.13u   $ as in the master
Msh2 sqb sq ss2 gnd sg13_lv_nmos w=6u l=0.13u   $ as in the master
XRs1 vdd sq gnd rppd w=2u l=10u b=0   $ as in the master
XRs2 vdd sqb gnd rppd w=2u l=10u b=0   $ as in the master
Xw1 mq gnd cparasitic c=5f   $ estimated wire load
Xw2 mqb gnd cparasitic c=5f   $ estimated wire load
Xw3 sq gnd cparasitic c=5f   $ estimated wire load
Xw4 sqb gnd cparasitic c=5f   $ estimated wire load
* phase k: two nand2 pre-drivers of (clock, enable), one for each final gate, then the final inverter.
* enables: lo0 ckp & sqb, lo1 ckm & mq, lo2 ckp & sq, lo3 ckm & mqb; each node settles a quarter
* before its clock half, so both lo edges come from one clock input (no reader skew, no corner drift).
* clock on the top device (arrives last), enable at the bottom; enable pmos minimal (it only holds).
Mpa0 gp0 ckp pa0 gnd sg13_lv_nmos w=12u l=0.13u   $ gp nand top: its fall turns the final pmos on (lo rise); 12u + 12u stack into 56u of gate, 35 ps at tt
Mpb0 pa0 sqb gnd gnd sg13_lv_nmos w=12u l=0.13u   $ gp nand bottom, enable
Mpc0 gp0 ckp vdd vdd sg13_lv_pmos w=18u l=0.13u   $ gp nand pull-up: turns the final pmos off at the clock fall
Mpd0 gp0 sqb vdd vdd sg13_lv_pmos w=1u l=0.13u   $ holds gp high while the enable is low; minimum, off the timing path
Mna0 gn0 ckp na0 gnd sg13_lv_nmos w=9u l=0.13u   $ gn nand top: its fall releases the final nmos at the lo rise
Mnb0 na0 sqb gnd gnd sg13_lv_nmos w=9u l=0.13u   $ gn nand bottom, enable
Mnc0 gn0 ckp vdd vdd sg13_lv_pmos w=14u l=0.13u   $ gn nand pull-up: lo fall; relatively stronger than the gp side so each lo ends before the next starts
Mnd0 gn0 sqb vdd vdd sg13_lv_pmos w=1u l=0.13u   $ as mpd0
Mfp0 lo0 gp0 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=7   $ final pull-up into 0.47 pf: 56u, 8u fingers, still divides 4.25 ghz at ss; each 8u more costs about 0.15 mw at tt
Mfn0 lo0 gn0 gnd gnd sg13_lv_nmos w=24u l=0.13u ng=2   $ final pull-down, 12u fingers (narrow fingers raise vth); fall about 40 ps at tt
Xwl0 lo0 gnd cparasitic c=20f   $ estimated wire load: route to the mixer
Mpa1 gp1 ckm pa1 gnd sg13_lv_nmos w=12u l=0.13u   $ as for lo0
Mpb1 pa1 mq gnd gnd sg13_lv_nmos w=12u l=0.13u   $ as for lo0
Mpc1 gp1 ckm vdd vdd sg13_lv_pmos w=18u l=0.13u   $ as for lo0
Mpd1 gp1 mq vdd vdd sg13_lv_pmos w=1u l=0.13u   $ as for lo0
Mna1 gn1 ckm na1 gnd sg13_lv_nmos w=9u l=0.13u   $ as for lo0
Mnb1 na1 mq gnd gnd sg13_lv_nmos w=9u l=0.13u   $ as for lo0
Mnc1 gn1 ckm vdd vdd sg13_lv_pmos w=14u l=0.13u   $ as for lo0
Mnd1 gn1 mq vdd vdd sg13_lv_pmos w=1u l=0.13u   $ as for lo0
Mfp1 lo1 gp1 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=7   $ as for lo0
Mfn1 lo1 gn1 gnd gnd sg13_lv_nmos w=24u l=0.13u ng=2   $ as for lo0
Xwl1 lo1 gnd cparasitic c=20f   $ as for lo0
Mpa2 gp2 ckp pa2 gnd sg13_lv_nmos w=12u l=0.13u   $ as for lo0
Mpb2 pa2 sq gnd gnd sg13_lv_nmos w=12u l=0.13u   $ as for lo0
Mpc2 gp2 ckp vdd vdd sg13_lv_pmos w=18u l=0.13u   $ as for lo0
Mpd2 gp2 sq vdd vdd sg13_lv_pmos w=1u l=0.13u   $ as for lo0
Mna2 gn2 ckp na2 gnd sg13_lv_nmos w=9u l=0.13u   $ as for lo0
Mnb2 na2 sq gnd gnd sg13_lv_nmos w=9u l=0.13u   $ as for lo0
Mnc2 gn2 ckp vdd vdd sg13_lv_pmos w=14u l=0.13u   $ as for lo0
Mnd2 gn2 sq vdd vdd sg13_lv_pmos w=1u l=0.13u   $ as for lo0
Mfp2 lo2 gp2 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=7   $ as for lo0
Mfn2 lo2 gn2 gnd gnd sg13_lv_nmos w=24u l=0.13u ng=2   $ as for lo0
Xwl2 lo2 gnd cparasitic c=20f   $ as for lo0
Mpa3 gp3 ckm pa3 gnd sg13_lv_nmos w=12u l=0.13u   $ as for lo0
Mpb3 pa3 mqb gnd gnd sg13_lv_nmos w=12u l=0.13u   $ as for lo0
Mpc3 gp3 ckm vdd vdd sg13_lv_pmos w=18u l=0.13u   $ as for lo0
Mpd3 gp3 mqb vdd vdd sg13_lv_pmos w=1u l=0.13u   $ as for lo0
Mna3 gn3 ckm na3 gnd sg13_lv_nmos w=9u l=0.13u   $ as for lo0
Mnb3 na3 mqb gnd gnd sg13_lv_nmos w=9u l=0.13u   $ as for lo0
Mnc3 gn3 ckm vdd vdd sg13_lv_pmos w=14u l=0.13u   $ as for lo0
Mnd3 gn3 mqb vdd vdd sg13_lv_pmos w=1u l=0.13u   $ as for lo0
Mfp3 lo3 gp3 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=7   $ as for lo0
Mfn3 lo3 gn3 gnd gnd sg13_lv_nmos w=24u l=0.13u ng=2   $ as for lo0
Xwl3 lo3 gnd cparasitic c=20f   $ as for lo0
.ends lo_gen
