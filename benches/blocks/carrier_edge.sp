* carrier_edge.sp: rd_carrier clock watchdog, bias loss and ON falling

*------------------------------------------------------------------------------
* Supply and inputs
*------------------------------------------------------------------------------
Vsupply    supply  0      {vdd}
Rsupply    supply  VDD    1
Csupply    VDD     0      1u

Von        on_src  0      PWL(0 0 5u 0 5.02u {vdd} 90u {vdd} 90.02u 0)
Ron        on_src  ON     1k

* IBCAR is removed from 65 us to 80 us, and follows ON down at 90 us as
* rd_bias does
Ibias      IBCAR   0      PWL(0 0 5u 0 5.1u 5u 65u 5u 65.1u 0 80u 0 80.1u 5u 90u 5u 90.1u 0)

*------------------------------------------------------------------------------
* Stuck carrier
*------------------------------------------------------------------------------
* From 20 us to 55 us TRI is held near VDD/2 through 10 kohm, so neither
* comparator trips and CLK stops with the bias present. The 35 us hold covers
* 10 periods at 300 kHz, beyond the slowest watchdog.
Vhold      hold    0      {vdd / 2}
Vhold_on   hold_on 0      PWL(0 0 20u 0 20.02u 1 55u 1 55.02u 0)
Shold      TRI     hold_r hold_on 0 hold_switch
Rhold      hold_r  hold   10k
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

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
Ibcmp1     IBCMP1  0      PWL(0 0 5u 0 5.1u 5u 65u 5u 65.1u 0 80u 0 80.1u 5u 90u 5u 90.1u 0)
Ibcmp2     IBCMP2  0      PWL(0 0 5u 0 5.1u 5u 65u 5u 65.1u 0 80u 0 80.1u 5u 90u 5u 90.1u 0)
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
save supply TRI CLK CLKBAD ON vsupply#branch
tran 2n 105u

let vdd_value = v(supply)[0]
let half = vdd_value / 2

* CLK edges
let count = length(time)
let last = count - 1
let prior = count - 2
let high = v(CLK) gt half
let high_next = high[1,$&last]
let high_now = high[0,$&prior]
let time_next = time[1,$&last]

* Carrier period from the rising edges between 8 us and the hold. Each measure
* below is bounded to its own phase, so a missing event voids the run rather
* than finding an edge of the next phase.
let rising = high_next * (1 - high_now) * (time_next gt 8e-6) * (time_next lt 20e-6)
let edges = floor(mean(rising) * length(rising) + 0.5)
meas tran t_first   when v(CLK)=$&half rise=1 td=8u to=20u
meas tran t_last    when v(CLK)=$&half rise=$&edges td=8u to=20u
let period_us = 1e6 * (t_last - t_first) / (edges - 1)

* stuck carrier: last CLK edge before CLKBAD rises
meas tran t_bad     when v(CLKBAD)=$&half rise=1 td=20u to=55u
let before_bad = time_next lt t_bad
let toggled = abs(high_next - high_now) * before_bad
let edge_times = toggled * time_next
let t_last_edge = vecmax(edge_times)
let t_settled = t_bad + 0.2e-6
meas tran bad_stuck min v(CLKBAD) from=$&t_settled to=55u
meas tran t_good    when v(CLKBAD)=$&half fall=1 td=55u to=65u

* IBCAR lost
meas tran t_lost    when v(CLKBAD)=$&half rise=1 td=65u to=80u
let t_lost_settled = t_lost + 0.2e-6
meas tran bad_lost  min v(CLKBAD) from=$&t_lost_settled to=80u
meas tran t_back    when v(CLKBAD)=$&half fall=1 td=80u to=90u

* ON low
meas tran t_off     when v(ON)=$&half fall=1
meas tran clk_off   max v(CLK) from=95u to=105u
meas tran bad_off   min v(CLKBAD) from=95u to=105u
meas tran i_off     avg vsupply#branch from=95u to=105u

let clkbad_stuck_us = 1e6 * (t_bad - t_last_edge)
let clkbad_stuck_periods = clkbad_stuck_us / period_us
let clkbad_min_stuck_over_vdd = bad_stuck / vdd_value
let clkbad_release_us = 1e6 * (t_good - 55e-6)
let clkbad_bias_lost_us = 1e6 * (t_lost - 65e-6)
let clkbad_min_bias_lost_over_vdd = bad_lost / vdd_value
let clkbad_bias_back_us = 1e6 * (t_back - 80e-6)
let clk_max_off_v = clk_off
let clkbad_min_off_over_vdd = bad_off / vdd_value
let off_current_ua = abs(1e6 * i_off)
print period_us clkbad_stuck_us clkbad_stuck_periods clkbad_min_stuck_over_vdd clkbad_release_us
print clkbad_bias_lost_us clkbad_min_bias_lost_over_vdd clkbad_bias_back_us
print clk_max_off_v clkbad_min_off_over_vdd off_current_ua
.endc

.end
