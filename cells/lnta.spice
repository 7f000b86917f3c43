* lnta: complementary cross-coupled common-gate stage, class ab, n and p drains joined

.subckt lnta vdd gnd sn1 sn2 sp1 sp2 outp outm vbn vbp
Mn1 outp gn1 sn1 gnd sg13_lv_nmos w=168u l=0.13u ng=24   $ gm/id 10 at 4 ma -> id/w 23.9 ua/um (nmos_tt.csv l=0.13u, vgs 0.575): 168u, 40 ms; 7u fingers
Mn2 outm gn2 sn2 gnd sg13_lv_nmos w=168u l=0.13u ng=24   $ as mn1
XCn1 gn1 sn2 cap_cmim w=36u l=36u                        $ 2 pf cross-coupling, 7.5x cgg (0.27 pf at ft 24 ghz): keeps 88% of the doubled gm
XCn2 gn2 sn1 cap_cmim w=36u l=36u                        $ as xcn1
XRn1 gn1 vbn gnd rppd w=0.5u l=38u b=0                   $ 20k gate bias: 2% noise against the 25 ohm source, no dc current
XRn2 gn2 vbn gnd rppd w=0.5u l=38u b=0                   $ as xrn1
Mp1 outp gp1 sp1 vdd sg13_lv_pmos w=390u l=0.13u ng=40   $ gm/id 10 at 4 ma -> id/w 10.3 ua/um (pmos_tt.csv l=0.13u, vgs 0.575): 390u, 40 ms
Mp2 outm gp2 sp2 vdd sg13_lv_pmos w=390u l=0.13u ng=40   $ as mp1
XCp1 gp1 sp2 cap_cmim w=52u l=52u                        $ 4 pf cross-coupling, 7x cgg (0.55 pf at ft 11.8 ghz)
XCp2 gp2 sp1 cap_cmim w=52u l=52u                        $ as xcp1
XRp1 gp1 vcmfb gnd rppd w=0.5u l=38u b=0                 $ 20k from the cmfb output: with the amplifier's output resistance, into 2 x 4 pf, the cmfb's dominant pole
XRp2 gp2 vcmfb gnd rppd w=0.5u l=38u b=0                 $ as xrp1
XRs1 outp sns gnd rppd w=0.5u l=77u b=0                  $ 40k cm sense, 2.5 ua: negligible beside the 50 ohm mixer input
XRs2 outm sns gnd rppd w=0.5u l=77u b=0                  $ as xrs1
XRs3 sns gnd gnd rppd w=0.5u l=269u b=0                  $ 140k: sense = 0.875 x output cm, splits the headroom: ma2 0.17 v vsd at ff 85 c 1.14 v, mt 0.17 v at ss -40 c (0.75 left ma2 0.10 v, 30 db)
XRr1 vdd ref gnd rppd w=0.5u l=89.7u b=0                 $ 47k, reference 0.43 vdd: 0.875 x vdd/2, less the amplifier's 10 mv systematic offset (drains 0.33 v against 0.62 v)
XRr2 ref gnd gnd rppd w=0.5u l=67.4u b=0                 $ 35k, as xrr1; same w and sheet as the sense divider so the ratio tracks
* cmfb on the pmos gates: dominant pole at its output, through rbp into the coupling caps (70 deg, 8 mhz)
Mt tail vbp vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1        $ half of the 15u diode in bias: 10 ua tail
Ma1 da sns tail tail sg13_lv_pmos w=20u l=1u ng=2        $ 5 ua at id/w 0.25 (pmos_tt.csv l=1u): gm/id 18, vsg 0.4, sense input
Ma2 vcmfb ref tail tail sg13_lv_pmos w=20u l=1u ng=2     $ as ma1, reference input; output rises with the sensed cm
Mm1 da da gnd gnd sg13_lv_nmos w=3u l=1u ng=2            $ mirror load, 5 ua at id/w 1.7 (nmos_tt.csv l=1u, gm/id 15); two 1.5u fingers, common centroid with mm2
Mm2 vcmfb da gnd gnd sg13_lv_nmos w=3u l=1u ng=2         $ as mm1
.ends lnta
