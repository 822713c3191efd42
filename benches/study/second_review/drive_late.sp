* second review case 3: drive with the cascode gate not yet lifted
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include classe_switch.spice
.include params.inc
.include stage.inc
vgc gc 0 {vgc_dc}
.options reltol=1e-3
.tran 2p {16*period}
.meas tran vds_hv max par('v(d)-v(xdut.mid)') from={4*period} to={16*period}
.meas tran vmid_peak max v(xdut.mid) from={4*period} to={16*period}
.meas tran vd_peak max v(d) from={4*period} to={16*period}
.end
