pitmix_lobuf block bench: 50 ohm antiphase LO into the switch-pair gates, power, bias time constant and noise
.include corner.spice
.include cells.spice
.option num_threads=1
* keep sparse, KLU breaks .noise
.option sparse
.param flo=2.43g
.csparam vsupply={vdd}
.csparam lo_frequency={flo}

vsup vdd 0 {vdd}
vgnd vss 0 0

* lo sources
* ac 1 only marks vlop as the .noise input, no ac analysis is run
vlop srcp vss dc 0 ac 1 sin(0 0.4 {flo} 0 0 0)
vlon srcn vss dc 0 sin(0 0.4 {flo} 0 0 180)
rsrcp srcp lo_p 50
rsrcn srcn lo_n 50

xdut lo_p lo_n lob_p lob_n vdd vss pitmix_lobuf

* wire load
cwirep lob_p vss 10f
cwiren lob_n vss 10f
cwiregp gate_p vss 10f
cwiregn gate_n vss 10f

* switch pair gates
xccp lob_p gate_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mult=1
xccn lob_n gate_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mult=1
xrbp gate_p vlo vss sky130_fd_pr__res_high_po w=1.41 l=3.1 mult=1
xrbn gate_n vlo vss sky130_fd_pr__res_high_po w=1.41 l=3.1 mult=1
xm2 drain gate_p tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=432 nf=96 ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xm3 drain gate_n tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=432 nf=96 ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vlo vlo vss 1.02
vdrain drain vss 0.9
vtail tail vss 0.30

.control
set num_threads=1

* feedback resistance; the first stage is several unit instances, which ngspice's
* device probes cannot name, so its gate area is given in the schematic
op
let rbias_kohm = (@r.xdut.xrfbp.rhead[resistance] + @r.xdut.xrfbp.rbody[resistance]) / 1000
print rbias_kohm
let trip_point_v = v(xdut.in1_p)
let chain_rest_v = v(lob_p)
print trip_point_v
print chain_rest_v

* noise from the lo_p source, every stage at its trip point
noise v(lob_p) vlop lin 2 1meg $&lo_frequency 1
setplot noise1
let noise_1mhz_nv = onoise_spectrum[0]*1e9
let noise_2g43_nv = onoise_spectrum[1]*1e9
let feedback_noise = sqrt(onoise_r.xdut.xrfbp.rbody^2 + onoise_r.xdut.xrfbp.rhead^2)
let feedback_noise_1mhz_nv = feedback_noise[0]*1e9
let feedback_share_1mhz = (feedback_noise[0]/onoise_spectrum[0])^2
print noise_1mhz_nv
print noise_2g43_nv
print feedback_noise_1mhz_nv
print feedback_share_1mhz
if feedback_noise[0] = 0
  echo "error: the feedback resistor makes no noise in .noise"
  quit 1
end

* lo drive at the gates
save v(gate_p) v(gate_n) i(vsup)
tran 1p 10n 0 1p
let period = 1/lo_frequency
let window_start = 10n - 4*period
let vdiff = v(gate_p) - v(gate_n)
meas tran vdiff_max max vdiff from=8n to=10n
meas tran vdiff_min min vdiff from=8n to=10n
let lo_amp_v = (vdiff_max - vdiff_min)/2
print lo_amp_v

* crossing slope, mean of a rising and a falling crossing
let slope = deriv(vdiff)
meas tran t_rise when vdiff=0 rise=1 td=8n
meas tran t_fall when vdiff=0 fall=1 td=8n
meas tran s_rise find slope at=$&t_rise
meas tran s_fall find slope at=$&t_fall
let slope_v_per_ns = (s_rise - s_fall)/2*1e-9
print slope_v_per_ns

* duty and skew, each gate through its own mean over whole periods
meas tran mean_p avg v(gate_p) from=$&window_start to=10n
meas tran mean_n avg v(gate_n) from=$&window_start to=10n
meas tran rise_p when v(gate_p)=$&mean_p rise=1 td=8n
meas tran rise_n when v(gate_n)=$&mean_n rise=1 td=$&rise_p
meas tran fall_p when v(gate_p)=$&mean_p fall=1 td=$&rise_p
let duty_error_ps = (rise_n - rise_p - period/2)*1e12
let high_time_error_ps = (fall_p - rise_p - period/2)*1e12
print duty_error_ps
print high_time_error_ps

* supply power over four whole lo periods
meas tran supply_current avg i(vsup) from=$&window_start to=10n
let power_mw = -supply_current*vsupply*1e3
print power_mw
.endc

.end
