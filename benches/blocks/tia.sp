tia_block: transimpedance, bandwidth, power, output common mode and swing of one tia
* source: differential current with 2 kohm shunts (lnta through the mixer, ac-coupled), the mixer's
* 10 pf baseband capacitors and the switch path (20 ohm + 0.5 pf); load: 1 pf a side for the next stage
vdd vdd 0 {vdd}
vsup vsup 0 {vdd}
* bias current from the bias cell fed 20 ua, as in the receiver; xm0q is the q tia's diode
iref vsup iref 20u
xbias vsup 0 iref vbn vbp ibias ibq vcm_bias bias
xm0q ibq ibq 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
vref vref 0 0.35
rcm vref vcm 10k noisy=0
isig inm inp dc 0 ac 1 sin(0 0 2meg)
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
x1 vdd 0 inp inm outp outm vcm ibias tia
.nodeset v(inp)=0.35 v(inm)=0.35 v(outp)=0.35 v(outm)=0.35 v(x1.n1p)=0.5 v(x1.n1m)=0.5 v(sp)=0.35 v(sm)=0.35
* the tia's nmos bias diode: from 0 V, gmin and source stepping failed at slow_cold
.nodeset v(ibias)=0.55 v(ibq)=0.55
* the bias cell, as nodesets.inc
.nodeset v(vbn)=0.6 v(vbp)=0.6 v(vcm_bias)=0.35 v(iref)=0.48
.control
save v(outp) v(outm) v(inp) v(inm) v(vdd) i(vdd) v(x1.n1p) v(x1.tail) v(x1.cmc) v(x1.su2) v(x1.pb) v(x1.cms)
op
let vout_cm = (v(outp) + v(outm))/2
print vout_cm v(inp) v(inm) v(x1.n1p) v(x1.tail) v(x1.cmc) v(x1.su2) v(x1.pb) v(x1.cms)
ac dec 20 100k 1g
let zt = mag(v(outp) - v(outm))
let zt_db = db(zt)
meas ac zt_db_ohm find zt_db at=1meg
let zt_3 = zt_db_ohm - 3
meas ac f3db when zt_db = zt_3 fall=1
let f3db_mhz = f3db/1e6
print zt_db_ohm f3db_mhz
tran 1n 2u
meas tran ivdd avg i(vdd) from=1u to=2u
meas tran vsup avg v(vdd) from=1u to=2u
let power_mw = -ivdd*vsup*1e3
print power_mw
* swing: 2 mhz tone in growing steps; thd of the differential output over two periods
* (trapezoid sums are exact for whole periods); swing_mv = output peak a side where thd crosses 1 %
set pa = 0
set pt = 0
set swing = 0
foreach amp 100e-6 200e-6 300e-6 400e-6 500e-6 600e-6 700e-6 800e-6
  if $swing = 0
    alter @isig[sin] = [ 0 $amp 2e6 ]
    tran 1n 3u 2u
    linearize v(outp) v(outm)
    let vd = v(outp) - v(outm)
    let nn = length(vd)
    let w1 = 2*pi*2e6*time
    let h = vector(6)
    let k = 1
    while k < 6
      let xc = vd*cos(k*w1)
      let xs = vd*sin(k*w1)
      let ac = (mean(xc)*nn - 0.5*(xc[0] + xc[nn-1]))/(nn-1)
      let as = (mean(xs)*nn - 0.5*(xs[0] + xs[nn-1]))/(nn-1)
      let h[k] = 2*sqrt(ac*ac + as*as)
      let k = k + 1
    end
    let thd = sqrt(h[2]^2 + h[3]^2 + h[4]^2 + h[5]^2)/h[1]
    let aside = 1e3*h[1]/2
    echo amp $amp side_mv $&aside thd $&thd
    if thd > 0.01
      let sw = $pa + ($&aside - $pa)*(0.01 - $pt)/($&thd - $pt)
      set swing = "$&sw"
    else
      set pa = "$&aside"
      set pt = "$&thd"
    end
  end
end
if $swing = 0
  echo swing not reached: thd under 1 % up to the last step
  set swing = "$pa"
end
echo swing_mv = $swing
* ngspice time of the bench
rusage time
.endc
.end
