pitmix input match behind a pad, with the LO held at its crossing bias
.include spice/pitmix.spice
.include spice/wires.spice
.option num_threads=1

* 150 fF of pad and ESD capacitance at RF_IN, and the Lg of the pin table for it
.param f_rf=2.45e9 lg=6.5n ls=0.9n c_pad=150f
.param r_lg={6.2832*f_rf*lg/10} r_ls={6.2832*f_rf*ls/10}
vdd vdd 0 {vdd}

vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_a 50
llg rf_a rf_b {lg}
rlg rf_b rf_in {r_lg}
cpad rf_in 0 {c_pad}
lls rf_ls ls_b {ls}
rls ls_b 0 {r_ls}

* LO pins at rest, so both switches conduct at their crossing bias
rlop lo_p 0 50
rlon lo_n 0 50

biref 0 iref i=100u*min(1, max(0, (v(vdd) - v(iref)) / 0.2))
rref iref 0 1meg
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 0
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
cifp if_p 0 1p
cifn if_n 0 1p

xdut rf_in rf_ls lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 vdd 0 pitmix

.control
ac lin 81 2.40e9 2.48e9
let s11 = db(2*v(rf_a)-1)
meas ac s11_worst max s11
echo "s11_db = $&s11_worst"
.endc
.end
