* classe_switch cost per period: extracted cell switching at 2.45 GHz
* ideal feed, block and load stand in for the network of the stage

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerDIO.lib dio_tt
.include classe_switch.spice
.include periods.inc

.param period = 408.163p
.param edge   = 20p

vdd  vdd 0 1.2
vg   g   0 pulse(0 1.5 0 {edge} {edge} {period/2 - edge} {period})
vgc  gc  0 1.8
lfeed vdd d 6n
cblock d out 5p
rload out 0 30

xdut d g gc 0 classe_switch

.options reltol=1e-3
.tran 2p {periods*period}

.control
run
meas tran vd_peak max v(d)
meas tran idd_avg avg i(vdd)
echo "cost_periods = $&periods"
.endc
.end
