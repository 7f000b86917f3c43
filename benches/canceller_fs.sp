canceller_fs: full-scale Norton current into rfp held at 0 V, 1.1 GHz, +6 dBm replica
* replica: 1.78 V peak open-circuit differential, each side behind 50 ohm. the current in vrfp is
* the Norton current. codes from dc sources at vdd or 0; the signs stay 0 (TX+ branches).
vdd vdd 0 {vdd}
vep ep 0 dc 0 ac 0.89
vem em 0 dc 0 ac 0.89 180
rep ep txp 50 noisy=0
rem em txm 50 noisy=0
vrfp rfp 0 dc 0 ac 0
vrs r_s 0 0
vcs c_s 0 0
vrb rb 0 {vdd}
vcb cb 0 0
x1 vdd 0 txp txm rfp r_s rb rb rb rb rb c_s cb cb cb cb cb canceller
.control
op
let vcode = v(vdd)
set vc = $&vcode
* code (+31, 0)
ac lin 1 1.1g 1.1g
let fs_r_ma = 1000 * mag(i(vrfp))
let ph_r = cph(i(vrfp)) * 180 / pi
print fs_r_ma
* code (0, +31)
alter vrb dc = 0
alter vcb dc = $vc
ac lin 1 1.1g 1.1g
let fs_c_ma = 1000 * mag(i(vrfp))
let rc_angle_deg = cph(i(vrfp)) * 180 / pi - ac1.ph_r
print fs_c_ma rc_angle_deg
* ngspice time of the bench
rusage time
.endc
.end
