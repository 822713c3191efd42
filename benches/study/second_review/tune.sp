* second review cases: tuning of the stand-in network
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include classe_switch.spice
.include params.inc
.include stage.inc
vgc gc 0 1.8
.options reltol=1e-3
.tran 2p {16*period}
.meas tran vd_peak   max v(d)        from={12*period} to={16*period}
.meas tran vmid_peak max v(xdut.mid) from={12*period} to={16*period}
.meas tran vds_hv    max par('v(d)-v(xdut.mid)') from={12*period} to={16*period}
.meas tran pout      avg par('v(out)*v(out)/r_load') from={12*period} to={16*period}
.meas tran idd       avg i(vdd)      from={12*period} to={16*period}
.end
