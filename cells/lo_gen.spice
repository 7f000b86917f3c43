* lo_gen: divide-by-2 of the 2 x lo clock into four non-overlapping 25% lo phases.
* ports: vdd gnd ckp ckm (complementary 2 x lo clock, rail to rail) lo0 lo1 lo2 lo3 (25% phases,
*        lo1 lags lo0 by a quarter lo period) driving the mixer gates (about 0.47 pf a phase).
* resistor-loaded current-mode master-slave divider clocked straight by the rail-to-rail clock,
* near-rail outputs read by inverters; phase k = nand2 of two halves, split pmos/nmos pre-drivers.
* budget: 8 mW at a 2.4 ghz clock, divide 4 ghz at every corner (this cut: 8.9 mW tt; 3.5-4.25 ghz). no reset.
.subckt lo_gen vdd gnd ckp ckm lo0 lo1 lo2 lo3
* master latch (tracks while ckp is high), d = slave output crossed: divide by 2
Mmc1 ms1 ckp gnd gnd sg13_lv_nmos w=10u l=0.13u   $ clock switch = tail: the rail-to-rail clock steers all of the current, so no bias net; current = vdd / rl
Mmc2 ms2 ckm gnd gnd sg13_lv_nmos w=10u l=0.13u   $ as above, hold side
Mmd1 mqb sqb ms1 gnd sg13_lv_nmos w=4u l=0.13u   $ track pair: its gates swing 0.9 v, it switches fully; small to keep the node near 35 ff
Mmd2 mq sq ms1 gnd sg13_lv_nmos w=4u l=0.13u   $ as above
Mmh1 mq mqb ms2 gnd sg13_lv_nmos w=4u l=0.13u   $ hold pair, cross-coupled: loop gain well above 1
Mmh2 mqb mq ms2 gnd sg13_lv_nmos w=4u l=0.13u   $ as above
XRm1 vdd mq gnd rppd w=2u l=15.4u b=0   $ 2 kohm: 0.5 ma a latch; low level 0.15 v (tt) to 0.19 v (ss), well below the readers' trip
XRm2 vdd mqb gnd rppd w=2u l=15.4u b=0   $ as above
* slave latch (tracks while ckm is high), d = master output
Msc1 ss1 ckm gnd gnd sg13_lv_nmos w=10u l=0.13u   $ as in the master
Msc2 ss2 ckp gnd gnd sg13_lv_nmos w=10u l=0.13u   $ as in the master
Msd1 sqb mq ss1 gnd sg13_lv_nmos w=4u l=0.13u   $ as in the master
Msd2 sq mqb ss1 gnd sg13_lv_nmos w=4u l=0.13u   $ as in the master
Msh1 sq sqb ss2 gnd sg13_lv_nmos w=4u l=0.13u   $ as in the master
Msh2 sqb sq ss2 gnd sg13_lv_nmos w=4u l=0.13u   $ as in the master
XRs1 vdd sq gnd rppd w=2u l=15.4u b=0   $ as in the master
XRs2 vdd sqb gnd rppd w=2u l=15.4u b=0   $ as in the master
Xw1 mq gnd cparasitic c=5f   $ estimated wire load
Xw2 mqb gnd cparasitic c=5f   $ estimated wire load
Xw3 sq gnd cparasitic c=5f   $ estimated wire load
Xw4 sqb gnd cparasitic c=5f   $ estimated wire load
* to cmos: an inverter with its trip point in the low half of the swing, then a buffer (the halves)
Mcp0 ca mq vdd vdd sg13_lv_pmos w=4u l=0.13u   $ inverter reader: trip near 0.5 v, low in the swing where the resistor rise is steep
Mcn0 ca mq gnd gnd sg13_lv_nmos w=2.5u l=0.13u   $ 4u/2.5u puts the trip in the low half of the swing
Mbp0 hm ca vdd vdd sg13_lv_pmos w=6u l=0.13u   $ buffer into two nand inputs (32u of gate), fan-out about 3
Mbn0 hm ca gnd gnd sg13_lv_nmos w=5u l=0.13u   $ strongish nmos: the halves fall early, a gap between phases
Mcp1 cb mqb vdd vdd sg13_lv_pmos w=4u l=0.13u   $ as above
Mcn1 cb mqb gnd gnd sg13_lv_nmos w=2.5u l=0.13u   $ as above
Mbp1 hmb cb vdd vdd sg13_lv_pmos w=6u l=0.13u   $ as above
Mbn1 hmb cb gnd gnd sg13_lv_nmos w=5u l=0.13u   $ as above
Mcp2 cc sq vdd vdd sg13_lv_pmos w=4u l=0.13u   $ as above
Mcn2 cc sq gnd gnd sg13_lv_nmos w=2.5u l=0.13u   $ as above
Mbp2 hs cc vdd vdd sg13_lv_pmos w=6u l=0.13u   $ as above
Mbn2 hs cc gnd gnd sg13_lv_nmos w=5u l=0.13u   $ as above
Mcp3 cd sqb vdd vdd sg13_lv_pmos w=4u l=0.13u   $ as above
Mcn3 cd sqb gnd gnd sg13_lv_nmos w=2.5u l=0.13u   $ as above
Mbp3 hsb cd vdd vdd sg13_lv_pmos w=6u l=0.13u   $ as above
Mbn3 hsb cd gnd gnd sg13_lv_nmos w=5u l=0.13u   $ as above
* phase k: nand2 (the input that starts the pulse on the bottom nmos), an inverter, then separate
* pmos and nmos pre-drivers so that each big final gate is driven on its critical edge by a strong device
Mn0a x0 hsb n0 gnd sg13_lv_nmos w=8u l=0.13u   $ nand2 top: the input that ends the pulse; 8u + 8u into the 24u inverter
Mn0b n0 hm gnd gnd sg13_lv_nmos w=8u l=0.13u   $ nand2 bottom: the input that starts it
Mp0a x0 hm vdd vdd sg13_lv_pmos w=8u l=0.13u   $ nand2 pull-up: 8u so the pulse end is not late at ss (2u stretched it by 140 ps)
Mp0b x0 hsb vdd vdd sg13_lv_pmos w=8u l=0.13u   $ as above
Myp0 y0 x0 vdd vdd sg13_lv_pmos w=16u l=0.13u   $ drives both pre-drivers (56u of gate), fan-out about 2.5
Myn0 y0 x0 gnd gnd sg13_lv_nmos w=8u l=0.13u   $ as above
Mgpp0 gp0 y0 vdd vdd sg13_lv_pmos w=24u l=0.13u   $ pmos pre-driver: its rise turns the final pmos off
Mgpn0 gp0 y0 gnd gnd sg13_lv_nmos w=16u l=0.13u   $ its fall turns the final pmos on (lo rise)
Mgnp0 gn0 y0 vdd vdd sg13_lv_pmos w=12u l=0.13u   $ nmos pre-driver: its rise turns the final nmos on (lo fall)
Mgnn0 gn0 y0 gnd gnd sg13_lv_nmos w=8u l=0.13u   $ its fall releases lo: must beat the final pmos turning on
Mfp0 lo0 gp0 vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10   $ final pull-up into 0.47 pf: ss pmos gives 110 ua/um, 100u rises it in about 60 ps
Mfn0 lo0 gn0 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=4   $ final pull-down, 10u fingers (narrow fingers raise vth)
Xwl0 lo0 gnd cparasitic c=20f   $ estimated wire load: route to the mixer
Mn1a x1 hm n1 gnd sg13_lv_nmos w=8u l=0.13u   $ as for lo0
Mn1b n1 hs gnd gnd sg13_lv_nmos w=8u l=0.13u   $ as for lo0
Mp1a x1 hs vdd vdd sg13_lv_pmos w=8u l=0.13u   $ as for lo0
Mp1b x1 hm vdd vdd sg13_lv_pmos w=8u l=0.13u   $ as for lo0
Myp1 y1 x1 vdd vdd sg13_lv_pmos w=16u l=0.13u   $ as for lo0
Myn1 y1 x1 gnd gnd sg13_lv_nmos w=8u l=0.13u   $ as for lo0
Mgpp1 gp1 y1 vdd vdd sg13_lv_pmos w=24u l=0.13u   $ as for lo0
Mgpn1 gp1 y1 gnd gnd sg13_lv_nmos w=16u l=0.13u   $ as for lo0
Mgnp1 gn1 y1 vdd vdd sg13_lv_pmos w=12u l=0.13u   $ as for lo0
Mgnn1 gn1 y1 gnd gnd sg13_lv_nmos w=8u l=0.13u   $ as for lo0
Mfp1 lo1 gp1 vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10   $ as for lo0
Mfn1 lo1 gn1 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=4   $ as for lo0
Xwl1 lo1 gnd cparasitic c=20f   $ as for lo0
Mn2a x2 hs n2 gnd sg13_lv_nmos w=8u l=0.13u   $ as for lo0
Mn2b n2 hmb gnd gnd sg13_lv_nmos w=8u l=0.13u   $ as for lo0
Mp2a x2 hmb vdd vdd sg13_lv_pmos w=8u l=0.13u   $ as for lo0
Mp2b x2 hs vdd vdd sg13_lv_pmos w=8u l=0.13u   $ as for lo0
Myp2 y2 x2 vdd vdd sg13_lv_pmos w=16u l=0.13u   $ as for lo0
Myn2 y2 x2 gnd gnd sg13_lv_nmos w=8u l=0.13u   $ as for lo0
Mgpp2 gp2 y2 vdd vdd sg13_lv_pmos w=24u l=0.13u   $ as for lo0
Mgpn2 gp2 y2 gnd gnd sg13_lv_nmos w=16u l=0.13u   $ as for lo0
Mgnp2 gn2 y2 vdd vdd sg13_lv_pmos w=12u l=0.13u   $ as for lo0
Mgnn2 gn2 y2 gnd gnd sg13_lv_nmos w=8u l=0.13u   $ as for lo0
Mfp2 lo2 gp2 vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10   $ as for lo0
Mfn2 lo2 gn2 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=4   $ as for lo0
Xwl2 lo2 gnd cparasitic c=20f   $ as for lo0
Mn3a x3 hmb n3 gnd sg13_lv_nmos w=8u l=0.13u   $ as for lo0
Mn3b n3 hsb gnd gnd sg13_lv_nmos w=8u l=0.13u   $ as for lo0
Mp3a x3 hsb vdd vdd sg13_lv_pmos w=8u l=0.13u   $ as for lo0
Mp3b x3 hmb vdd vdd sg13_lv_pmos w=8u l=0.13u   $ as for lo0
Myp3 y3 x3 vdd vdd sg13_lv_pmos w=16u l=0.13u   $ as for lo0
Myn3 y3 x3 gnd gnd sg13_lv_nmos w=8u l=0.13u   $ as for lo0
Mgpp3 gp3 y3 vdd vdd sg13_lv_pmos w=24u l=0.13u   $ as for lo0
Mgpn3 gp3 y3 gnd gnd sg13_lv_nmos w=16u l=0.13u   $ as for lo0
Mgnp3 gn3 y3 vdd vdd sg13_lv_pmos w=12u l=0.13u   $ as for lo0
Mgnn3 gn3 y3 gnd gnd sg13_lv_nmos w=8u l=0.13u   $ as for lo0
Mfp3 lo3 gp3 vdd vdd sg13_lv_pmos w=100u l=0.13u ng=10   $ as for lo0
Mfn3 lo3 gn3 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=4   $ as for lo0
Xwl3 lo3 gnd cparasitic c=20f   $ as for lo0
.ends lo_gen
