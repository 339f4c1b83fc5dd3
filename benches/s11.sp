pitmix input match with the LO held at its crossing bias
.include spice/pitmix.spice
.include spice/wires.spice
.include benches/fixture.spice
.option num_threads=1
.param code=7 rf_amp=0 rf_ac=1 lo_amp=0 iref_nominal=100u lg=8.5n
vdd vdd 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
ac lin 81 2.40e9 2.48e9
let s11 = db(2*v(rf_a)-1)
meas ac s11_worst max s11
echo "s11_db = $&s11_worst"
* the pin's own impedance over a wider sweep, for the Touchstone file and the datasheet's plot
ac lin 121 2.2e9 2.7e9
let z_pin = v(rf_in)/i(llg)
wrdata pin_sweep.txt z_pin
.endc
.end
