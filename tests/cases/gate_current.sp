* classe_switch gate currents under a sine drive
* the switch gate is driven 0 V to 1.5 V as a resonated interstage would;
* the cascode gate is held by an ideal source, so i(vgc) is its whole
* displacement current; ideal feed and load stand in for the network

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include sizes.inc

.param period = 408.163p

vdd  vdd 0 1.2
vg   g   0 sin(0.75 0.75 2.45g)
vgc  gc  0 1.8
lfeed vdd d 6n
cblock d out 5p
rload out 0 30

xsw  mid g  0   0   sg13_lv_nmos w={sw_w} l={sw_l} ng={sw_ng}
xcas d   gc mid mid sg13_hv_nmos w={cas_w} l={cas_l} ng={cas_ng}

.options reltol=1e-3
.tran 2p {24*period}

.meas tran ig_rms  rms i(vg)  from={20*period} to={24*period}
.meas tran igc_rms rms i(vgc) from={20*period} to={24*period}
.meas tran vd_max  max v(d)   from={20*period} to={24*period}
.meas tran vd_min  min v(d)   from={20*period} to={24*period}

.control
run
.endc
.end
