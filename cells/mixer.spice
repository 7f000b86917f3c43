* mixer: four-phase 25% passive mixer, nmos switches

.subckt mixer inp inm lo0 lo1 lo2 lo3 bip bim bqp bqm gnd
XCcp inp sp cap_cmim w=73u l=73u   $ 8 pf: 16 ohm at 1.2 ghz, small beside the lnta's kilohm output; blocks vdd/2 from the 0.35 v switches
XCcm inm sm cap_cmim w=73u l=73u   $ 8 pf, as above
M0p bip lo0 sp gnd sg13_lv_nmos w=104u l=0.13u ng=8   $ 13u fingers (narrow fingers raise vth): 12 ohm tt, 19 ohm ss at vgs = vdd - 0.35 v; min l
M0m bim lo0 sm gnd sg13_lv_nmos w=104u l=0.13u ng=8   $ as m0p
M1p bqp lo1 sp gnd sg13_lv_nmos w=104u l=0.13u ng=8   $ as m0p
M1m bqm lo1 sm gnd sg13_lv_nmos w=104u l=0.13u ng=8   $ as m0p
M2p bim lo2 sp gnd sg13_lv_nmos w=104u l=0.13u ng=8   $ as m0p
M2m bip lo2 sm gnd sg13_lv_nmos w=104u l=0.13u ng=8   $ as m0p
M3p bqm lo3 sp gnd sg13_lv_nmos w=104u l=0.13u ng=8   $ as m0p
M3m bqp lo3 sm gnd sg13_lv_nmos w=104u l=0.13u ng=8   $ as m0p
XCbip bip gnd cap_cmim w=57.65u l=57.65u m=2   $ 10 pf: 1.6 ohm at 10 mhz offset x 100 = holds the node low from 100 mhz up (tx residual); two mims, the kit allows 5625 um2 a mim (MIM.g)
XCbim bim gnd cap_cmim w=57.65u l=57.65u m=2   $ 10 pf, as above
XCbqp bqp gnd cap_cmim w=57.65u l=57.65u m=2   $ 10 pf, as above
XCbqm bqm gnd cap_cmim w=57.65u l=57.65u m=2   $ 10 pf, as above
.ends mixer
