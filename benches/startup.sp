pitmix start-up from a VDD ramp with the LO running
.include benches/fixture.spice
.option num_threads=1
.param code=7 rf_amp=0 rf_ac=0 lo_amp=0.4
vdd vdd 0 pwl(0 0 10n 0 60n {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.xcore.xgm.g1) v(xdut.xcore.xpair.gp) v(xdut.xcore.xpair.gn) v(xdut.xcore.tail) v(xdut.lob_p)
tran 20p 1.2u 0 20p
wrdata startup.txt v(vdd) v(xdut.xcore.xgm.g1) v(xdut.xcore.xpair.gp) v(xdut.xcore.xpair.gn) v(xdut.xcore.tail) v(xdut.lob_p)
.endc
.end
