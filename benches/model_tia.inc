* one TIA as in its block bench: a differential current with 2 kohm shunts (the lnta through the
* mixer, ac-coupled), the mixer's 10 pf baseband capacitors and switch path, 1 pf a side of load.
* itia flows into inp and out of inm: .ac gives the transimpedance, .dc its output range.
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
* bias current from the bias cell fed 20 ua, as in the receiver; xm0q is the q tia's diode
iref vsup iref 20u
xbias vsup 0 iref vbn vbp ibias ibq vcm_bias bias
xm0q ibq ibq 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
vref vref 0 0.35
rcm vref vcm 10k noisy=0
itia inm inp dc 0 ac 1
rsp inp sp 2k noisy=0
csp sp 0 1u
rsm inm sm 2k noisy=0
csm sm 0 1u
cbp inp 0 10p
cbm inm 0 10p
rwp inp swp 20 noisy=0
cwp swp 0 0.5p
rwm inm swm 20 noisy=0
cwm swm 0 0.5p
clp outp 0 1p
clm outm 0 1p
xtia vdd 0 inp inm outp outm vcm ibias tia
.nodeset v(inp)=0.35 v(inm)=0.35 v(outp)=0.35 v(outm)=0.35 v(xtia.n1p)=0.5 v(xtia.n1m)=0.5 v(sp)=0.35 v(sm)=0.35
.nodeset v(ibias)=0.55 v(ibq)=0.55
* the bias cell, as nodesets.inc
.nodeset v(vbn)=0.6 v(vbp)=0.6 v(vcm_bias)=0.35 v(iref)=0.48
