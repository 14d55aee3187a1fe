* carrier.sp: rd_carrier start-up from ON and steady operation

*------------------------------------------------------------------------------
* Supply and inputs
*------------------------------------------------------------------------------
Vsupply    supply  0      {vdd}
Rsupply    supply  VDD    1
Csupply    VDD     0      1u

Von        on_src  0      PWL(0 0 5u 0 5.02u {vdd})
Ron        on_src  ON     1k

* rd_bias sinks IBCAR only while ON is high
Ibias      IBCAR   0      PWL(0 0 5u 0 5.1u 5u)

*------------------------------------------------------------------------------
* Device under test and loads
*------------------------------------------------------------------------------
Xdut       TRI CLK CLKBAD VCM CLAMPH CLAMPL IBCAR ON VDD 0 rd_carrier
* the overload clamps' comparator gates in rd_integrator
Cclamph    CLAMPH  0      10f
Cclampl    CLAMPL  0      10f

* TRI drives both PWM comparators, as at the top level. Their inputs sit at
* VDD/2 as the integrator outputs do at idle, and they take IBCMP as IBCAR is
* taken. They have their own supply, so the carrier's current stands alone.
Vcmp_supply vdd_cmp 0     {vdd}
Vint       int     0      {vdd / 2}
Ibcmp1     IBCMP1  0      PWL(0 0 5u 0 5.1u 5u)
Ibcmp2     IBCMP2  0      PWL(0 0 5u 0 5.1u 5u)
Xcmpp      int TRI cmpp IBCMP1 ON vdd_cmp 0 rd_pwm_comparator
Xcmpn      int TRI cmpn IBCMP2 ON vdd_cmp 0 rd_pwm_comparator
Ccmpp      cmpp    0      20f
Ccmpn      cmpn    0      20f

Cclk       CLK     0      20f
Cclkbad    CLKBAD  0      10f
Cvcm       VCM     0      1p

*------------------------------------------------------------------------------
* Run and measurements
*------------------------------------------------------------------------------
.control
set num_threads=1
save supply TRI CLK CLKBAD VCM ON vsupply#branch
tran 2n 45u

let vdd_value = v(supply)[0]
let half = vdd_value / 2

meas tran t_on      when v(ON)=$&half rise=1
meas tran t_clk     when v(CLK)=$&half rise=1
meas tran t_peak    when v(CLK)=$&half fall=1
meas tran t_good    when v(CLKBAD)=$&half fall=1

* CLK rising edges in the window
let count = length(time)
let last = count - 1
let prior = count - 2
let high = v(CLK) gt half
let high_next = high[1,$&last]
let high_now = high[0,$&prior]
let time_next = time[1,$&last]
let rising = high_next * (1 - high_now) * (time_next gt 20e-6)
let edges = floor(mean(rising) * length(rising) + 0.5)

* Whole periods from the first to the last edge. Every measure is bounded to
* the window, so a slow or stopped clock leaves it empty and voids the run.
meas tran t_start   when v(CLK)=$&half rise=1 td=20u to=45u
meas tran t_stop    when v(CLK)=$&half rise=$&edges td=20u to=45u
meas tran t_fall    when v(CLK)=$&half fall=1 td=$&t_start to=45u
meas tran t_rise2   when v(CLK)=$&half rise=1 td=$&t_fall to=45u
meas tran tri_low   min v(TRI) from=$&t_start to=$&t_stop
meas tran tri_high  max v(TRI) from=$&t_start to=$&t_stop
meas tran vcm_mean  avg v(VCM) from=$&t_start to=$&t_stop
meas tran vcm_low   min v(VCM) from=$&t_start to=$&t_stop
meas tran vcm_high  max v(VCM) from=$&t_start to=$&t_stop
meas tran bad_max   max v(CLKBAD) from=$&t_start to=$&t_stop
meas tran i_supply  avg vsupply#branch from=$&t_start to=$&t_stop

let frequency_khz = 1e-3 * (edges - 1) / (t_stop - t_start)
let tri_min_over_vdd = tri_low / vdd_value
let tri_max_over_vdd = tri_high / vdd_value
let tri_span_over_vdd = (tri_high - tri_low) / vdd_value
let clk_duty = (t_fall - t_start) / (t_rise2 - t_start)
let first_clk_rise_us = 1e6 * (t_clk - t_on)
let first_clk_fall_us = 1e6 * (t_peak - t_on)
let clkbad_fall_us = 1e6 * (t_good - t_on)
let clkbad_max_running_v = bad_max
let vcm_over_vdd = vcm_mean / vdd_value
let vcm_ripple_mv = 1e3 * (vcm_high - vcm_low)
let supply_current_ua = -1e6 * i_supply
print frequency_khz tri_min_over_vdd tri_max_over_vdd tri_span_over_vdd clk_duty
print first_clk_rise_us first_clk_fall_us clkbad_fall_us clkbad_max_running_v
print vcm_over_vdd vcm_ripple_mv supply_current_ua
.endc

.end
