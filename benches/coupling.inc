* coupling network: lossless 12-section LC ladder, 50 ohm both ends, 2.0 ns of group delay at 1.1 GHz
* (cut-off 2.2 GHz, 0.01 dB of ripple and 1.98 to 2.02 ns over 1.08 to 1.12 GHz)
.subckt coupling_net a b
c0 a 0 1.4343p
l1 a n1 7.1713n
c1 n1 0 2.8685p
l2 n1 n2 7.1713n
c2 n2 0 2.8685p
l3 n2 n3 7.1713n
c3 n3 0 2.8685p
l4 n3 n4 7.1713n
c4 n4 0 2.8685p
l5 n4 n5 7.1713n
c5 n5 0 2.8685p
l6 n5 n6 7.1713n
c6 n6 0 2.8685p
l7 n6 n7 7.1713n
c7 n7 0 2.8685p
l8 n7 n8 7.1713n
c8 n8 0 2.8685p
l9 n8 n9 7.1713n
c9 n9 0 2.8685p
l10 n9 n10 7.1713n
c10 n10 0 2.8685p
l11 n10 n11 7.1713n
c11 n11 0 2.8685p
l12 n11 b 7.1713n
c12 b 0 1.4343p
.ends coupling_net
