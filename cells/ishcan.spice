* ishcan: receiver front end with its tx-leakage canceller

.subckt ishcan vdd gnd rfin txp txm ckp ckm iref r_s r_b4 r_b3 r_b2 r_b1 r_b0 c_s c_b4 c_b3 c_b2 c_b1 c_b0
+ bbi_p bbi_m bbq_p bbq_m

* input series capacitor: part of the match with the balun and the canceller's capacitance at rfp
xcs rfin rfp cap_cmim w=48.5u l=48.5u   ; 3.5 pf: centres s11 on the extracted canceller, -11.3 db at fast, -14.8 db at slow (3.0 pf: -9.5 db at fast)

xcanc vdd gnd txp txm rfp r_s r_b4 r_b3 r_b2 r_b1 r_b0 c_s c_b4 c_b3 c_b2 c_b1 c_b0 canceller
xbalun rfp gnd sn1 sn2 gnd sp1 sp2 vdd balun
xlnta vdd gnd sn1 sn2 sp1 sp2 lnp lnm vbn vbp lnta
xmixer lnp lnm lo0 lo1 lo2 lo3 bip bim bqp bqm gnd mixer
xlo vdd gnd ckp ckm lo0 lo1 lo2 lo3 lo_gen
xtia_i vdd gnd bip bim bbi_p bbi_m vcm ibias_i tia
xtia_q vdd gnd bqp bqm bbq_p bbq_m vcm ibias_q tia
xbias vdd gnd iref vbn vbp ibias_i ibias_q vcm bias
.ends ishcan
