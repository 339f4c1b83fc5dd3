pitmix_bias block bench: bias voltages, replica current and start-up from a supply ramp
.include corner.spice
.include cells.spice
.option num_threads=1

vsup vdd 0 pwl(0 0 50n 0 100n {vdd})
iref 0 iref pwl(0 0 50n 0 100n 100u)
rref iref 0 1meg
xdut iref vg vlo vdd 0 pitmix_bias

* M1 and a switch at their bias, to read the mirrored current
xm1 tail vg 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=110 nf=22
vtail tail 0 0.33

.control
tran 1n 2u 0 1n
let vgate = v(vg)
meas tran vg_v find v(vg) at=2u
meas tran vlo_v find v(vlo) at=2u
meas tran i_m1 find i(vtail) at=2u
meas tran vlo_early find v(vlo) at=600n
let current = -i_m1 * 1000
let drift = abs(vlo_v - vlo_early) * 1000
echo "vg_v = $&vg_v"
echo "vlo_v = $&vlo_v"
echo "m1_current_ma = $&current"
echo "vlo_drift_after_500ns_mv = $&drift"
.endc
.end
