tia_loops: loop gain of the tia's differential loop and of its cmfb loop (Middlebrook double injection)
* the loop is broken where it leaves the output: for the differential loop the feedback pair r_f || c_f,
* for the cmfb loop the two 20 kohm sense resistors; the broken devices are opened inside x1 (alter) and
* rebuilt here from the same kit devices behind the probes. input stand-in: 10 pf || (20 ohm + 0.5 pf) a side
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
* bias current from the bias cell fed 20 ua, as in the receiver; xm0q is the q tia's diode
iref vsup iref 20u
xbias vsup 0 iref vbn vbp ibias ibq vcm_bias bias
xm0q ibq ibq 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
vref vref 0 0.35
rcm vref vcm 10k noisy=0
cbp inp 0 10p
cbm inm 0 10p
rwp inp swp 20 noisy=0
cwp swp 0 0.5p
rwm inm swm 20 noisy=0
cwm swm 0 0.5p
clp outp 0 1p
clm outm 0 1p
x1 vdd 0 inp inm outp outm vcm ibias tia
.nodeset v(inp)=0.35 v(inm)=0.35 v(outp)=0.35 v(outm)=0.35 v(x1.n1p)=0.5 v(x1.n1m)=0.5
* the tia's nmos bias diode: from 0 V, gmin and source stepping failed at slow_cold
.nodeset v(ibias)=0.55 v(ibq)=0.55
* the bias cell, as nodesets.inc
.nodeset v(vbn)=0.6 v(vbp)=0.6 v(vcm_bias)=0.35 v(iref)=0.48
* differential loop probes: v(fp) - v(outp) = vfp, currents injected into outp/outm
vfp fp outp dc 0 ac 0
vfm fm outm dc 0 ac 0
ifp 0 outp dc 0 ac 0
ifm 0 outm dc 0 ac 0
xrfp fp inm 0 rppd w=4u l=18.2u b=0
xcfp fp inm cap_cmim w=66.5u l=66.5u
xrfm fm inp 0 rppd w=4u l=18.2u b=0
xcfm fm inp cap_cmim w=66.5u l=66.5u
* cmfb loop probes, in the sense resistors
vsp sp outp dc 0 ac 0
vsm sm outm dc 0 ac 0
isp 0 outp dc 0 ac 0
ism 0 outm dc 0 ac 0
xrsp sp x1.cms 0 rppd w=0.5u l=38u b=0
xrsm sm x1.cms 0 rppd w=0.5u l=38u b=0
.control
save v(outp) v(outm) v(fp) v(fm) v(sp) v(sm) i(vfp) i(vfm) i(vsp) i(vsm)
* open the originals inside the tia
alter @n.x1.xr3.nr1[l] = 1
alter @n.x1.xr4.nr1[l] = 1
alter @n.x1.xr5.nr1[l] = 1
alter @n.x1.xr6.nr1[l] = 1
alter @c.x1.xc3.c1[c] = 1e-21
alter @c.x1.xc4.c1[c] = 1e-21
op
let vout_cm = (v(outp) + v(outm))/2
print vout_cm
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
let tv = -(ac1.v(outp) - ac1.v(outm))/(ac1.v(fp) - ac1.v(fm))
let ibd = -(ac2.i(vfp) - ac2.i(vfm))
let ti = (2 - ibd)/ibd
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let f = ac1.frequency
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
let tvc = -(ac3.v(outp) + ac3.v(outm))/(ac3.v(sp) + ac3.v(sm))
let ibc = -(ac4.i(vsp) + ac4.i(vsm))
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
wrdata loops.txt ac2.tdm_db ac2.tdm_ph tcm_db tcm_ph
* ngspice time of the bench
rusage time
.endc
.end
