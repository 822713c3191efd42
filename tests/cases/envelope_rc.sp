* envelope_rc: 2.45 GHz tone whose amplitude rises through an RC after EN
* Read by tests/test_envelope.py. EN rises at 8 periods and the amplitude at
* node a follows 0.8 V (1 - exp(-t / tau)) with tau = 1k * 6p = 6 ns, which
* enters 1 dB of 0.8 V at tau ln(1 / (1 - 10^(-1/20))) = 13.31 ns.

.param freq    = 2.45g
.param period  = {1/freq}
.param edge    = {8*period}
.param periods = 72

* enable and amplitude filter
ven   en   0    pulse(0 0.8 {edge} 1f 1f 1 2)
rflt  en   a    1k
cflt  a    0    6p

* tone into the load
bout  out  0    v = v(a) * sin(2 * pi * freq * time)
rload out  0    50

.tran {period/64} {periods*period} 0 {period/64}

.control
run
set wr_vecnames
set wr_singlescale
wrdata envelope_rc.txt v(out) v(a)
.endc
.end
