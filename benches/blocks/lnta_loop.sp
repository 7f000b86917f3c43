lnta_loop: lnta cmfb loop gain, balun and antenna port attached
* the loop runs inside the lnta (cm sense -> amplifier -> pmos gates -> outputs); its cut is at the
* cmfb output xlnta.vcmfb. return ratio by blackman's impedance formula, t = z_killed / z_closed - 1:
* z at the cut with the loop killed (cm sense node ac-grounded, dc untouched) and closed.
vdd vdd 0 {vdd}
vs emf 0 dc 0 ac 0
Rant emf rfin 50 noisy=0
XCs rfin rfp cap_cmim w=48.5u l=48.5u
Ccanc rfp 0 0.4p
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
iinj 0 xlnta.vcmfb dc 0 ac 1
Ckill xlnta.sns 0 1e-21
.include ../nodesets.inc
.control
* the 1 f kill needs a solved operating point: a transient one leaves sns uncharged behind it
alter ckill = 1
ac dec 40 10 1e10
let zk = v(xlnta.vcmfb)
alter ckill = 1e-21
ac dec 40 10 1e10
let t = ac1.zk / v(xlnta.vcmfb) - 1
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac ugf_hz when t_db = 0 fall = 1
meas ac t_deg_ugf find t_deg at = ugf_hz
meas ac lnta_cmfb_dc_db find t_db at = 10
let pm_lnta_cm_deg = 180 + t_deg_ugf
let ugf_mhz = ugf_hz / 1e6
print pm_lnta_cm_deg ugf_mhz lnta_cmfb_dc_db
* ngspice time of the bench
rusage time
.endc
.end
