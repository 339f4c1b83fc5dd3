pitmix supply power with the LO and the RF tone running
.include spice/pitmix.spice
.include spice/wires.spice
.include benches/fixture.spice
.option num_threads=1
.param code=7 rf_amp=6.32456m rf_ac=0 lo_amp=0.4 iref_nominal=100u lg=8.5n
vdd vdd 0 {vdd}

* 40 LO periods after 10 ns of settling
.control
save i(vdd) v(vdd) v(iref)
tran 10p 27n 0 10p
meas tran idd avg i(vdd) from=10n to=26.46091n
meas tran vsupply avg v(vdd) from=10n to=26.46091n
let power = (100e-6 - idd) * vsupply * 1000
echo "power_mw = $&power"
.endc
.end
