* fingers of the kind that the canceller's extraction writes, for tests/test_fingers.py
.subckt pair vdd gnd rfp inner g gb out
* a switch drawn as two fingers: drain and source swapped between them
X0 inner g rfp gnd sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X3 rfp g inner gnd sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
* a driver drawn as two fingers of one orientation
X1 out gb vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X2 out gb vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
* same nets but another width, another gate: kept apart
X4 out gb gnd gnd sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 out gb gnd gnd sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=3u l=0.13u pre_layout=0
X6 out g gnd gnd sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
C0 rfp gnd 1.5f
.ends pair
