* lo_gen: divide-by-2 of the 2 x lo clock into four non-overlapping 25% lo phases.
* ports: vdd gnd ckp ckm (complementary 2 x lo clock, rail to rail) lo0 lo1 lo2 lo3 (25% phases,
*        lo1 lags lo0 by a quarter lo period) driving the mixer gates (about 0.45 pf a phase).
* master-slave pair of pseudo-differential c2mos latches (two clocked inverters and a weak
* cross-coupled keeper), master open on ckp, slave on ckm; i = master, q = slave. no reset.
* budget: 4 mW at a 2.4 ghz clock, divide 4 ghz at every corner (first cut: 6.8 mW, 3.25 ghz tt).
.subckt lo_gen vdd gnd ckp ckm lo0 lo1 lo2 lo3
* master latch: clocked inverters open while ckp is high (ckm low); mq = not sq, mqb = not sqb
* (inverting feedback through the slave = divide by 2)
Mmdn0 mn0 sq gnd gnd sg13_lv_nmos w=4u l=0.13u   $ data nmos at the rail: settled before the clock opens
Mmcn0 mq ckp mn0 gnd sg13_lv_nmos w=4u l=0.13u   $ clock nmos next to the output, min l: 4u + 4u stack for a 30 ps fall into 12 ff
Mmdp0 mp0 sq vdd vdd sg13_lv_pmos w=12u l=0.13u   $ data pmos, twice the nmos for an even rise
Mmcp0 mq ckm mp0 vdd sg13_lv_pmos w=12u l=0.13u   $ clock pmos on the complementary clock
Mmdn1 mn1 sqb gnd gnd sg13_lv_nmos w=4u l=0.13u   $ as above
Mmcn1 mqb ckp mn1 gnd sg13_lv_nmos w=4u l=0.13u   $ as above
Mmdp1 mp1 sqb vdd vdd sg13_lv_pmos w=12u l=0.13u   $ as above
Mmcp1 mqb ckm mp1 vdd sg13_lv_pmos w=12u l=0.13u   $ as above
Mmkp1 mq mqb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ keeper: holds the state while closed, 1/8 of the drive so it flips at once
Mmkn1 mq mqb gnd gnd sg13_lv_nmos w=0.5u l=0.13u  $ as above
Mmkp2 mqb mq vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as above
Mmkn2 mqb mq gnd gnd sg13_lv_nmos w=0.5u l=0.13u  $ as above
* slave latch: open while ckm is high; sq = not mqb, sqb = not mq
Msdn0 sn0 mqb gnd gnd sg13_lv_nmos w=4u l=0.13u   $ as above
Mscn0 sq ckm sn0 gnd sg13_lv_nmos w=4u l=0.13u   $ as above
Msdp0 sp0 mqb vdd vdd sg13_lv_pmos w=12u l=0.13u   $ as above
Mscp0 sq ckp sp0 vdd sg13_lv_pmos w=12u l=0.13u   $ as above
Msdn1 sn1 mq gnd gnd sg13_lv_nmos w=4u l=0.13u   $ as above
Mscn1 sqb ckm sn1 gnd sg13_lv_nmos w=4u l=0.13u   $ as above
Msdp1 sp1 mq vdd vdd sg13_lv_pmos w=12u l=0.13u   $ as above
Mscp1 sqb ckp sp1 vdd sg13_lv_pmos w=12u l=0.13u   $ as above
Mskp1 sq sqb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ keeper, as in the master
Mskn1 sq sqb gnd gnd sg13_lv_nmos w=0.5u l=0.13u  $ as above
Mskp2 sqb sq vdd vdd sg13_lv_pmos w=1u l=0.13u  $ as above
Mskn2 sqb sq gnd gnd sg13_lv_nmos w=0.5u l=0.13u  $ as above
Xw1 mq gnd cparasitic c=3f    $ estimated wire load
Xw2 mqb gnd cparasitic c=3f   $ estimated wire load
Xw3 sq gnd cparasitic c=3f    $ estimated wire load
Xw4 sqb gnd cparasitic c=3f   $ estimated wire load
* phase k = and of two latch outputs, nand2 then three inverters (fan-out about 3 each):
* lo0 = mq.sqb, lo1 = mq.sq, lo2 = mqb.sq, lo3 = mqb.sqb. the input that starts the pulse drives
* the inner (slower) nmos, so a phase rises a few ps after its neighbour has fallen.
Mn0a x0 sqb y0 gnd sg13_lv_nmos w=3u l=0.13u   $ nand2, top device: the input that ends the pulse; 3u + 3u stack is slow on purpose
Mn0b y0 mq gnd gnd sg13_lv_nmos w=3u l=0.13u   $ bottom device: the input that starts the pulse, its fall (lo rise) is late
Mp0a x0 mq vdd vdd sg13_lv_pmos w=4u l=0.13u  $ nand2 pull-up, single device: fast rise ends lo early = gap between phases
Mp0b x0 sqb vdd vdd sg13_lv_pmos w=4u l=0.13u  $ as above
Mi0ap u0 x0 vdd vdd sg13_lv_pmos w=10u l=0.13u  $ taper 1
Mi0an u0 x0 gnd gnd sg13_lv_nmos w=5u l=0.13u  $ as above
Mi0bp v0 u0 vdd vdd sg13_lv_pmos w=32u l=0.13u $ taper 2
Mi0bn v0 u0 gnd gnd sg13_lv_nmos w=14u l=0.13u $ as above
Mi0cp lo0 v0 vdd vdd sg13_lv_pmos w=100u l=0.13u $ final driver into about 0.45 pf of switch gates (2 x 104u); pmos sized for the ss rise
Mi0cn lo0 v0 gnd gnd sg13_lv_nmos w=48u l=0.13u $ strong nmos: fast fall keeps the phases apart
Xw5 lo0 gnd cparasitic c=20f   $ estimated wire load: route to the mixer
Mn1a x1 mq y1 gnd sg13_lv_nmos w=3u l=0.13u   $ as for lo0
Mn1b y1 sq gnd gnd sg13_lv_nmos w=3u l=0.13u   $ as for lo0
Mp1a x1 sq vdd vdd sg13_lv_pmos w=4u l=0.13u  $ as for lo0
Mp1b x1 mq vdd vdd sg13_lv_pmos w=4u l=0.13u  $ as for lo0
Mi1ap u1 x1 vdd vdd sg13_lv_pmos w=10u l=0.13u  $ as for lo0
Mi1an u1 x1 gnd gnd sg13_lv_nmos w=5u l=0.13u  $ as for lo0
Mi1bp v1 u1 vdd vdd sg13_lv_pmos w=32u l=0.13u $ as for lo0
Mi1bn v1 u1 gnd gnd sg13_lv_nmos w=14u l=0.13u $ as for lo0
Mi1cp lo1 v1 vdd vdd sg13_lv_pmos w=100u l=0.13u $ as for lo0
Mi1cn lo1 v1 gnd gnd sg13_lv_nmos w=48u l=0.13u $ as for lo0
Xw6 lo1 gnd cparasitic c=20f   $ as for lo0
Mn2a x2 sq y2 gnd sg13_lv_nmos w=3u l=0.13u   $ as for lo0
Mn2b y2 mqb gnd gnd sg13_lv_nmos w=3u l=0.13u   $ as for lo0
Mp2a x2 mqb vdd vdd sg13_lv_pmos w=4u l=0.13u  $ as for lo0
Mp2b x2 sq vdd vdd sg13_lv_pmos w=4u l=0.13u  $ as for lo0
Mi2ap u2 x2 vdd vdd sg13_lv_pmos w=10u l=0.13u  $ as for lo0
Mi2an u2 x2 gnd gnd sg13_lv_nmos w=5u l=0.13u  $ as for lo0
Mi2bp v2 u2 vdd vdd sg13_lv_pmos w=32u l=0.13u $ as for lo0
Mi2bn v2 u2 gnd gnd sg13_lv_nmos w=14u l=0.13u $ as for lo0
Mi2cp lo2 v2 vdd vdd sg13_lv_pmos w=100u l=0.13u $ as for lo0
Mi2cn lo2 v2 gnd gnd sg13_lv_nmos w=48u l=0.13u $ as for lo0
Xw7 lo2 gnd cparasitic c=20f   $ as for lo0
Mn3a x3 mqb y3 gnd sg13_lv_nmos w=3u l=0.13u   $ as for lo0
Mn3b y3 sqb gnd gnd sg13_lv_nmos w=3u l=0.13u   $ as for lo0
Mp3a x3 sqb vdd vdd sg13_lv_pmos w=4u l=0.13u  $ as for lo0
Mp3b x3 mqb vdd vdd sg13_lv_pmos w=4u l=0.13u  $ as for lo0
Mi3ap u3 x3 vdd vdd sg13_lv_pmos w=10u l=0.13u  $ as for lo0
Mi3an u3 x3 gnd gnd sg13_lv_nmos w=5u l=0.13u  $ as for lo0
Mi3bp v3 u3 vdd vdd sg13_lv_pmos w=32u l=0.13u $ as for lo0
Mi3bn v3 u3 gnd gnd sg13_lv_nmos w=14u l=0.13u $ as for lo0
Mi3cp lo3 v3 vdd vdd sg13_lv_pmos w=100u l=0.13u $ as for lo0
Mi3cn lo3 v3 gnd gnd sg13_lv_nmos w=48u l=0.13u $ as for lo0
Xw8 lo3 gnd cparasitic c=20f   $ as for lo0
.ends lo_gen
