blk_pwm_comparator: delay and pulse width at 20 mV overdrive

* ------------------------------------------------------------------------------
* Supply and timing
* ------------------------------------------------------------------------------
* The carrier period follows VDD, so the slope stays 0.43 V/us at every corner.
.param period   = {2.5u * vdd / 1.8}
.param start    = 2u
.param overdrive = 0.02
.param vlow     = {0.35 * vdd}
.param vhigh    = {0.65 * vdd}

Vsupply vsupply 0   {vdd}
Rsupply vsupply vdd 1
Cdecap  vdd     0   1u

* one ammeter a comparator, so each supply current stands alone
Vsense_top    vdd vdd_top    0
Vsense_middle vdd vdd_middle 0
Vsense_bottom vdd vdd_bottom 0

* enable and the bias it gates, as rd_bias delivers them
Von on 0 PULSE(0 {vdd} 1u 20n 20n 1 2)

* ------------------------------------------------------------------------------
* Carrier
* ------------------------------------------------------------------------------
Vcarrier carrier 0 PULSE({vlow} {vhigh} {start} {period/2} {period/2} 1p {period})

* ------------------------------------------------------------------------------
* Tip near the top: INM rises above INP for about 93 ns
* ------------------------------------------------------------------------------
Rcar_top  carrier inm_top 1k
Vint_top  int_top 0 {vhigh - overdrive}
Rint_top  int_top inp_top 5k
Ibias_top ib_top 0 PULSE(0 5u 1u 20n 20n 1 2)
Xtop inp_top inm_top out_top ib_top on vdd_top 0 rd_pwm_comparator
Cload_top out_top 0 20f

* ------------------------------------------------------------------------------
* Middle of the range
* ------------------------------------------------------------------------------
Rcar_middle  carrier inm_middle 1k
Vint_middle  int_middle 0 {vdd / 2}
Rint_middle  int_middle inp_middle 5k
Ibias_middle ib_middle 0 PULSE(0 5u 1u 20n 20n 1 2)
Xmiddle inp_middle inm_middle out_middle ib_middle on vdd_middle 0 rd_pwm_comparator
Cload_middle out_middle 0 20f

* ------------------------------------------------------------------------------
* Valley near the bottom: INM falls below INP for about 93 ns
* ------------------------------------------------------------------------------
Rcar_bottom  carrier inm_bottom 1k
Vint_bottom  int_bottom 0 {vlow + overdrive}
Rint_bottom  int_bottom inp_bottom 5k
Ibias_bottom ib_bottom 0 PULSE(0 5u 1u 20n 20n 1 2)
Xbottom inp_bottom inm_bottom out_bottom ib_bottom on vdd_bottom 0 rd_pwm_comparator
Cload_bottom out_bottom 0 20f

.control
set num_threads=1
save v(vdd) v(on) v(inp_top) v(inm_top) v(out_top) v(inp_middle) v(inm_middle) v(out_middle)
+ v(inp_bottom) v(inm_bottom) v(out_bottom) i(vsense_top) i(vsense_middle) i(vsense_bottom)
tran 0.2n 11u 0 0.5n
let supply = v(vdd)[0]
let period = 2.5e-6 * supply / 1.8
let half = supply / 2
let t0 = 2e-6 + period
let t1 = 2e-6 + 2 * period
let t2 = 2e-6 + 3 * period
let tvalley = 2e-6 + 1.5 * period
let difference_top = v(inp_top) - v(inm_top)
let difference_middle = v(inp_middle) - v(inm_middle)
let difference_bottom = v(inp_bottom) - v(inm_bottom)

* shut-down current and output before ON rises
meas tran off_top avg i(vsense_top) from=0.4u to=0.9u
meas tran off_out max v(out_top) from=0.4u to=0.9u
let shutdown_current_ua = 1e6 * off_top
let shutdown_out_mv = 1e3 * off_out
echo "shutdown_current_ua = $&shutdown_current_ua"
echo "shutdown_out_mv = $&shutdown_out_mv"

