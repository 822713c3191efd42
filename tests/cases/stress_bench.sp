* stress reader case, a bench that places the two-level cell as xdut
* ngspice must resolve every node name that the reader gives for this cell

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include stress_two_level.spice

vd  d  0 1.2
vg  g  0 0.6
vgc gc 0 1.8
xdut d g gc 0 stage

.tran 1p 10p

.control
set wr_vecnames
set wr_singlescale
run
wrdata stress_bench.txt v(xdut.x1.mid) v(g) v(d) v(gc) v(xdut.x2.mid) v(xdut.bias)
.endc
.end
