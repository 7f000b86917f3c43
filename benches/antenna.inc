* antenna port, coupling network and replica of the benches
* one noisy 50 ohm at rfin (NF is referred to it at 290 K by the benches, not at the corner's temperature);
* its series EMF is the desired tone plus a copy of the coupling network's output EMF (the leakage).
* the replica is a differential source behind 2 x 50 ohm, +6 dBm available (1.78 V peak open circuit).
* "TX off" zeroes vtx and the replica, keeping every resistor.
.include coupling.inc

* tones of the transient benches (all off unless a deck sets them)
.param des_amp=0 des_hz=1.21e9 tx_amp=0 tx_deg=0 rep_amp=0 tx_hz=1.1e9

vdes emf0 0 dc 0 ac 0 sin(0 {des_amp} {des_hz} 0 0 0)
eleak emf1 emf0 nout 0 2
rant emf1 rfin 50

vtx txs 0 dc 0 ac 0 sin(0 {tx_amp} {tx_hz} 0 0 {tx_deg})
rtx txs nin 50 noisy=0
xnet nin nout coupling_net
rterm nout 0 50 noisy=0

vrepp repp 0 dc 0 ac 0.89 0 sin(0 {rep_amp} {tx_hz} 0 0 0)
vrepm repm 0 dc 0 ac 0.89 180 sin(0 {rep_amp} {tx_hz} 0 0 180)
rrepp repp txp 50 noisy=0
rrepm repm txm 50 noisy=0
