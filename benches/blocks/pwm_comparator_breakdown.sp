blk_pwm_comparator_breakdown: input offset of each device's threshold mismatch

* ------------------------------------------------------------------------------
* Supply, bias and inputs
* ------------------------------------------------------------------------------
* The same operating point as the offset testbench: INM at VDD/2, INP swept
* across it, offset where OUT passes VDD/2.
Vsupply vdd 0 {vdd}
Von     on  0 {vdd}
Ibias   ib  0 5u
Vinm    inm 0 {vdd / 2}
Vdelta  inp inm 0
Xdut    inp inm out ib on vdd 0 rd_pwm_comparator
Cload   out 0 20f

* ------------------------------------------------------------------------------
* Mismatch coefficients of the kit
* ------------------------------------------------------------------------------
* The kit draws its mismatch as one threshold shift a device (delvto), with a
* sigma of coefficient / sqrt(W L), W and L in um. These sources carry the
* kit's own coefficients into the control block.
Vcoef_nfet_01v8_lvt coef_nfet_01v8_lvt 0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt}
Vcoef_pfet_01v8_lvt coef_pfet_01v8_lvt 0 {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt}
Vcoef_nfet_01v8     coef_nfet_01v8     0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8}
Vcoef_pfet_01v8     coef_pfet_01v8     0 {sw_mm_vth0_sky130_fd_pr__pfet_01v8}

.control
set num_threads=1
save v(out) v(vdd) v(coef_nfet_01v8_lvt) v(coef_pfet_01v8_lvt) v(coef_nfet_01v8) v(coef_pfet_01v8)
op
let value = v(coef_nfet_01v8_lvt)
set coef_nfet_01v8_lvt = $&value
let value = v(coef_pfet_01v8_lvt)
set coef_pfet_01v8_lvt = $&value
let value = v(coef_nfet_01v8)
set coef_nfet_01v8 = $&value
let value = v(coef_pfet_01v8)
set coef_pfet_01v8 = $&value

* Each sweep makes a new plot, so totals are kept in variables. A failed
* measure keeps its old value, so every trip starts at 1 V and a trip left
* there counts as missed.
set sum_squares = 0
set devices = 0
set missed = 0
set suffix = _mv

* nominal offset
dc Vdelta -0.02 0.02 0.04m
let half = v(vdd)[0] / 2
let trip = 1
meas dc trip when v(out)=$&half rise=1
let nominal_mv = 1e3 * trip
let count = abs(trip) gt 0.5
set missed = $&count
echo "nominal_mv = $&nominal_mv"

* Each device's threshold moves by plus and minus its own sigma while every
* other device stays nominal. Half the offset difference is its contribution
* at one sigma. The root sum of squares is compared with the mismatch run.

* NMOS lvt devices
set coef = $coef_nfet_01v8_lvt
set width = .msky130_fd_pr__nfet_01v8_lvt[w]
set length = .msky130_fd_pr__nfet_01v8_lvt[l]
set delvto = .msky130_fd_pr__nfet_01v8_lvt[delvto]
foreach device xminn_p xminn_m xmloadn_p xmloadn_m xmturnn_d xmturnn xmdown_m xmdown_p xmntail xmnbias xminv1n
  let size = 1e12 * @m.xdut.$device$width * @m.xdut.$device$length
  let shift = $coef / sqrt(size)
  set shift = $&shift
  let start = @m.xdut.$device$delvto
  set start = $&start
  let moved = start + shift
  alter @m.xdut.$device$delvto = $&moved
  dc Vdelta -0.02 0.02 0.04m
  let half = v(vdd)[0] / 2
  let trip_up = 1
  meas dc trip_up when v(out)=$&half rise=1
  set trip_up = $&trip_up
  let moved = $start - $shift
  alter @m.xdut.$device$delvto = $&moved
  dc Vdelta -0.02 0.02 0.04m
  let half = v(vdd)[0] / 2
  let trip_down = 1
  meas dc trip_down when v(out)=$&half rise=1
  alter @m.xdut.$device$delvto = $start
  let part_mv = 1e3 * abs($trip_up - trip_down) / 2
  let total = $sum_squares + part_mv * part_mv
  set sum_squares = $&total
  let count = $devices + 1
  set devices = $&count
  let count = $missed + (abs($trip_up) gt 0.5) + (abs(trip_down) gt 0.5)
  set missed = $&count
  echo $device$suffix = $&part_mv
end

