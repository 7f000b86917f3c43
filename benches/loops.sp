loops: phase margin of every feedback loop (LNTA CMFB, TIA differential loop, TIA CMFB)
* each loop's gain is taken with its real neighbours or their stand-ins, .ac;
* the row takes the least margin
vdd vdd 0 {vdd}

* lnta cmfb: blackman's impedance formula at the cmfb output
* the loop runs inside the lnta (cm sense -> amplifier -> pmos gates -> outputs); its cut is at the
* cmfb output xlnta.vcmfb. return ratio by blackman's impedance formula, t = z_killed / z_closed - 1:
* z at the cut with the loop killed (cm sense node ac-grounded, dc untouched) and closed.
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

* first guesses for the lnta's and bias's high-impedance nodes: without them the operating point
* fell back to a transient one at fast, slow and slow_cold
.include nodesets.inc

* tia: middlebrook double injection at the feedback network and the cmfb sense
* the loop is broken where it leaves the output: for the differential loop the feedback pair r_f || c_f,
* for the cmfb loop the two 20 kohm sense resistors; the broken devices are opened inside x1 (alter) and
* rebuilt here from the same kit devices behind the probes. input stand-in: 10 pf || (20 ohm + 0.5 pf) a side
* bias current from a bias cell of its own, fed 20 ua as in the receiver; the q tia's diode on its other output
vsup t_vsup 0 {vdd}
it_ref t_vsup t_iref 20u
xtbias t_vsup 0 t_iref t_vbn t_vbp t_ibias t_ibq t_vcmb bias
xm0q t_ibq t_ibq 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
vref t_vref 0 0.35
rcm t_vref t_vcm 10k noisy=0
cbp t_inp 0 10p
cbm t_inm 0 10p
rwp t_inp t_swp 20 noisy=0
cwp t_swp 0 0.5p
rwm t_inm t_swm 20 noisy=0
cwm t_swm 0 0.5p
clp t_outp 0 1p
clm t_outm 0 1p
x1 vdd 0 t_inp t_inm t_outp t_outm t_vcm t_ibias tia
.nodeset v(t_inp)=0.35 v(t_inm)=0.35 v(t_outp)=0.35 v(t_outm)=0.35 v(x1.n1p)=0.5 v(x1.n1m)=0.5
* the tia's nmos bias diode: from 0 V, gmin and source stepping failed at slow_cold
* and the operating point fell back to a transient one
.nodeset v(t_ibias)=0.55 v(t_ibq)=0.55
* the tia's bias cell, as nodesets.inc for the lnta's
.nodeset v(t_vbn)=0.6 v(t_vbp)=0.6 v(t_vcmb)=0.35 v(t_iref)=0.48
* differential loop probes: v(fp) - v(outp) = vfp, currents injected into outp/outm
vfp t_fp t_outp dc 0 ac 0
vfm t_fm t_outm dc 0 ac 0
ifp 0 t_outp dc 0 ac 0
ifm 0 t_outm dc 0 ac 0
xrfp t_fp t_inm 0 rppd w=4u l=18.2u b=0
xcfp t_fp t_inm cap_cmim w=66.5u l=66.5u
xrfm t_fm t_inp 0 rppd w=4u l=18.2u b=0
xcfm t_fm t_inp cap_cmim w=66.5u l=66.5u
* cmfb loop probes, in the sense resistors
vsp t_sp t_outp dc 0 ac 0
vsm t_sm t_outm dc 0 ac 0
isp 0 t_outp dc 0 ac 0
ism 0 t_outm dc 0 ac 0
xrsp t_sp x1.cms 0 rppd w=0.5u l=38u b=0
xrsm t_sm x1.cms 0 rppd w=0.5u l=38u b=0
.control
* lnta cmfb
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
* tia
save v(t_outp) v(t_outm) v(t_fp) v(t_fm) v(t_sp) v(t_sm) i(vfp) i(vfm) i(vsp) i(vsm)
* open the originals inside the tia
alter @n.x1.xr3.nr1[l] = 1
alter @n.x1.xr4.nr1[l] = 1
alter @n.x1.xr5.nr1[l] = 1
alter @n.x1.xr6.nr1[l] = 1
alter @c.x1.xc3.c1[c] = 1e-21
alter @c.x1.xc4.c1[c] = 1e-21
op
let vout_cm = (v(t_outp) + v(t_outm))/2
print vout_cm
* the tia's bias current: mpi's drain current in the bias cell
let tia_ibias_ua = 1e6 * @n.xtbias.xmpi.nsg13_lv_pmos[ids]
print tia_ibias_ua
* differential loop: voltage injection, then current injection
alter @vfp[acmag] = 1
alter @vfm[acmag] = 1
alter @vfm[acphase] = 180
ac dec 40 100k 3g
alter @vfp[acmag] = 0
alter @vfm[acmag] = 0
alter @ifp[acmag] = 1
alter @ifm[acmag] = 1
alter @ifm[acphase] = 180
ac dec 40 100k 3g
alter @ifp[acmag] = 0
alter @ifm[acmag] = 0
let tv = -(ac3.v(t_outp) - ac3.v(t_outm))/(ac3.v(t_fp) - ac3.v(t_fm))
let ibd = -(ac4.i(vfp) - ac4.i(vfm))
let ti = (2 - ibd)/ibd
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let f = ac3.frequency
meas ac ugf_dm when tdm_db = 0 fall=1
meas ac ph_dm find tdm_ph when tdm_db = 0 fall=1
meas ac t0_dm_db find tdm_db at=1meg
let pm_tia_dm_deg = 180 + ph_dm
let ugf_tia_dm_mhz = ugf_dm/1e6
print pm_tia_dm_deg ugf_tia_dm_mhz
* cmfb loop: same with both sides in phase
alter @vsp[acmag] = 1
alter @vsm[acmag] = 1
ac dec 40 100k 3g
alter @vsp[acmag] = 0
alter @vsm[acmag] = 0
alter @isp[acmag] = 1
alter @ism[acmag] = 1
ac dec 40 100k 3g
let tvc = -(ac5.v(t_outp) + ac5.v(t_outm))/(ac5.v(t_sp) + ac5.v(t_sm))
let ibc = -(ac6.i(vsp) + ac6.i(vsm))
let tic = (2 - ibc)/ibc
let tcm = (tvc*tic - 1)/(tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ugf_cm when tcm_db = 0 fall=1
meas ac ph_cm find tcm_ph when tcm_db = 0 fall=1
meas ac t0_cm_db find tcm_db at=100k
let pm_tia_cm_deg = 180 + ph_cm
let ugf_tia_cm_mhz = ugf_cm/1e6
print pm_tia_cm_deg ugf_tia_cm_mhz
let pm_min_deg = ac2.pm_lnta_cm_deg
if ac4.pm_tia_dm_deg < pm_min_deg
  let pm_min_deg = ac4.pm_tia_dm_deg
end
if pm_tia_cm_deg < pm_min_deg
  let pm_min_deg = pm_tia_cm_deg
end
print pm_min_deg
* ngspice time of the bench
rusage time
.endc
.end
