* ==============================================================================
* stress_pmos_bench.sp   PMOS gate driver cell placed as xdut
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include stress_pmos_cell.spice

vdd vdd 0 1.2
ven en  0 1.2
xdut gc en vdd 0 gate_drive

.tran 1p 10p

.control
set wr_vecnames
set wr_singlescale
run
wrdata stress_pmos_bench.txt v(xdut.enb) v(en) v(vdd) v(gc) v(xdut.top)
.endc
.end