* PMOS lvt devices
set coef = $coef_pfet_01v8_lvt
set width = .msky130_fd_pr__pfet_01v8_lvt[w]
set length = .msky130_fd_pr__pfet_01v8_lvt[l]
set delvto = .msky130_fd_pr__pfet_01v8_lvt[delvto]
foreach device xminp_p xminp_m xmloadp_p xmloadp_m xmturnp xmturnp_d xmup_p xmup_m xmptail xmbias xmnfeed xminv1p
  let size = 1e12 * @m.xdut.$device$width * @m.xdut.$device$length
  let shift = $coef / sqrt(size)
  set shift = $&shift
  let start = @m.xdut.$device$delvto
  set start = $&start
  let moved = start + shift
  alter @m.xdut.$device$delvto = $&moved
  dc Vdelta -0.02 0.02 0.04m
  let half = v(vdd)[0] / 2
  let trip_up = 1
  meas dc trip_up when v(out)=$&half rise=1
  set trip_up = $&trip_up
  let moved = $start - $shift
  alter @m.xdut.$device$delvto = $&moved
  dc Vdelta -0.02 0.02 0.04m
  let half = v(vdd)[0] / 2
  let trip_down = 1
  meas dc trip_down when v(out)=$&half rise=1
  alter @m.xdut.$device$delvto = $start
  let part_mv = 1e3 * abs($trip_up - trip_down) / 2
  let total = $sum_squares + part_mv * part_mv
  set sum_squares = $&total
  let count = $devices + 1
  set devices = $&count
  let count = $missed + (abs($trip_up) gt 0.5) + (abs(trip_down) gt 0.5)
  set missed = $&count
  echo $device$suffix = $&part_mv
end

* NMOS devices
set coef = $coef_nfet_01v8
set width = .msky130_fd_pr__nfet_01v8[w]
set length = .msky130_fd_pr__nfet_01v8[l]
set delvto = .msky130_fd_pr__nfet_01v8[delvto]
foreach device xminv2n
  let size = 1e12 * @m.xdut.$device$width * @m.xdut.$device$length
  let shift = $coef / sqrt(size)
  set shift = $&shift
  let start = @m.xdut.$device$delvto
  set start = $&start
  let moved = start + shift
  alter @m.xdut.$device$delvto = $&moved
  dc Vdelta -0.02 0.02 0.04m
  let half = v(vdd)[0] / 2
  let trip_up = 1
  meas dc trip_up when v(out)=$&half rise=1
  set trip_up = $&trip_up
  let moved = $start - $shift
  alter @m.xdut.$device$delvto = $&moved
  dc Vdelta -0.02 0.02 0.04m
  let half = v(vdd)[0] / 2
  let trip_down = 1
  meas dc trip_down when v(out)=$&half rise=1
  alter @m.xdut.$device$delvto = $start
  let part_mv = 1e3 * abs($trip_up - trip_down) / 2
  let total = $sum_squares + part_mv * part_mv
  set sum_squares = $&total
  let count = $devices + 1
  set devices = $&count
  let count = $missed + (abs($trip_up) gt 0.5) + (abs(trip_down) gt 0.5)
  set missed = $&count
  echo $device$suffix = $&part_mv
end

* PMOS devices
set coef = $coef_pfet_01v8
set width = .msky130_fd_pr__pfet_01v8[w]
set length = .msky130_fd_pr__pfet_01v8[l]
set delvto = .msky130_fd_pr__pfet_01v8[delvto]
foreach device xminv2p
  let size = 1e12 * @m.xdut.$device$width * @m.xdut.$device$length
  let shift = $coef / sqrt(size)
  set shift = $&shift
  let start = @m.xdut.$device$delvto
  set start = $&start
  let moved = start + shift
  alter @m.xdut.$device$delvto = $&moved
  dc Vdelta -0.02 0.02 0.04m
  let half = v(vdd)[0] / 2
  let trip_up = 1
  meas dc trip_up when v(out)=$&half rise=1
  set trip_up = $&trip_up
  let moved = $start - $shift
  alter @m.xdut.$device$delvto = $&moved
  dc Vdelta -0.02 0.02 0.04m
  let half = v(vdd)[0] / 2
  let trip_down = 1
  meas dc trip_down when v(out)=$&half rise=1
  alter @m.xdut.$device$delvto = $start
  let part_mv = 1e3 * abs($trip_up - trip_down) / 2
  let total = $sum_squares + part_mv * part_mv
  set sum_squares = $&total
  let count = $devices + 1
  set devices = $&count
  let count = $missed + (abs($trip_up) gt 0.5) + (abs(trip_down) gt 0.5)
  set missed = $&count
  echo $device$suffix = $&part_mv
end

let rss_mv = sqrt($sum_squares)
echo "devices = $devices"
echo "missed_measures = $missed"
if $missed = 0
  echo "rss_mv = $&rss_mv"
end
.endc

.end