* top: OUT falls, then rises
meas tran in_fall_top when difference_top=0 fall=1 from=$&t0
meas tran in_rise_top when difference_top=0 rise=1 from=$&t0
meas tran out_fall_top when v(out_top)=$&half fall=1 from=$&t0
meas tran out_rise_top when v(out_top)=$&half rise=1 from=$&t0
let top_delay_fall_ns = 1e9 * (out_fall_top - in_fall_top)
let top_delay_rise_ns = 1e9 * (out_rise_top - in_rise_top)
let top_width_ns = 1e9 * (out_rise_top - out_fall_top)
let top_ideal_width_ns = 1e9 * (in_rise_top - in_fall_top)
let top_width_error_ns = top_width_ns - top_ideal_width_ns
echo "top_delay_fall_ns = $&top_delay_fall_ns"
echo "top_delay_rise_ns = $&top_delay_rise_ns"
echo "top_width_ns = $&top_width_ns"
echo "top_ideal_width_ns = $&top_ideal_width_ns"
echo "top_width_error_ns = $&top_width_error_ns"

* middle: one rise and one fall each period
meas tran in_fall_middle when difference_middle=0 fall=1 from=$&t0
meas tran in_rise_middle when difference_middle=0 rise=1 from=$&t0
meas tran out_fall_middle when v(out_middle)=$&half fall=1 from=$&t0
meas tran out_rise_middle when v(out_middle)=$&half rise=1 from=$&t0
let middle_delay_fall_ns = 1e9 * (out_fall_middle - in_fall_middle)
let middle_delay_rise_ns = 1e9 * (out_rise_middle - in_rise_middle)
echo "middle_delay_fall_ns = $&middle_delay_fall_ns"
echo "middle_delay_rise_ns = $&middle_delay_rise_ns"

* bottom: OUT rises, then falls
meas tran in_rise_bottom when difference_bottom=0 rise=1 from=$&tvalley
meas tran in_fall_bottom when difference_bottom=0 fall=1 from=$&tvalley
meas tran out_rise_bottom when v(out_bottom)=$&half rise=1 from=$&tvalley
meas tran out_fall_bottom when v(out_bottom)=$&half fall=1 from=$&tvalley
let bottom_delay_rise_ns = 1e9 * (out_rise_bottom - in_rise_bottom)
let bottom_delay_fall_ns = 1e9 * (out_fall_bottom - in_fall_bottom)
let bottom_width_ns = 1e9 * (out_fall_bottom - out_rise_bottom)
let bottom_ideal_width_ns = 1e9 * (in_fall_bottom - in_rise_bottom)
let bottom_width_error_ns = bottom_width_ns - bottom_ideal_width_ns
echo "bottom_delay_rise_ns = $&bottom_delay_rise_ns"
echo "bottom_delay_fall_ns = $&bottom_delay_fall_ns"
echo "bottom_width_ns = $&bottom_width_ns"
echo "bottom_ideal_width_ns = $&bottom_ideal_width_ns"
echo "bottom_width_error_ns = $&bottom_width_error_ns"

* supply current over one whole carrier period, output inverters included
meas tran avg_top avg i(vsense_top) from=$&t1 to=$&t2
meas tran avg_middle avg i(vsense_middle) from=$&t1 to=$&t2
meas tran avg_bottom avg i(vsense_bottom) from=$&t1 to=$&t2
let top_supply_current_ua = 1e6 * avg_top
let middle_supply_current_ua = 1e6 * avg_middle
let bottom_supply_current_ua = 1e6 * avg_bottom
echo "top_supply_current_ua = $&top_supply_current_ua"
echo "middle_supply_current_ua = $&middle_supply_current_ua"
echo "bottom_supply_current_ua = $&bottom_supply_current_ua"
.endc

.end
