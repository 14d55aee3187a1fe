blk_pwm_comparator_offset: input offset at mid-range, DC

* ------------------------------------------------------------------------------
* Supply, bias and inputs
* ------------------------------------------------------------------------------
* INM sits at VDD/2, where the integrator outputs cross the carrier at idle.
* The offset is the INP - INM at which OUT passes VDD/2.
Vsupply vdd 0 {vdd}
Von     on  0 {vdd}
Ibias   ib  0 5u
Vinm    inm 0 {vdd / 2}
Vdelta  inp inm 0
Xdut    inp inm out ib on vdd 0 rd_pwm_comparator
Cload   out 0 20f

.control
set num_threads=1
save v(out) v(vdd)
dc Vdelta -0.03 0.03 0.05m
let half = v(vdd)[0] / 2
meas dc trip when v(out)=$&half rise=1
let offset_mv = 1e3 * trip
print offset_mv
.endc

.end
