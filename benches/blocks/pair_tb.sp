pitmix_pair block bench: both switches at the LO crossing
.include corner.spice
.include cells.spice
.option num_threads=1

vsup vdd 0 {vdd}
iref 0 iref 100u
xbias iref vg vlo vdd 0 pitmix_bias

* M1's current into the common source, the load's DC drop on each side
itail tail 0 2.4m
rlp vdd if_p 720
rln vdd if_n 720
* LO pins at rest, so both gates sit at VLO as at the crossing
rlop lob_p 0 1k
rlon lob_n 0 1k
xdut tail lob_p lob_n vlo if_p if_n 0 pitmix_pair

.control
op
let margin_p = v(if_p) - v(tail) - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let margin_n = v(if_n) - v(tail) - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let vtail = v(tail)
let vbias = v(vlo)
let ifcm = (v(if_p) + v(if_n)) / 2
echo "vlo_v = $&vbias"
echo "tail_v = $&vtail"
echo "if_cm_v = $&ifcm"
echo "m2_margin_v = $&margin_p"
echo "m3_margin_v = $&margin_n"
.endc
.end
