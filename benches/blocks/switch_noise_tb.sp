switch flicker density at the LO crossing bias
.include corner.spice
.include cells.spice
.option num_threads=1

* one switch of the pair at half the tail current, drain held by a quiet source
vd dd 0 0.9
rd dd d 100
vg g 0 dc 1.0 ac 1
is s 0 1.15m
cs s 0 1
xm d g s 0 sky130_fd_pr__nfet_01v8 L=0.2 W=345.6 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
op
print v(s)
noise v(d) vg dec 10 1e5 1e8
setplot noise1
let vin = inoise_spectrum
* ten points a decade from 100 kHz: index 10 is 1 MHz, index 20 is 10 MHz
let nv1 = vin[10] * 1e9
let nv10 = vin[20] * 1e9
let f1 = frequency[10]
echo "frequency_check_hz = $&f1"
echo "switch_noise_1mhz_nv = $&nv1"
echo "switch_noise_10mhz_nv = $&nv10"
echo "gate_area_um2 = 69.1"
.endc
.end
