pitmix_core input match, LO inputs held at a DC level
.option num_threads=1
.param f_rf=2.45e9 lg=8.5n ls=0.9n
.param r_lg={6.2832*f_rf*lg/10} r_ls={6.2832*f_rf*ls/10}

vdd vdd 0 {vdd}
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_a 50
llg rf_a rf_b {lg}
rlg rf_b rf_in {r_lg}
lls rf_ls ls_b {ls}
rls ls_b 0 {r_ls}

* both switches conduct with their gates at the bias, so the LO pins only need a level
vlo lo_dc 0 {vdd/2}
rlop lo_dc lob_p 1k
rlon lo_dc lob_n 1k

biref 0 iref i=100u*min(1, max(0, (v(vdd) - v(iref)) / 0.2))
rref iref 0 1meg
vtrim trim 0 0
rt0 trim trim0 1k
rt1 trim trim1 1k
rt2 vdd trim2 1k
rt3 trim trim3 1k
cifp if_p 0 1p
cifn if_n 0 1p

xdut rf_in rf_ls lob_p lob_n if_p if_n iref trim0 trim1 trim2 trim3 vdd 0 pitmix_core

.control
ac lin 81 2.40e9 2.48e9
let s11 = db(2*v(rf_a)-1)
meas ac s11_worst max s11
echo "s11_db = $&s11_worst"
.endc
.end
