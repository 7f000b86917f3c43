* canceller: steered sign-magnitude r-dac and c-dac into rfp

.subckt canceller vdd gnd txp txm rfp r_s r_b4 r_b3 r_b2 r_b1 r_b0 c_s c_b4 c_b3 c_b2 c_b1 c_b0

* sign inverters
xrs vdd gnd r_s r_sb canc_inv
xcs vdd gnd c_s c_sb canc_inv

* group drivers: plus branches take b and not s, minus branches b and s (k = s, k = not s)
xrp4 vdd gnd r_b4 r_s rp4 rpb4 canc_steer
xrm4 vdd gnd r_b4 r_sb rm4 rmb4 canc_steer
xrp3 vdd gnd r_b3 r_s rp3 rpb3 canc_steer
xrm3 vdd gnd r_b3 r_sb rm3 rmb3 canc_steer
xrp2 vdd gnd r_b2 r_s rp2 rpb2 canc_steer
xrm2 vdd gnd r_b2 r_sb rm2 rmb2 canc_steer
xrp1 vdd gnd r_b1 r_s rp1 rpb1 canc_steer
xrm1 vdd gnd r_b1 r_sb rm1 rmb1 canc_steer
xrp0 vdd gnd r_b0 r_s rp0 rpb0 canc_steer
xrm0 vdd gnd r_b0 r_sb rm0 rmb0 canc_steer
xcp4 vdd gnd c_b4 c_s cp4 cpb4 canc_steer
xcm4 vdd gnd c_b4 c_sb cm4 cmb4 canc_steer
xcp3 vdd gnd c_b3 c_s cp3 cpb3 canc_steer
xcm3 vdd gnd c_b3 c_sb cm3 cmb3 canc_steer
xcp2 vdd gnd c_b2 c_s cp2 cpb2 canc_steer
xcm2 vdd gnd c_b2 c_sb cm2 cmb2 canc_steer
xcp1 vdd gnd c_b1 c_s cp1 cpb1 canc_steer
xcm1 vdd gnd c_b1 c_sb cm1 cmb1 canc_steer
xcp0 vdd gnd c_b0 c_s cp0 cpb0 canc_steer
xcm0 vdd gnd c_b0 c_sb cm0 cmb0 canc_steer

* R-DAC units, each its own instance so that each draws its own mismatch
xr4_0 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_1 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_2 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_3 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_4 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_5 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_6 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_7 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_8 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_9 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_10 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_11 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_12 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_13 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_14 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit
xr4_15 txp txm rfp gnd rp4 rpb4 rm4 rmb4 canc_runit

xr3_0 txp txm rfp gnd rp3 rpb3 rm3 rmb3 canc_runit
xr3_1 txp txm rfp gnd rp3 rpb3 rm3 rmb3 canc_runit
xr3_2 txp txm rfp gnd rp3 rpb3 rm3 rmb3 canc_runit
xr3_3 txp txm rfp gnd rp3 rpb3 rm3 rmb3 canc_runit
xr3_4 txp txm rfp gnd rp3 rpb3 rm3 rmb3 canc_runit
xr3_5 txp txm rfp gnd rp3 rpb3 rm3 rmb3 canc_runit
xr3_6 txp txm rfp gnd rp3 rpb3 rm3 rmb3 canc_runit
xr3_7 txp txm rfp gnd rp3 rpb3 rm3 rmb3 canc_runit

xr2_0 txp txm rfp gnd rp2 rpb2 rm2 rmb2 canc_runit
xr2_1 txp txm rfp gnd rp2 rpb2 rm2 rmb2 canc_runit
xr2_2 txp txm rfp gnd rp2 rpb2 rm2 rmb2 canc_runit
xr2_3 txp txm rfp gnd rp2 rpb2 rm2 rmb2 canc_runit

xr1_0 txp txm rfp gnd rp1 rpb1 rm1 rmb1 canc_runit
xr1_1 txp txm rfp gnd rp1 rpb1 rm1 rmb1 canc_runit

xr0_0 txp txm rfp gnd rp0 rpb0 rm0 rmb0 canc_runit

* C-DAC units
xc4_0 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_1 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_2 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_3 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_4 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_5 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_6 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_7 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_8 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_9 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_10 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_11 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_12 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_13 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_14 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit
xc4_15 txp txm rfp gnd cp4 cpb4 cm4 cmb4 canc_cunit

