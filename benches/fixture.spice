* the macro on its board: 50 ohm RF and LO sources, Lg and Ls with a Q of 10,
* IREF with its 1 Mohm, TRIM through 1 kohm, 1 pF of next stage on each IF pin
* the including deck sets code, rf_amp (open-circuit peak), rf_ac, lo_amp,
* iref_nominal and lg (8.5 nH for the bare pin, 6.5 nH behind a pad), and drives vdd

.param f_rf=2.45e9 f_lo=2.43e9 f_if=20e6
.param ls=0.9n
.param r_lg={6.2832*f_rf*lg/10} r_ls={6.2832*f_rf*ls/10}

vrf rf_src 0 dc 0 ac {rf_ac} sin(0 {rf_amp} {f_rf})
rrf rf_src rf_a 50
llg rf_a rf_b {lg}
rlg rf_b rf_in {r_lg}
lls rf_ls ls_b {ls}
rls ls_b 0 {r_ls}

* lo_phase_error moves LO_N off antiphase, in degrees
.param lo_phase_error=0
vlop lo_p_src 0 sin(0 {lo_amp} {f_lo} 0 0 0)
vlon lo_n_src 0 sin(0 {lo_amp} {f_lo} 0 0 {180 + lo_phase_error})
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* the reference generator runs from vdd, so its output cannot rise above it
biref 0 iref i=iref_nominal*min(1, max(0, (v(vdd) - v(iref)) / 0.2))
rref iref 0 1meg

* trim code bits at CMOS levels of the supply
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
bt0 t0 0 v={bit0}*v(vdd)
bt1 t1 0 v={bit1}*v(vdd)
bt2 t2 0 v={bit2}*v(vdd)
bt3 t3 0 v={bit3}*v(vdd)
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k

cifp if_p 0 1p
cifn if_n 0 1p

xdut rf_in rf_ls lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 vdd 0 pitmix
