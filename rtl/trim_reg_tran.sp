* trim_reg on the kit's standard cells: load, asynchronous reset, hold, load
.option method=gear
vsup vdd 0 {vdd}

* 50 mhz, rising edges at 10, 30, 50, 70, 90, 110 ns
vclk clk 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 9.8n 20n)
* loads all ones at 10 and 30 ns, reset 42-58 ns across the 50 ns edge, load low at 70 ns, code at 90 ns
vload load 0 pwl(0 {vdd} 35n {vdd} 35.2n 0 75n 0 75.2n {vdd} 95n {vdd} 95.2n 0)
vrst rst_n 0 pwl(0 {vdd} 42n {vdd} 42.2n 0 58n 0 58.2n {vdd})

* code_in: all ones, then r_s 1, r 22, c_s 0, c 9 from 40 ns
.param t1=40n t2=40.2n
vi11 ci11 0 {vdd}
vi10 ci10 0 {vdd}
vi9 ci9 0 pwl(0 {vdd} {t1} {vdd} {t2} 0)
vi8 ci8 0 {vdd}
vi7 ci7 0 {vdd}
vi6 ci6 0 pwl(0 {vdd} {t1} {vdd} {t2} 0)
vi5 ci5 0 pwl(0 {vdd} {t1} {vdd} {t2} 0)
vi4 ci4 0 pwl(0 {vdd} {t1} {vdd} {t2} 0)
vi3 ci3 0 {vdd}
vi2 ci2 0 pwl(0 {vdd} {t1} {vdd} {t2} 0)
vi1 ci1 0 pwl(0 {vdd} {t1} {vdd} {t2} 0)
vi0 ci0 0 {vdd}

xreg clk rst_n load ci11 ci10 ci9 ci8 ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0
+ q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 trim_reg

* canceller pins' gate load, about 10 ff each
c11 q11 0 10f
c10 q10 0 10f
c9 q9 0 10f
c8 q8 0 10f
c7 q7 0 10f
c6 q6 0 10f
c5 q5 0 10f
c4 q4 0 10f
c3 q3 0 10f
c2 q2 0 10f
c1 q1 0 10f
c0 q0 0 10f

.control
set num_threads=1
save vdd clk rst_n load q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
tran 0.1n 120n
* bits away from their level by more than vdd/2: ones at 38 ns, reset at 56 ns, held at 86 ns, code at 106 ns
let half = v(vdd)[0] / 2
compose code values 1 1 0 1 1 0 0 0 1 0 0 1
let ones_wrong = 0
let reset_wrong = 0
let held_wrong = 0
let code_wrong = 0
let bit = 11
let k = 0
while k < 12
  meas tran bit_ones_v find v(q$&bit) at=38n
  meas tran bit_reset_v find v(q$&bit) at=56n
  meas tran bit_held_v find v(q$&bit) at=86n
  meas tran bit_code_v find v(q$&bit) at=106n
  let ones_wrong = ones_wrong + (bit_ones_v lt half)
  let reset_wrong = reset_wrong + (bit_reset_v gt half)
  let held_wrong = held_wrong + (bit_held_v gt half)
  let code_wrong = code_wrong + ((bit_code_v gt half) ne code[k])
  let bit = bit - 1
  let k = k + 1
end
echo "ones_wrong_bits = $&ones_wrong"
echo "reset_wrong_bits = $&reset_wrong"
echo "held_wrong_bits = $&held_wrong"
echo "code_wrong_bits = $&code_wrong"
* clock to q11 at the 90 ns edge, at typical vdd/2
meas tran clk_to_q11 trig v(clk) val=0.6 rise=5 targ v(q11) val=0.6 rise=2
.endc
.end
