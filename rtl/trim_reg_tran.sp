* trim_reg on the kit's standard cells: all ones, reset, then each bit alone and each complement
vsup vdd 0 {vdd}

* 50 mhz, rising edges at 10, 30, 50 ns and on every 20 ns
vclk clk 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 9.8n 20n)
vload load 0 {vdd}
* reset from 25 to 45 ns, across the 30 ns edge with load high and code_in all ones
vrst rst_n 0 pwl(0 {vdd} 25n {vdd} 25.2n 0 45n 0 45.2n {vdd})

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
.option method=gear
.end
