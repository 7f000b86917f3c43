* bias: mirrors from the external 20 ua reference, no self-biased core

.subckt bias vdd gnd iref vbn vbp ibias_i ibias_q vcm
Mr iref iref gnd gnd sg13_lv_nmos w=3u l=1u ng=1              $ reference diode, 20 ua at id/w 6.7, gm/id 9.5 (nmos_tt.csv l=1u)
Mc vbp iref gnd gnd sg13_lv_nmos w=3u l=1u ng=1               $ 1:1 copy of iref into the pmos diode
Mpd vbp vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=2              $ vbp diode, 20 ua at gm/id 10 (pmos_tt.csv l=1u: id/w 1.34); lnta cmfb tail mirrors it
Mpi ibias_i vbp vdd vdd sg13_lv_pmos w=13.4u l=1u ng=2        $ 20 ua into the i tia at 0.35 v: 0.9:1, for its vsd of 0.85 v against the diode's 0.53 v
Mpq ibias_q vbp vdd vdd sg13_lv_pmos w=13.4u l=1u ng=2        $ as mpi, q tia
Mpn vbn vbp vdd vdd sg13_lv_pmos w=118u l=1u ng=16            $ 175 ua into the vbn diode, trimmed in sim so the lnta carries 4.0 ma a branch (its fingers sit 5% under the lone diode)
Mnd vbn vbn gnd gnd sg13_lv_nmos w=7u l=0.13u ng=1            $ one lnta finger (7u, l=0.13u), source at 0 v like the lnta's: a straight mirror, vgs 0.59 v
XRv1 vdd vcm gnd rppd w=0.5u l=164u b=0                       $ 85k top of the vcm divider, 10 ua
XRv2 vcm gnd gnd rppd w=0.5u l=67u b=0                        $ 35k: vcm = 0.29 vdd = 0.35 v
.ends bias
