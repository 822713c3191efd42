* ==============================================================================
* stress_pmos_sines.sp   one lv PMOS driven by ideal sines
* ==============================================================================

.lib cornerMOSlv.lib mos_tt

.param period = 408.163p

* source and body held apart, gate and drain in antiphase
vs  s 0 1.2
vb  b 0 1.5
vg  g 0 sin(0.5 0.5 {1/period})
vd  d 0 sin(0.7 0.4 {1/period} 0 0 180)

xm1 d g s b sg13_lv_pmos w=1u l=0.13u ng=1

.tran {period/200} {4*period} 0 {period/200}

.control
set wr_vecnames
set wr_singlescale
run
wrdata stress_pmos_sines.txt v(d) v(g) v(s) v(b)
.endc
.end
