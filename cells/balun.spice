* balun: lumped three-winding transformer, ideal l and k (the kit has no inductor model for ngspice)

.subckt balun p pg sn1 sn2 snc sp1 sp2 spc
Lp p xp 5.5n                  $ primary: ~1.5:1 on 2.47n secondaries; its shunt l absorbs ~0.4 pf of trimmed canceller c (9.5n left s11 -7.7 db, nf 5.5 db)
Rp xp pg 4.15                 $ q 10 at 1.2 ghz: w l / 10; the smaller l also cuts this loss (7.16 ohm at 9.5n)
Ln1 sn1 xn1 0.65n             $ n half: whole winding 2 lh (1 + 0.9) = 2.47n; 0.6-1.1n swept: nf falls, s11 rises with l, 0.65n keeps s11 < -10 db at trimmed codes
Rn1 xn1 snc 0.93              $ half of the n winding's q-10 loss: w 2.47n / 10 = 1.86 ohm
Ln2 snc xn2 0.65n             $ as ln1
Rn2 xn2 sn2 0.93              $ as rn1
Lq1 sp1 xq1 0.65n             $ p half, as the n winding
Rq1 xq1 spc 0.93              $ as rn1
Lq2 spc xq2 0.65n             $ as lq1
Rq2 xq2 sp2 0.93              $ as rn1
Kn Ln1 Ln2 0.9                $ halves of one spiral, tightly coupled
Kq Lq1 Lq2 0.9                $ as kn
* dots at p, sn1 and sp1
Kp1 Lp Ln1 0.6818             $ 0.7 sqrt((1 + 0.9) / 2): whole secondary at k = 0.7
Kp2 Lp Ln2 0.6818             $ as kp1
Kp3 Lp Lq1 0.6818             $ as kp1
Kp4 Lp Lq2 0.6818             $ as kp1
Ks1 Ln1 Lq1 0.475             $ 0.5 (1 + 0.9) / 2: whole secondaries at k = 0.5
Ks2 Ln1 Lq2 0.475             $ as ks1
Ks3 Ln2 Lq1 0.475             $ as ks1
Ks4 Ln2 Lq2 0.475             $ as ks1
.ends balun
