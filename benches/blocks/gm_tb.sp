pitmix_gm block bench: M1's operating point and the input match
.include corner.spice
.include cells.spice
.option num_threads=1
.param f_rf=2.45e9 lg=8.5n ls=0.9n

vsup vdd 0 {vdd}
iref 0 iref 100u
xbias iref vg vlo vdd 0 pitmix_bias

* the pair's common source held at its operating point, through an ammeter
vtail tail_src 0 0.33
vmeter tail_src tail 0
xdut rf_in rf_ls tail vg 0 pitmix_gm

vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_a 50
llg rf_a rf_b {lg}
rlg rf_b rf_in {6.2832*f_rf*lg/10}
lls rf_ls ls_b {ls}
rls ls_b 0 {6.2832*f_rf*ls/10}

.control
op
let current = i(vmeter) * 1000
let margin = v(tail) - v(rf_ls) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let gm = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] * 1000
echo "m1_current_ma = $&current"
echo "m1_gm_ms = $&gm"
echo "m1_margin_v = $&margin"
ac lin 81 2.40e9 2.48e9
let s11 = db(2*v(rf_a)-1)
meas ac s11_worst max s11
echo "s11_db = $&s11_worst"
.endc
.end
