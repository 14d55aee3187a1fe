blk_bridge_leg: two bridge legs with the receiver, in phase at idle and anti-phase at full scale
.include $ROOT/cells/rd_bridge_leg.spice

* ------------------------------------------------------------------------------
* Stimulus timing
* ------------------------------------------------------------------------------
.param period = 2.5u
.param edge   = 5n
* idle: both legs in phase at 50 % duty
.param invert_a = 0     delay_a = 0      width_a = {period/2 - edge}
.param delay_b  = 0     width_b = {period/2 - edge}
* Vpreset holds back this fraction of the supply at the operating point, so
* the receiver starts near its 90 % average current and the 10 us L/R needs
* no settling periods.
.param preset   = 0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vvdd       vdd_src   0         {vdd}
Rvdd       vdd_src   vdd       1
Cvdd       vdd       0         1u
Vpvdd      pvdd_src  0         {vdd}
Rpvdd      pvdd_src  pvdd      1
Cpvdd      pvdd      0         1u

* ------------------------------------------------------------------------------
* Commands
* ------------------------------------------------------------------------------
Vben       ben_src   0         {vdd}
Rben       ben_src   ben       1k
Vcmd_a     cmd_a     0         PULSE({invert_a*vdd} {(1-invert_a)*vdd} {delay_a} {edge} {edge} {width_a} {period})
Rin_a      cmd_a     in_a      1k
Vcmd_b     cmd_b     0         PULSE(0 {vdd} {delay_b} {edge} {edge} {width_b} {period})
Rin_b      cmd_b     in_b      1k

* ------------------------------------------------------------------------------
* Legs and receiver
* ------------------------------------------------------------------------------
xa         in_a out_a ben vdd 0 pvdd 0   rd_bridge_leg
xb         in_b out_b ben vdd 0 pvdd 0   rd_bridge_leg
Vsense     out_a     load_1    0
Rload      load_1    load_2    200
Lload      load_2    load_3    2m
Vpreset    load_3    out_b     PWL(0 {preset*vdd} 1n 0)

.control
set num_threads=1
save v(vdd_src) v(in_a) v(in_b) v(out_a) v(out_b) v(xa.nsw_gate) v(xa.psw_gate) v(pvdd)
+ i(Vvdd) i(Vpvdd) i(Vsense)

* ------------------------------------------------------------------------------
* Idle, in phase
* ------------------------------------------------------------------------------
tran 2n 12.5u
meas tran supply find v(vdd_src) at=1u > /dev/null
let half   = supply/2
let switch = 0.4
let p_on   = supply - 0.4

* Dead time runs from one switch gate passing 0.4 V from its source rail to
* the other gate passing the same level. 0.4 V lies below the threshold at
* every corner, so the figure is a lower bound.
meas tran n_off_r when v(xa.nsw_gate)=$&switch fall=3 > /dev/null
meas tran p_on_r  when v(xa.psw_gate)=$&p_on   fall=3 > /dev/null
meas tran p_off_f when v(xa.psw_gate)=$&p_on   rise=3 > /dev/null
meas tran n_on_f  when v(xa.nsw_gate)=$&switch rise=3 > /dev/null
let dead_rise_ns = (p_on_r - n_off_r)*1e9
let dead_fall_ns = (n_on_f - p_off_f)*1e9

meas tran in_r  when v(in_a)=$&half  rise=3 > /dev/null
meas tran out_r when v(out_a)=$&half rise=3 > /dev/null
meas tran in_f  when v(in_a)=$&half  fall=3 > /dev/null
meas tran out_f when v(out_a)=$&half fall=3 > /dev/null
let delay_rise_ns = (out_r - in_r)*1e9
let delay_fall_ns = (out_f - in_f)*1e9

meas tran ivdd  avg i(Vvdd)  from=5u to=12.5u > /dev/null
meas tran ipvdd avg i(Vpvdd) from=5u to=12.5u > /dev/null
let idle_ivdd_ua  = -ivdd*1e6/2
let idle_ipvdd_ua = -ipvdd*1e6/2
let idle_total_ua = idle_ivdd_ua + idle_ipvdd_ua

echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "idle_ivdd_ua = $&idle_ivdd_ua"
echo "idle_ipvdd_ua = $&idle_ipvdd_ua"
echo "idle_total_ua = $&idle_total_ua"

* ------------------------------------------------------------------------------
* Full scale, anti-phase at 95 % and 5 % duty
* ------------------------------------------------------------------------------
* leg a low for 5 % about each period start, leg b high for 5 % about mid-period
alterparam invert_a = 1
alterparam delay_a  = 2432.5n
alterparam width_a  = 120n
alterparam delay_b  = 1187.5n
alterparam width_b  = 120n
alterparam preset   = 0.1
reset
tran 2n 25u
meas tran supply find v(vdd_src) at=1u > /dev/null
let half = supply/2

meas tran iload_rms rms i(Vsense)             from=15u to=25u > /dev/null
meas tran pvdd_in   avg i(Vpvdd)              from=15u to=25u > /dev/null
meas tran vdd_in    avg i(Vvdd)               from=15u to=25u > /dev/null
let p_load_mw  = iload_rms^2*200*1e3
let p_in_mw    = -(pvdd_in + vdd_in)*supply*1e3
let efficiency = 100*p_load_mw/p_in_mw

* Conduction loss is the load current times each output's drop to the rail
* its leg connects, and includes diode conduction in the dead time.
let high_a = v(out_a) gt v(pvdd)/2
let high_b = v(out_b) gt v(pvdd)/2
let p_switch = i(Vsense)*(high_a*v(pvdd) - v(out_a) + v(out_b) - high_b*v(pvdd))
meas tran p_cond avg p_switch from=15u to=25u > /dev/null
let cond_loss_mw = p_cond*1e3
let iload_ma = iload_rms*1e3

* short pulses at full-scale current, where the dead time adds to the width
meas tran fa_in_f  when v(in_a)=$&half  fall=1 td=21u > /dev/null
meas tran fa_in_r  when v(in_a)=$&half  rise=1 td=21u > /dev/null
meas tran fa_out_f when v(out_a)=$&half fall=1 td=21u > /dev/null
meas tran fa_out_r when v(out_a)=$&half rise=1 td=21u > /dev/null
meas tran fb_in_r  when v(in_b)=$&half  rise=1 td=20u > /dev/null
meas tran fb_in_f  when v(in_b)=$&half  fall=1 td=20u > /dev/null
meas tran fb_out_r when v(out_b)=$&half rise=1 td=20u > /dev/null
meas tran fb_out_f when v(out_b)=$&half fall=1 td=20u > /dev/null
let fs_low_in_ns   = (fa_in_r - fa_in_f)*1e9
let fs_low_out_ns  = (fa_out_r - fa_out_f)*1e9
let fs_high_in_ns  = (fb_in_f - fb_in_r)*1e9
let fs_high_out_ns = (fb_out_f - fb_out_r)*1e9

* OUT past the rails in the dead time: leg a sources the load current and
* falls below PVSS when its PMOS opens, leg b sinks it and rises above PVDD
* when its NMOS opens; the body diodes clamp both
let out_over = v(out_b) - v(pvdd)
meas tran out_a_min min v(out_a)  from=15u to=25u > /dev/null
meas tran out_b_over max out_over from=15u to=25u > /dev/null
let below_pvss_mv = -out_a_min*1e3
let above_pvdd_mv = out_b_over*1e3

echo "load_current_ma = $&iload_ma"
echo "load_power_mw = $&p_load_mw"
echo "input_power_mw = $&p_in_mw"
echo "cond_loss_mw = $&cond_loss_mw"
echo "efficiency_pct = $&efficiency"
echo "fs_low_in_ns = $&fs_low_in_ns"
echo "fs_low_out_ns = $&fs_low_out_ns"
echo "fs_high_in_ns = $&fs_high_in_ns"
echo "fs_high_out_ns = $&fs_high_out_ns"
echo "below_pvss_mv = $&below_pvss_mv"
echo "above_pvdd_mv = $&above_pvdd_mv"
.endc

.end
