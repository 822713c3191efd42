* second review case 1: cascode gate pulled down while the drive is present
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include classe_switch.spice
.include params.inc
.include stage.inc
vgc gc 0 pwl(0 1.8 {12*period} 1.8 {12*period + 2n} 0)
.options reltol=1e-3
.tran 2p {24*period}
.meas tran vds_hv_steady max par('v(d)-v(xdut.mid)') from={8*period} to={12*period}
.meas tran vds_hv_falling max par('v(d)-v(xdut.mid)') from={12*period} to={24*period}
.meas tran vds_lv_falling max v(xdut.mid) from={12*period} to={24*period}
.meas tran vd_falling max v(d) from={12*period} to={24*period}
.end
