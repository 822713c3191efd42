* stand-in output network and drive around the extracted classe_switch
* ideal feed, shunt, resonator and load; values set by the tuning run

.param period = 408.163p
.param edge   = 20p

vdd   vdd 0 {vdd_supply}
vg    g   0 pulse(0 1.5 0 {edge} {edge} {period/2 - edge} {period})
lfeed vdd d {l_feed}
cshunt d 0 {c_shunt}
l0    d  r1 {l_series}
c0    r1 out {c_series}
rload out 0 {r_load}

xdut d g gc 0 classe_switch
