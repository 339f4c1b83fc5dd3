pitmix_load block bench: drop, trim law, common mode, gate drive and IF bandwidth
.include corner.spice
.include cells.spice
.option num_threads=1
.csparam vsupply={vdd}

vsup vdd 0 {vdd}
vgnd vss 0 0

xdut if_p if_n trim0 trim1 trim2 trim3 vdd vss pitmix_load

* pair drains
* The two unit ac sinks in antiphase act as 1 A across the pins, so v(if_p, if_n) reads in ohms.
isinkp if_p vss dc 1.2m ac 1
isinkn if_n vss dc 1.2m ac 1 180
cpairp if_p vss 0.3p
cpairn if_n vss 0.3p

* next stage
cloadp if_p vss 1p
cloadn if_n vss 1p

* trim register
vtrim0 drive0 vss 0
vtrim1 drive1 vss 0
vtrim2 drive2 vss 0
vtrim3 drive3 vss 0
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k

.control
set num_threads=1
let zt = vector(16)
let zlow = vector(16)
let vcm = vector(16)
let vgs = vector(4)

* code sweep
let code = 0
while code < 16
  let level0 = (code - 2*floor(code/2))*vsupply
  let level1 = (floor(code/2) - 2*floor(code/4))*vsupply
  let level2 = (floor(code/4) - 2*floor(code/8))*vsupply
  let level3 = floor(code/8)*vsupply
  alter vtrim0 dc = level0
  alter vtrim1 dc = level1
  alter vtrim2 dc = level2
  alter vtrim3 dc = level3
  op
  let vcm[code] = (v(if_p) + v(if_n))/2
  if code = 15
    let vgs[0] = @m.xdut.xms0.msky130_fd_pr__nfet_01v8[vgs]
    let vgs[1] = @m.xdut.xms1.msky130_fd_pr__nfet_01v8[vgs]
    let vgs[2] = @m.xdut.xms2.msky130_fd_pr__nfet_01v8[vgs]
    let vgs[3] = @m.xdut.xms3.msky130_fd_pr__nfet_01v8[vgs]
  end
  destroy all
  ac lin 1 1meg 1meg
  let zlow[code] = mag(v(if_p) - v(if_n))
  destroy all
  ac lin 1 20meg 20meg
  let zt[code] = mag(v(if_p) - v(if_n))
  destroy all
  let code = code + 1
end

* trim law
let code = 0
let step_max = 0
while code < 16
  let gain = 20*log10(zt[code]/zt[7])
  echo "gain_c$&code = $&gain"
  if code > 0
    let step = 20*log10(zt[code - 1]/zt[code])
    if step > step_max
      let step_max = step
    end
    * shunt per LSB over the fixed load, read at 1 MHz where the IF pole drops out
    let shunt_x = (zlow[0]/zlow[code] - 1)/code
    echo "shunt_x_c$&code = $&shunt_x"
  end
  let code = code + 1
end
let range_up = 20*log10(zt[0]/zt[7])
let range_down = 20*log10(zt[7]/zt[15])
echo "step_max_db = $&step_max"
echo "range_up_db = $&range_up"
echo "range_down_db = $&range_down"

* law error at 1 MHz against x = 0.050
let law_error5 = 20*log10(zlow[5]/zlow[0]) + 20*log10(1 + 5*0.05)
let law_error7 = 20*log10(zlow[7]/zlow[0]) + 20*log10(1 + 7*0.05)
echo "law_err_c5_db = $&law_error5"
echo "law_err_c7_db = $&law_error7"

* common mode and gate drive
let drop = vsupply - vcm[7]
let cm_shift = 1000*(vecmax(vcm) - vecmin(vcm))
let cm_low = vecmin(vcm)
let gate_drive = vecmin(vgs)
let zt_default = zt[7]
echo "drop_v = $&drop"
echo "cm_shift_mv = $&cm_shift"
echo "vcm_min_v = $&cm_low"
echo "gate_drive_v = $&gate_drive"
echo "zt_c7_ohm = $&zt_default"

* bandwidth at code 0000
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
ac dec 50 1meg 2g
let zdb = db(v(if_p) - v(if_n))
let edge = zdb[0] - 3
meas ac bw_hz when zdb = $&edge fall = 1
let bw = bw_hz/1e6
echo "bw_mhz = $&bw"
.endc
.end
