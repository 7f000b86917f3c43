* two c units and the lines the review names, values by hand
.subckt canceller vdd gnd txp txm rfp c_s c_b0
X1 a1 txp cap_cmim l=4.47u w=4.47u
X2 b1 txm cap_cmim l=4.47u w=4.47u
X3 a2 txp cap_cmim l=4.47u w=4.47u
X4 b2 txm
+ cap_cmim l=4.47u w=4.47u
X5 gnd gnd cap_cmim l=4.47u w=4.47u
X6 rfp cp4 a1 gnd sg13_lv_nmos w=4u l=0.13u
X7 rfp rmb0 b1 gnd sg13_lv_nmos w=4u l=0.13u
X8 rfp cmb0 a2 gnd sg13_lv_nmos w=4u l=0.13u
C0 txm cp4 2.5e-15
C1 cp4 txm 0.5f
C2 rfp cmb0 1.25e-15
C3 a1 txp 0.6f
C4 a1 txm 0.1f
C5 a2 txp 0.4f
C6 b1 txm 0.5f
C7 txp b1 0.2f
C8 b2 txm 0.45f
C9 rfp gnd 10f
.ends canceller