xc3_0 txp txm rfp gnd cp3 cpb3 cm3 cmb3 canc_cunit
xc3_1 txp txm rfp gnd cp3 cpb3 cm3 cmb3 canc_cunit
xc3_2 txp txm rfp gnd cp3 cpb3 cm3 cmb3 canc_cunit
xc3_3 txp txm rfp gnd cp3 cpb3 cm3 cmb3 canc_cunit
xc3_4 txp txm rfp gnd cp3 cpb3 cm3 cmb3 canc_cunit
xc3_5 txp txm rfp gnd cp3 cpb3 cm3 cmb3 canc_cunit
xc3_6 txp txm rfp gnd cp3 cpb3 cm3 cmb3 canc_cunit
xc3_7 txp txm rfp gnd cp3 cpb3 cm3 cmb3 canc_cunit

xc2_0 txp txm rfp gnd cp2 cpb2 cm2 cmb2 canc_cunit
xc2_1 txp txm rfp gnd cp2 cpb2 cm2 cmb2 canc_cunit
xc2_2 txp txm rfp gnd cp2 cpb2 cm2 cmb2 canc_cunit
xc2_3 txp txm rfp gnd cp2 cpb2 cm2 cmb2 canc_cunit

xc1_0 txp txm rfp gnd cp1 cpb1 cm1 cmb1 canc_cunit
xc1_1 txp txm rfp gnd cp1 cpb1 cm1 cmb1 canc_cunit

xc0_0 txp txm rfp gnd cp0 cpb0 cm0 cmb0 canc_cunit

.ends canceller

* R unit: a TX+ and a TX- branch, each steered by a pair of switches. A branch is never opened, so the
* replica sees one load at every code and each switch has only the residual at rfp across it.
.subckt canc_runit txp txm rfp gnd enp enpb enm enmb
xrp txp np gnd rppd w=1u l=18u b=0   ; 260 ohm/sq x 18 + 2 x 35 ohm heads = 4.75 kohm
xrm txm nm gnd rppd w=1u l=18u b=0
m1 rfp enp np gnd sg13_lv_nmos w=8u l=0.13u ng=2   ; 98 ohm at ss 85 C 1.14 V: 2% of the unit
m2 gnd enpb np gnd sg13_lv_nmos w=8u l=0.13u ng=2
m3 rfp enm nm gnd sg13_lv_nmos w=8u l=0.13u ng=2
m4 gnd enmb nm gnd sg13_lv_nmos w=8u l=0.13u ng=2
.ends canc_runit

* C unit: as the R unit, with a MIM in each branch
.subckt canc_cunit txp txm rfp gnd enp enpb enm enmb
xcp np txp cap_cmim w=4.47u l=4.47u   ; 1.5 fF/um2 x 20 um2 = 30 fF, 4.8 kohm at 1.1 GHz; top plate first, bottom on the replica
xcm nm txm cap_cmim w=4.47u l=4.47u
m1 rfp enp np gnd sg13_lv_nmos w=8u l=0.13u ng=2   ; same switch as the R unit, far below 4.8 kohm
m2 gnd enpb np gnd sg13_lv_nmos w=8u l=0.13u ng=2
m3 rfp enm nm gnd sg13_lv_nmos w=8u l=0.13u ng=2
m4 gnd enmb nm gnd sg13_lv_nmos w=8u l=0.13u ng=2
.ends canc_cunit

* group driver: en = b and not k, as nor(not b, k); enb = not en. k is the sign for the plus
* branches and its complement for the minus ones. each line drives 16 switch gates (about 0.2 pF);
* the code is static, so speed is no concern.
.subckt canc_steer vdd gnd b k en enb
m1 bb b gnd gnd sg13_lv_nmos w=1u l=0.13u
m2 bb b vdd vdd sg13_lv_pmos w=2u l=0.13u
m3 en bb gnd gnd sg13_lv_nmos w=2u l=0.13u
m4 en k gnd gnd sg13_lv_nmos w=2u l=0.13u
m5 y bb vdd vdd sg13_lv_pmos w=4u l=0.13u   ; series pair: 2u effective pull-up, 0.2 pF in well under 1 ns
m6 en k y vdd sg13_lv_pmos w=4u l=0.13u
m7 enb en gnd gnd sg13_lv_nmos w=2u l=0.13u
m8 enb en vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends canc_steer

.subckt canc_inv vdd gnd a y
m1 y a gnd gnd sg13_lv_nmos w=1u l=0.13u
m2 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends canc_inv
