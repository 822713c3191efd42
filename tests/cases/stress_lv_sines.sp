* one sg13_lv_nmos with its gate and drain driven by ideal sines
* gate and drain swing in antiphase, so v(g) - v(d) peaks at -1.45 V;
* source and body are held at 0; the run is a fixed 4 periods

.lib cornerMOSlv.lib mos_tt

.param period = 408.163p

vd  d 0 sin(0.7  0.6 {1/period})
vg  g 0 sin(0.45 0.6 {1/period} 0 0 180)

xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.tran {period/200} {4*period} 0 {period/200}

.control
set wr_vecnames
set wr_singlescale
run
wrdata stress_lv_sines.txt v(d) v(g)
.endc
.end
