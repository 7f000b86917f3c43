* bias: mirrors from the external 20 ua reference, no self-biased core

.subckt bias vdd gnd iref vbn vbp ibias_i ibias_q vcm
Mr iref iref gnd gnd sg13_lv_nmos w=3u l=1u ng=1              $ reference diode, 20 ua at id/w 6.7, gm/id 9.5 (nmos_tt.csv l=1u)
Mc vbp iref gnd gnd sg13_lv_nmos w=3u l=1u ng=1               $ 1:1 copy of iref into the pmos diode
Mpd vbp vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=2              $ vbp diode, 20 ua at gm/id 10 (pmos_tt.csv l=1u: id/w 1.34); lnta cmfb tail mirrors it
Mpn vbn vbp vdd vdd sg13_lv_pmos w=118u l=1u ng=16            $ 175 ua into the vbn diode, trimmed in sim so the lnta carries 4.0 ma a branch (its fingers sit 5% under the lone diode)
Mnd vbn vbn gnd gnd sg13_lv_nmos w=7u l=0.13u ng=1            $ one lnta finger (7u, l=0.13u), source at 0 v like the lnta's: a straight mirror, vgs 0.59 v
* tia mirror: its own cascoded copy of iref, as vbp carries mc's vds error (+2 to +12% over the corners)
Mct nct iref gnd gnd sg13_lv_nmos w=3u l=1u ng=1               $ copy of mr, vds held 35-85 mv under mr's by mcc: 19.5-19.7 ua
Mcc vbt vgc nct gnd sg13_lv_nmos w=20u l=0.5u ng=4             $ cascode at gm/id 18-26: vdsat 0.10 v against 0.13 v of vds at slow_cold
Mpg vgc vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=2               $ 20 ua into the cascode's gate stack; from vbp, so no zero-current state
Mg2 vgc vgc m gnd sg13_lv_nmos w=20u l=0.5u ng=4               $ copy of mcc: vgc = v(m) + mcc's vgs
Mg1 m m gnd gnd sg13_lv_nmos w=6u l=1u ng=2                    $ two mr units: m under iref, for mcc's headroom at 1.14 v
Mpt vbt vbt vdd vdd sg13_lv_pmos w=44u l=3u ng=4               $ tia pmos diode, vsg 0.48-0.58 v, gm/id 9-11; l 3u: mpi's vsd differs by up to 0.28 v
Mpi ibias_i vbt vdd vdd sg13_lv_pmos w=44.7u l=3u ng=4         $ 20 ua into the i tia's diode at 0.50-0.60 v (19.8-20.2 ua): 44.7/44 of mct's current
Mpq ibias_q vbt vdd vdd sg13_lv_pmos w=44.7u l=3u ng=4         $ as mpi, q tia
XRv1 vdd vcm gnd rppd w=0.5u l=164u b=0                       $ 85k top of the vcm divider, 10 ua
XRv2 vcm gnd gnd rppd w=0.5u l=67u b=0                        $ 35k: vcm = 0.29 vdd = 0.35 v
.ends bias
