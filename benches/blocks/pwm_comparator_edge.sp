blk_pwm_comparator_edge: 20 mV overdrive at both ends of the input range

* ------------------------------------------------------------------------------
* Supply and timing
* ------------------------------------------------------------------------------
* The carrier period follows VDD, so the slope stays 0.43 V/us at every corner.
.param period    = {2.5u * vdd / 1.8}
.param start     = 2u
.param overdrive = 0.02
.param vlow      = {0.35 * vdd}
.param vhigh     = {0.65 * vdd}

Vsupply vsupply 0   {vdd}
Rsupply vsupply vdd 1
Cdecap  vdd     0   1u

Vsense_low  vdd vdd_low  0
Vsense_high vdd vdd_high 0

Von on 0 PULSE(0 {vdd} 1u 20n 20n 1 2)

Vcarrier carrier 0 PULSE({vlow} {vhigh} {start} {period/2} {period/2} 1p {period})

* ------------------------------------------------------------------------------
* Low end: INP at 0.35 VDD + 20 mV, the PMOS pair alone
* ------------------------------------------------------------------------------
Rcar_low  carrier inm_low 1k
Vint_low  int_low 0 {vlow + overdrive}
Rint_low  int_low inp_low 5k
Ibias_low ib_low 0 PULSE(0 5u 1u 20n 20n 1 2)
Xlow inp_low inm_low out_low ib_low on vdd_low 0 rd_pwm_comparator
Cload_low out_low 0 20f

* ------------------------------------------------------------------------------
* High end: INP at 0.65 VDD - 20 mV, the NMOS pair alone
* ------------------------------------------------------------------------------
Rcar_high  carrier inm_high 1k
Vint_high  int_high 0 {vhigh - overdrive}
Rint_high  int_high inp_high 5k
Ibias_high ib_high 0 PULSE(0 5u 1u 20n 20n 1 2)
Xhigh inp_high inm_high out_high ib_high on vdd_high 0 rd_pwm_comparator
Cload_high out_high 0 20f

.control
set num_threads=1
save v(vdd) v(inp_low) v(inm_low) v(out_low) v(inp_high) v(inm_high) v(out_high)
+ v(xlow.ntail) v(xlow.ptail) v(xhigh.ntail) v(xhigh.ptail) i(vsense_low) i(vsense_high)
tran 0.2n 11u 0 0.5n
let supply = v(vdd)[0]
let period = 2.5e-6 * supply / 1.8
let half = supply / 2
let tpeak = 2e-6 + period
let tvalley = 2e-6 + 1.5 * period
let difference_low = v(inp_low) - v(inm_low)
let difference_high = v(inp_high) - v(inm_high)

* low end: OUT rises at the valley, then falls
meas tran in_rise_low when difference_low=0 rise=1 from=$&tvalley
meas tran in_fall_low when difference_low=0 fall=1 from=$&tvalley
meas tran out_rise_low when v(out_low)=$&half rise=1 from=$&tvalley
meas tran out_fall_low when v(out_low)=$&half fall=1 from=$&tvalley
let low_delay_rise_ns = 1e9 * (out_rise_low - in_rise_low)
let low_delay_fall_ns = 1e9 * (out_fall_low - in_fall_low)
let low_width_ns = 1e9 * (out_fall_low - out_rise_low)
let low_ideal_width_ns = 1e9 * (in_fall_low - in_rise_low)
let low_width_error_ns = low_width_ns - low_ideal_width_ns
echo "low_delay_rise_ns = $&low_delay_rise_ns"
echo "low_delay_fall_ns = $&low_delay_fall_ns"
echo "low_width_ns = $&low_width_ns"
echo "low_ideal_width_ns = $&low_ideal_width_ns"
echo "low_width_error_ns = $&low_width_error_ns"

* high end: OUT falls at the tip, then rises
meas tran in_fall_high when difference_high=0 fall=1 from=$&tpeak
meas tran in_rise_high when difference_high=0 rise=1 from=$&tpeak
meas tran out_fall_high when v(out_high)=$&half fall=1 from=$&tpeak
meas tran out_rise_high when v(out_high)=$&half rise=1 from=$&tpeak
let high_delay_fall_ns = 1e9 * (out_fall_high - in_fall_high)
let high_delay_rise_ns = 1e9 * (out_rise_high - in_rise_high)
let high_width_ns = 1e9 * (out_rise_high - out_fall_high)
let high_ideal_width_ns = 1e9 * (in_rise_high - in_fall_high)
let high_width_error_ns = high_width_ns - high_ideal_width_ns
echo "high_delay_fall_ns = $&high_delay_fall_ns"
echo "high_delay_rise_ns = $&high_delay_rise_ns"
echo "high_width_ns = $&high_width_ns"
echo "high_ideal_width_ns = $&high_ideal_width_ns"
echo "high_width_error_ns = $&high_width_error_ns"

* Tail headroom at the crossing shows which pair conducts. A tail with under
* about 100 mV across it is in triode and starves its pair.
meas tran ntail_low find v(xlow.ntail) at=$&in_rise_low
meas tran ptail_low find v(xlow.ptail) at=$&in_rise_low
meas tran ntail_high find v(xhigh.ntail) at=$&in_fall_high
meas tran ptail_high find v(xhigh.ptail) at=$&in_fall_high
let low_ntail_vds_mv = 1e3 * ntail_low
let low_ptail_vsd_mv = 1e3 * (supply - ptail_low)
let high_ntail_vds_mv = 1e3 * ntail_high
let high_ptail_vsd_mv = 1e3 * (supply - ptail_high)
echo "low_ntail_vds_mv = $&low_ntail_vds_mv"
echo "low_ptail_vsd_mv = $&low_ptail_vsd_mv"
echo "high_ntail_vds_mv = $&high_ntail_vds_mv"
echo "high_ptail_vsd_mv = $&high_ptail_vsd_mv"
.endc

.end
