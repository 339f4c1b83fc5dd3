* the macro on the production tester's load board: 50 ohm RF and LO sources, the RF match
* to the pad of RF_IN (1.36 pF across the source, Lg 8.42 nH, 150 fF of pad and ESD
* capacitance, Ls 0.9 nH, Q of 10), IREF with its 1 Mohm, TRIM through 1 kohm, and each IF
* pin through its pad into the tester's 10 pF probe
* the including deck sets code, rf_amp (open-circuit peak), lo_amp, f_rf, f_lo and
* iref_nominal, and drives vdd

* The match presents the application's source (50 ohm and 8.5 nH with a Q of 10, 63.1 +
* j130.9 ohm at 2.45 GHz) to the pin behind its pad, so that the tester's RF path differs
* from the application's by a fixed 0.87 dB whatever the part's input impedance.
.param lg=8.42n ls=0.9n cs=1.36p f_q=2.45e9
.param r_lg={6.2832*f_q*lg/10} r_ls={6.2832*f_q*ls/10}

vrf rf_src 0 dc 0 sin(0 {rf_amp} {f_rf})
rrf rf_src rf_a 50
cmatch rf_a 0 {cs}
llg rf_a rf_b {lg}
rlg rf_b rf_in {r_lg}
cpad_rf rf_in 0 150f
lls rf_ls ls_b {ls}
rls ls_b 0 {r_ls}

vlop lo_p_src 0 sin(0 {lo_amp} {f_lo} 0 0 0)
vlon lo_n_src 0 sin(0 {lo_amp} {f_lo} 0 0 180)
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

* IF pads and the tester's probes
cpad_ifp if_p 0 150f
cpad_ifn if_n 0 150f
cprobe_p if_p 0 10p
cprobe_n if_n 0 10p

xdut rf_in rf_ls lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 vdd 0 pitmix
