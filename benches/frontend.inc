* the receiver up to the LNTA, for .ac and .noise benches: the LNTA drives a fixed load standing in
* for the mixer's input impedance, and x = (v(loadp) - v(loadm)) / 50 is its differential output current.
* rfp can be held at 0 V by altering rhold to 1 mohm: i(vhold) is then the Norton current into rfp.
.include antenna.inc

vsup vdd 0 {vdd}
iref vdd iref 20u
xcs rfin rfp cap_cmim w=48.5u l=48.5u
xcanc vdd 0 txp txm rfp rsgn rb4 rb3 rb2 rb1 rb0 csgn cb4 cb3 cb2 cb1 cb0 canceller
xbal rfp 0 sn1 sn2 0 sp1 sp2 vdd balun
xlnta vdd 0 sn1 sn2 sp1 sp2 outp outm vbn vbp lnta
xbias vdd 0 iref vbn vbp ibi ibq vcm bias

* fixed load: each output through 10 pF into 50 ohm
clp outp loadp 10p
rlp loadp 0 50 noisy=0
clm outm loadm 10p
rlm loadm 0 50 noisy=0

vhold rfp hold dc 0
rhold hold 0 1e12 noisy=0

* code pins, moved by alter
vrs rsgn 0 dc 0
vrb4 rb4 0 dc 0
vrb3 rb3 0 dc 0
vrb2 rb2 0 dc 0
vrb1 rb1 0 dc 0
vrb0 rb0 0 dc 0
vcs csgn 0 dc 0
vcb4 cb4 0 dc 0
vcb3 cb3 0 dc 0
vcb2 cb2 0 dc 0
vcb1 cb1 0 dc 0
vcb0 cb0 0 dc 0

.include nodesets.inc
