tia_startup: recovery of the tia from inputs and outputs at vdd when ibias comes after vdd
* vdd is up from the start, iref is off; bench switches hold inp, inm, outp, outm at vdd through
* 100 ohm and let go at 2 us, while iref ramps 0 -> 20 ua from 2 us to 2.1 us into the bias cell, which
* feeds the tia's ibias as in the receiver (xm0q: the q tia's diode). Input stand-in as in
* tia_block without the lnta path (ac-coupled, no dc). Pass: output mean within 100 mV of vcm at 6 us.
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
iref vsup iref dc 0 pwl(0 0 2u 0 2.1u 20u)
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
vhold hold 0 dc 1 pwl(0 1 1.99u 1 2u 0)
.model shold sw vt=0.5 vh=0 ron=100 roff=1e12
s1 inp vdd hold 0 shold
s2 inm vdd hold 0 shold
s3 outp vdd hold 0 shold
s4 outm vdd hold 0 shold
x1 vdd 0 inp inm outp outm vcm ibias tia
* no .ic: the operating point with iref off and the holds on (hold's dc value) is the state after a
* long wait. with the pull-downs on against the holds, the pair's tail and first-stage nodes balance on
* leakage and newton, gmin and source stepping fail; ngspice's transient operating point is that state
* (typical: inputs 1.09 v, outputs 0.82 v, su2 at vdd; the bias cell's 1.4 na of leakage into ibias runs
* the tail at 16 na. 1 ms more of hold: inputs 1.14 v, outputs 0.78 v, su2 0.83 v, and released from
* there the tia starts as well)
.control
save v(outp) v(outm) v(inp) v(inm) v(x1.su2) v(x1.cms) v(x1.pb) @n.xbias.xmpi.nsg13_lv_pmos[ids]
tran 2n 10u
let vcmo = (v(outp) + v(outm))/2
meas tran vout_cm_held find vcmo at=1.9u
meas tran vout_cm_6u find vcmo at=6u
meas tran vout_cm_end find vcmo at=10u
meas tran ibias_end find @n.xbias.xmpi.nsg13_lv_pmos[ids] at=10u
let tia_ibias_ua = 1e6 * ibias_end
let startup_ok = 0
if abs(vout_cm_6u - 0.35) < 0.1
  let startup_ok = 1
end
print startup_ok vout_cm_end tia_ibias_ua
wrdata startup.txt vcmo v(inp) v(x1.su2) v(x1.pb)
* ngspice time of the bench
rusage time
.endc
.end
