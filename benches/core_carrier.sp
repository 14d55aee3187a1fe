ridgedrive core_carrier: steady frequency of rd_carrier alone, started from ON
* The drawn carrier with TRI loaded by both PWM comparators, whose netlist
* stays schematic here. The comparators have their own supply and bias, so
* the carrier's supply current stands alone.

.include $ROOT/cells/rd_pwm_comparator.spice

* ------------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------------
Vsupply    supply  0      {vdd}
Rsupply    supply  VDD    1
Csupply    VDD     0      1u

Von        on_src  0      PWL(0 0 5u 0 5.02u {vdd})
Ron        on_src  ON     1k

* rd_bias sinks IBCAR only while ON is high
Ibias      IBCAR   0      PWL(0 0 5u 0 5.1u 5u)

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------
Xdut       TRI CLK CLKBAD VCM CLAMPH CLAMPL IBCAR ON VDD 0 rd_carrier
* the overload clamps' comparator gates in rd_integrator
Cclamph    CLAMPH  0      10f
Cclampl    CLAMPL  0      10f

* Comparator inputs sit at VDD/2, as the integrator outputs do at idle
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

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
save supply TRI CLK VCM
tran 2n 45u

let vdd_value = v(supply)[0]
let half = vdd_value / 2

* CLK rising edges after 20 us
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
meas tran tri_low   min v(TRI) from=$&t_start to=$&t_stop
meas tran tri_high  max v(TRI) from=$&t_start to=$&t_stop
meas tran vcm_mean  avg v(VCM) from=$&t_start to=$&t_stop

let freq_khz = 1e-3 * (edges - 1) / (t_stop - t_start)
let tri_min_over_vdd = tri_low / vdd_value
let tri_max_over_vdd = tri_high / vdd_value
let vcm_over_vdd = vcm_mean / vdd_value
print freq_khz tri_min_over_vdd tri_max_over_vdd vcm_over_vdd
.endc

.end
