* second review case 5: output and supply power with and without wiring resistance
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include classe_switch.spice
.include params.inc
.include stage.inc
vgc gc 0 1.8
.options reltol=1e-3
.tran 2p {12*period}
.meas tran pout avg par('v(out)*v(out)/r_load') from={8*period} to={12*period}
.meas tran pdc  avg par('-v(vdd)*i(vdd)')       from={8*period} to={12*period}
.meas tran vd_peak max v(d)                     from={8*period} to={12*period}
.end
