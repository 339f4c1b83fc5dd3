rc step and ac response in wrdata form
.option num_threads=1
.option interp
v1 in 0 pwl(0 0 10p 1) ac 1
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 5n
wrdata rc_step_tran.txt v(in) v(out)
ac dec 1 1e8 1e9
wrdata rc_step_ac.txt v(out)
.endc
.end
