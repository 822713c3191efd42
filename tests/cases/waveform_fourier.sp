* waveform_fourier: two-tone source into 50 ohm, wrdata and ngspice fourier
* Read by tests/test_waveform.py. Hand figures at node in: fundamental 1 V peak
* (10 dBm into 50 ohm), second harmonic 0.1 V (-20 dBc), DC 0.25 V, power into
* the load 11.35 mW, supplies 12 mW (vdd) and 0.6 mW (vbias).

.param freq    = 2.45g
.param period  = {1/freq}
.param periods = 8
.csparam freq  = {freq}

* source, 50 ohm, load
vfund  s1    0    sin(0.5 2 {freq})
vharm  src   s1   sin(0 0.2 {2*freq})
rsrc   src   in   50
rload  in    0    50

* supplies
vdd    vdd   0    1.2
rdd    vdd   0    120
vbias  bias  0    0.6
rbias  bias  0    600

.tran {period/200} {periods*period} 0 {period/200}

.control
run
set wr_vecnames
set wr_singlescale
wrdata waveform_fourier.txt v(in) i(vfund) v(vdd) i(vdd) v(bias) i(vbias)
fourier $&freq v(in)
.endc
.end
