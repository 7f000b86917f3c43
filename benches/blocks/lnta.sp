lnta_block: balun + lnta + bias from the antenna port into the fixed mixer stand-in
* antenna: emf vs behind one 50 ohm, made noiseless for .noise: nf = 1 + added / (4 k 290 k 50 ohm), since
* ngspice's temp= does not set a resistor's noise temperature. cs 3 pf mim as in the top.
* canceller stand-in at rfp: 0.4 pf of switch drains (code zero) plus an average trimmed code for -10 dbm
* (0.4 pf, 3 ms of noisy r units at the corner's temperature).
* load: each output through 10 pf into 50 ohm (mixer input stand-in); gm_db = db(differential output current / emf), siemens.
vdd vdd 0 {vdd}
vs emf 0 dc 0 ac 1
Rant emf rfin 50
XCs rfin rfp cap_cmim w=48.5u l=48.5u
Ccanc rfp 0 0.8p
Rcanc rfp 0 333
xbal rfp 0 sn1 sn2 0 sp1 sp2 vdd balun
xlnta vdd 0 sn1 sn2 sp1 sp2 outp outm vbn vbp lnta
xbias vdd 0 iref vbn vbp ibi ibq vcm bias
iref vdd iref dc 20u
Rref iref vdd 1meg noisy=0
vti ibi 0 0.35
vtq ibq 0 0.35
Ccp outp lp 10p
Ccm outm lm 10p
Rlp lp 0 50 noisy=0
Rlm lm 0 50 noisy=0
.control
op
let power_mw = -i(vdd) * v(vdd) * 1e3
let vout_cm = (v(outp) + v(outm)) / 2
print power_mw vout_cm
ac lin 1 1.1e9 1.1e9
let zin = v(rfin) / (-i(vs))
let s11_1g1_db = db((zin - 50) / (zin + 50))
let gm_1g1_db = db((v(lp) - v(lm)) / 50)
print s11_1g1_db gm_1g1_db
ac lin 1 1.2e9 1.2e9
let zin = v(rfin) / (-i(vs))
let s11_db = db((zin - 50) / (zin + 50))
let gm_db = db((v(lp) - v(lm)) / 50)
print s11_db gm_db
alter rant noisy=0
noise v(lp,lm) vs lin 1 1.2e9 1.2e9
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
* ngspice time of the bench
rusage time
.endc
.end
