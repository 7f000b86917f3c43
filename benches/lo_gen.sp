lo_gen: divide-by-2 and 25% phases at rising clock, loaded by the mixer
* clock: complementary rail-to-rail pulses at fck = 2 x lo, 20 ps edges, each through 50 ohm.
* load: the real mixer, its baseband nodes held at the tia's 0.35 V input common mode and its
* inputs at the lnta's vdd/2 through 2 kohm, so the switch gates load lo0..lo3 as in the receiver.
.param fck=2.4e9
vdd vdd 0 {vdd}
vckp ckp0 0 pulse(0 {vdd} 0 20p 20p {0.5/fck-20p} {1/fck})
vckm ckm0 0 pulse({vdd} 0 0 20p 20p {0.5/fck-20p} {1/fck})
rckp ckp0 ckp 50 noisy=0
rckm ckm0 ckm 50 noisy=0
x1 vdd 0 ckp ckm lo0 lo1 lo2 lo3 lo_gen
x2 inp inm lo0 lo1 lo2 lo3 bip bim bqp bqm 0 mixer
vcm cm 0 {vdd/2}
rip inp cm 2k noisy=0
rim inm cm 2k noisy=0
vbip bip 0 0.35
vbim bim 0 0.35
vbqp bqp 0 0.35
vbqm bqm 0 0.35
.ic v(x1.mq)=0
.control
* each run: 40 clock cycles; the window is the last 16 (8 lo periods) on a uniform 1/100 grid.
* the first run (2.4 ghz, the operating clock) gives the power and must pass the same checks
* (else fmax_ghz = 0); then the rising list until the first failure.
set fmax = 0
set pwr = 0
set first = 1
foreach f 2.4 2.0 2.25 2.5 2.75 3.0 3.25 3.5 3.75 4.0 4.25 4.5 4.75 5.0 5.25 5.5 5.75 6.0 6.25 6.5 6.75 7.0 7.25 7.5 7.75 8.0
  let fc = $f * 1e9
  alterparam fck = $&fc
  reset
  let tck = 1 / fc
  let tstep = tck / 100
  let tstop = 40 * tck
  tran $&tstep $&tstop 0 $&tstep
  linearize
  * window of exactly 8 LO periods, half open, so that a rise on its edge is counted once
  let w = (time ge (24 * tck)) * (time lt (40 * tck - tstep / 2))
  let vh = v(vdd)[0] / 2
  let n = length(time)
  if $first = 1
    let pw = -mean(i(vdd) * v(vdd) * w) / mean(w) * 1e3
    set pwr = $&pw
  end
  let ok = 1
  * each phase: 8 rises in the window, high 15-35% of the time, and swing at least 0.9 vdd
  foreach ph v(lo0) v(lo1) v(lo2) v(lo3)
    let hi = $ph gt vh
    let rise = (hi[1,n-1] - hi[0,n-2]) gt 0.5
    let nr = mean(rise * w[1,n-1]) * (n - 1)
    let duty = mean(hi * w) / mean(w)
    let vmin = -vecmax(-$ph * w - 10 * (1 - w))
    let vtop = vecmax($ph * w)
    echo "clock $f GHz $ph: rises $&nr, duty $&duty, peak $&vtop V, floor $&vmin V"
    if (nr < 7.5) | (nr > 8.5) | (duty < 0.15) | (duty > 0.35) | ((vtop - vmin) < 1.8 * vh)
      let ok = 0
    end
  end
  * no two phases above vdd/2 at once: min(a, b) = (a + b - |a - b|) / 2
  let l0 = v(lo0)
  let l1 = v(lo1)
  let l2 = v(lo2)
  let l3 = v(lo3)
  let o01 = vecmax((l0 + l1 - abs(l0 - l1)) * w) / 2
  let o12 = vecmax((l1 + l2 - abs(l1 - l2)) * w) / 2
  let o23 = vecmax((l2 + l3 - abs(l2 - l3)) * w) / 2
  let o30 = vecmax((l3 + l0 - abs(l3 - l0)) * w) / 2
  let o02 = vecmax((l0 + l2 - abs(l0 - l2)) * w) / 2
  let o13 = vecmax((l1 + l3 - abs(l1 - l3)) * w) / 2
  if (o01 > vh) | (o12 > vh) | (o23 > vh) | (o30 > vh) | (o02 > vh) | (o13 > vh)
    let ok = 0
  end
  echo "clock $f GHz: worst crossing of neighbours $&o01 $&o12 $&o23 $&o30 V (limit $&vh V)"
  if ok = 0
    echo "clock $f GHz: fails"
    destroy all
    break
  end
  destroy all
  if $first = 1
    set first = 0
    continue
  end
  set fmax = $f
end
echo "fmax_ghz = $fmax"
echo "power_mw_2g4 = $pwr"
* ngspice time of the bench
rusage time
.endc
.end
