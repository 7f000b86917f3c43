port: the antenna port's source impedance and the NF of a plain 50 ohm load at 1.2 GHz
* self-checks of the benches' antenna port and NF arithmetic. NF is taken as in the nf bench: the
* antenna resistor made noiseless, F = 1 + added noise over that of 50 ohm at 290 K. the load is at the
* corner's temperature, so port_nf_db = 10 log(1 + T / 290 K); port_nf_290_db scales its noise to 290 K
* and must read 3.01 dB at every corner.
.include antenna.inc
rload rfin 0 50
itest 0 rfin dc 0 ac 0
.control
op
let kelvin = @rload[temp] + 273.15
alter vdes acmag=1
alter rant noisy=0
noise v(rfin) vdes lin 1 1.2g 1.2g
let added = inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let port_nf_db = 10 * log10(1 + added)
let port_nf_290_db = 10 * log10(1 + added * 290 / kelvin)
print port_nf_db port_nf_290_db
alter vdes acmag=0
alter itest acmag=1
ac lin 1 1.2g 1.2g
let zport = 1 / (1 / v(rfin) - 1 / 50)
let port_r_ohm = real(zport)
let port_x_ohm = imag(zport)
print port_r_ohm port_x_ohm
* ngspice time of the bench
rusage time
.endc
.end
