pitmix input match behind a pad, with the LO held at its crossing bias
.include spice/pitmix.spice
.include spice/wires.spice
.include benches/fixture.spice
.option num_threads=1

* 150 fF of pad and ESD capacitance at RF_IN, and the Lg of the pin table for it
.param code=7 rf_amp=0 rf_ac=1 lo_amp=0 iref_nominal=100u lg=6.5n
vdd vdd 0 {vdd}
cpad rf_in 0 150f

.control
set wr_singlescale
set wr_vecnames
ac lin 81 2.40e9 2.48e9
let s11 = db(2*v(rf_a)-1)
meas ac s11_worst max s11
echo "s11_db = $&s11_worst"
* the pad node's impedance over a wider sweep, for the Touchstone file
ac lin 121 2.2e9 2.7e9
let z_pin = v(rf_in)/i(llg)
wrdata pin_sweep.txt z_pin
.endc
.end
