ridgedrive core_pwm_comparator: pulse width of the drawn comparator at both ends of the carrier
* ==============================================================================
* core_pwm_comparator.sp: pulse width error of the drawn PWM comparator
* ==============================================================================
.include $ROOT/cells/rd_leg_control.spice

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

Von on 0 PULSE(0 {vdd} 1u 20n 20n 1 2)

Vcarrier carrier 0 PULSE({vlow} {vhigh} {start} {period/2} {period/2} 1p {period})

* ------------------------------------------------------------------------------
* Low end: INP at 0.35 VDD + 20 mV, the PMOS pair alone
* ------------------------------------------------------------------------------
Rcar_low  carrier inm_low 1k
Vint_low  int_low 0 {vlow + overdrive}
Rint_low  int_low inp_low 5k
Ibias_low ib_low 0 PULSE(0 5u 1u 20n 20n 1 2)
Xlow inp_low inm_low out_low ib_low on vdd 0 rd_pwm_comparator

* ------------------------------------------------------------------------------
* High end: INP at 0.65 VDD - 20 mV, the NMOS pair alone
* ------------------------------------------------------------------------------
Rcar_high  carrier inm_high 1k
Vint_high  int_high 0 {vhigh - overdrive}
Rint_high  int_high inp_high 5k
Ibias_high ib_high 0 PULSE(0 5u 1u 20n 20n 1 2)
Xhigh inp_high inm_high out_high ib_high on vdd 0 rd_pwm_comparator

* ------------------------------------------------------------------------------
* Loads: the command input of each bridge half's control
* ------------------------------------------------------------------------------
* Each leg is held static with its NMOS switch on (both switch gates high),
* so IN sees the command gate and the control's own outputs still switch.
Xload_low  out_low  vdd vdd vdd nsw_on_b_low  psw_on_low  vdd 0 rd_leg_control
Xload_high out_high vdd vdd vdd nsw_on_b_high psw_on_high vdd 0 rd_leg_control

.control
set num_threads=1
save v(vdd) v(inp_low) v(inm_low) v(out_low) v(inp_high) v(inm_high) v(out_high)
tran 0.2n 9u 0 0.5n
let supply = v(vdd)[0]
let half = supply / 2
let period = 2.5e-6 * supply / 1.8
let valley = 2e-6 + 2 * period
let peak = 2e-6 + 1.5 * period
let low_from = valley - period / 2
let low_to = valley + period / 2
let high_from = peak - period / 2
let high_to = peak + period / 2
let difference_low = v(inp_low) - v(inm_low)
let difference_high = v(inp_high) - v(inm_high)

* low end: OUT rises near the valley, then falls
meas tran in_rise_low when difference_low=0 rise=1 from=$&low_from to=$&low_to
meas tran in_fall_low when difference_low=0 fall=1 from=$&low_from to=$&low_to
meas tran out_rise_low when v(out_low)=$&half rise=1 from=$&low_from to=$&low_to
meas tran out_fall_low when v(out_low)=$&half fall=1 from=$&low_from to=$&low_to
let low_command_ns = 1e9 * (in_fall_low - in_rise_low)
let low_error_ns = 1e9 * (out_fall_low - out_rise_low) - low_command_ns

* high end: OUT falls near the peak, then rises
meas tran in_fall_high when difference_high=0 fall=1 from=$&high_from to=$&high_to
meas tran in_rise_high when difference_high=0 rise=1 from=$&high_from to=$&high_to
meas tran out_fall_high when v(out_high)=$&half fall=1 from=$&high_from to=$&high_to
meas tran out_rise_high when v(out_high)=$&half rise=1 from=$&high_from to=$&high_to
let high_command_ns = 1e9 * (in_rise_high - in_fall_high)
let high_error_ns = 1e9 * (out_rise_high - out_fall_high) - high_command_ns

echo "command_width_ns = $&low_command_ns"
echo "pulse_error_ns = $&low_error_ns"
echo "command_width_ns = $&high_command_ns"
echo "pulse_error_ns = $&high_error_ns"
.endc

.end
