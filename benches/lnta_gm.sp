lnta_gm: lnta transconductance at 1.2 ghz from the balun's secondaries into the mixer stand-in
* the lnta alone as drawn (signoff/lnta.toml): antenna emf behind 50 ohm, the 3.5 pf input mim, a fixed
* canceller stand-in at rfp (0.4 pf of switch drains at code zero plus an average trimmed code for -10 dbm,
* 0.4 pf and 3 ms), balun (cells/balun.spice, included by the configuration), lnta, and the bias cell's lnta
* branch from an ideal 20 ua iref as in the receiver (benches/frontend.inc); each output through 10 pf into
* 50 ohm (the mixer input stand-in). power_mw is the lnta's and that branch's.
* gm_db = db(differential output current / emf), siemens.
vdd vdd 0 {vdd}
vs emf 0 dc 0 ac 1
Rant emf rfin 50
XCs rfin rfp cap_cmim w=48.5u l=48.5u
Ccanc rfp 0 0.8p
Rcanc rfp 0 333
xbal rfp 0 sn1 sn2 0 sp1 sp2 vdd balun
xlnta vdd 0 sn1 sn2 sp1 sp2 outp outm vbn vbp lnta
* bias stand-in: the bias cell's lnta branch, its mr, mc, mpd, mpn and mnd as in cells/bias.spice (keep them alike)
xmr iref iref 0 0 sg13_lv_nmos w=3u l=1u ng=1
xmc vbp iref 0 0 sg13_lv_nmos w=3u l=1u ng=1
xmpd vbp vbp vdd vdd sg13_lv_pmos w=15u l=1u ng=2
xmpn vbn vbp vdd vdd sg13_lv_pmos w=118u l=1u ng=16
xmnd vbn vbn 0 0 sg13_lv_nmos w=7u l=0.13u ng=1
iref vdd iref dc 20u
Ccp outp lp 10p
Ccm outm lm 10p
Rlp lp 0 50
Rlm lm 0 50
.control
op
let power_mw = -i(vdd) * v(vdd) * 1e3
let vout_cm = (v(outp) + v(outm)) / 2
print power_mw vout_cm
ac lin 1 1.2e9 1.2e9
let gm_db = db((v(lp) - v(lm)) / 50)
print gm_db
.endc
.end
