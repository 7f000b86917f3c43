* tia: fully differential two-stage miller ota with cmfb, r_f || c_f pole at 20 mhz

.subckt tia vdd gnd inp inm outp outm vcm ibias
* bias: ibias into an nmos diode, one mirror makes the pmos gate line pb
M0 ibias ibias gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 $ diode, 20 ua; l 0.5u for mirror accuracy
M1 pb ibias gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 $ 20 ua into the pmos diode
M2 pb pb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 $ pmos unit: 5u/0.5u carries 20 ua
* first stage: pmos pair with nmos loads steered wholly by the cmfb (a fixed share let a high-cm state hold)
M3 tail pb vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20 $ tail 400 ua = 20 fingers of the m2 unit; vsd about 0.3 v
M4 n1p inp tail tail sg13_lv_pmos w=80u l=0.3u ng=8 $ 200 ua at gm/id 13 gives gm 2.6 ms; bulk at source for headroom
M5 n1m inm tail tail sg13_lv_pmos w=80u l=0.3u ng=8 $ matched to m4
M8 n1p cmc gnd gnd sg13_lv_nmos w=10u l=0.5u ng=10 $ load, 5x m17: 200 ua at balance
M9 n1m cmc gnd gnd sg13_lv_nmos w=10u l=0.5u ng=10 $ load, 5x m17
* second stage: nmos common source, pmos current-source loads; n1 is inverted, so n1p drives outp
M10 outp n1p gnd gnd sg13_lv_nmos w=80u l=0.13u ng=8 $ 700 ua at gm/id 13, vdsat ~0.15 v for the low swing side
M11 outm n1m gnd gnd sg13_lv_nmos w=80u l=0.13u ng=8 $ matched to m10
M12 outp pb vdd vdd sg13_lv_pmos w=175u l=0.5u ng=35 $ 700 ua = 35 units: twice the 357 ua peak into r_f
M13 outm pb vdd vdd sg13_lv_pmos w=175u l=0.5u ng=35 $ matched to m12
* miller compensation with nulling resistor: gbw = gm1/cc about 150 mhz, rz near 1/gm2
XC1 outp cz1 cap_cmim w=40u l=40u $ cc 2.5 pf
XR1 cz1 n1p gnd rppd w=2u l=2u b=0 $ rz about 300 ohm pushes the rhp zero out
XC2 outm cz2 cap_cmim w=40u l=40u $ cc 2.5 pf
XR2 cz2 n1m gnd rppd w=2u l=2u b=0 $ rz matched
* feedback network: r_f 1.2 kohm, c_f 6.6 pf, pole at 20 mhz
XR3 outp inm gnd rppd w=4u l=18.2u b=0 $ r_f 1.2 kohm sets the conversion gain (about 26 dB at typical); 4u wide for matching
XC3 outp inm cap_cmim w=66.5u l=66.5u $ c_f 6.6 pf
XR4 outm inp gnd rppd w=4u l=18.2u b=0 $ r_f
XC4 outm inp cap_cmim w=66.5u l=66.5u $ c_f
* cmfb: resistive sense of the output mean, pmos pair against vcm, nmos diodes; cmc steers m8/m9
XR5 outp cms gnd rppd w=0.5u l=38u b=0 $ 20 kohm sense, light against the 1.2 kohm r_f
XR6 outm cms gnd rppd w=0.5u l=38u b=0 $ 20 kohm sense
M14 ctail pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 $ cmfb tail 80 ua = 4 units: gm sets the static cm error
M15 cmc cms ctail ctail sg13_lv_pmos w=16u l=0.3u ng=2 $ sense side, 40 ua at gm/id 13
M16 cmr vcm ctail ctail sg13_lv_pmos w=16u l=0.3u ng=2 $ reference side
M17 cmc cmc gnd gnd sg13_lv_nmos w=2u l=0.5u ng=2 $ diode 40 ua, mirrors x5 into m8/m9
M18 cmr cmr gnd gnd sg13_lv_nmos w=2u l=0.5u ng=2 $ balances m15/m16 drains
* start-up: if the outputs sit near vdd (pair without gate drive, loads holding the outputs up),
* su2 goes high and pulls both inputs down until the output mean drops below about 0.8 v
M19 su1 cms vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ strong pmos against m20 puts the trip near 0.8 v
M20 su1 cms gnd gnd sg13_lv_nmos w=0.15u l=4u ng=1 $ weak long nmos, 0.1 ua at cms = 0.35 v
M21 su2 su1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ plain inverter
M22 su2 su1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 $ plain inverter
M23 inp su2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 $ pull-down, about 1 ma on against r_f; off in use
M24 inm su2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 $ pull-down
* estimated wire loads
Xw1 outp gnd cparasitic c=20f $ estimated wire load
Xw2 outm gnd cparasitic c=20f $ estimated wire load
Xw3 n1p gnd cparasitic c=5f $ estimated wire load
Xw4 n1m gnd cparasitic c=5f $ estimated wire load
Xw5 inp gnd cparasitic c=10f $ estimated wire load
Xw6 inm gnd cparasitic c=10f $ estimated wire load
.ends tia
