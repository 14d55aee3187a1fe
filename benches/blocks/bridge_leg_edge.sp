blk_bridge_leg_edge: 90 ns command pulses and BEN on two bridge legs
.include $ROOT/cells/rd_bridge_leg.spice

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
* Both legs take the same command, so the receiver carries no current and the
* widths show the chain alone. The sequence is a 90 ns high pulse at 1 us, a
* 90 ns low pulse at 4 us, BEN low from 5.5 us to 8 us with IN still high, and
* an IN toggle at 6.5 us to 7 us that BEN must block. Glitches of 8 ns and
* 3 ns in both directions follow from 8.5 us, shorter than the dead-time delay.
Vcmd       cmd       0         PWL(0 0  1u 0  1.005u {vdd}  1.09u {vdd}  1.095u 0
+                                    2.5u 0  2.505u {vdd}  4u {vdd}  4.005u 0  4.09u 0  4.095u {vdd}
+                                    6.5u {vdd}  6.505u 0  7u 0  7.005u {vdd}
+                                    8.5u {vdd}  8.501u 0  8.508u 0  8.509u {vdd}
+                                    8.7u {vdd}  8.701u 0  8.703u 0  8.704u {vdd}
+                                    8.9u {vdd}  8.905u 0
+                                    9.1u 0  9.101u {vdd}  9.108u {vdd}  9.109u 0
+                                    9.3u 0  9.301u {vdd}  9.303u {vdd}  9.304u 0)
Rin_a      cmd       in_a      1k
Rin_b      cmd       in_b      1k
Vben_src   ben_src   0         PWL(0 {vdd}  5.5u {vdd}  5.52u 0  8u 0  8.02u {vdd})
Rben       ben_src   ben       1k

* ------------------------------------------------------------------------------
* Legs and receiver
* ------------------------------------------------------------------------------
xa         in_a out_a ben vdd 0 pvdd 0   rd_bridge_leg
xb         in_b out_b ben vdd 0 pvdd 0   rd_bridge_leg
Rload      out_a     load_1    200
Lload      load_1    out_b     2m

.control
set num_threads=1
save v(vdd_src) v(in_a) v(out_a) v(ben) v(pvdd) v(xa.nsw_gate) v(xa.psw_gate)
tran 2n 9.5u
meas tran supply find v(vdd_src) at=0.5u > /dev/null
let half = supply/2

meas tran in_r1  when v(in_a)=$&half  rise=1 > /dev/null
meas tran in_f1  when v(in_a)=$&half  fall=1 > /dev/null
meas tran out_r1 when v(out_a)=$&half rise=1 > /dev/null
meas tran out_f1 when v(out_a)=$&half fall=1 > /dev/null
let high_pulse_in_ns  = (in_f1 - in_r1)*1e9
let high_pulse_out_ns = (out_f1 - out_r1)*1e9

meas tran in_f2  when v(in_a)=$&half  fall=2 > /dev/null
meas tran in_r3  when v(in_a)=$&half  rise=3 > /dev/null
meas tran out_f2 when v(out_a)=$&half fall=2 > /dev/null
meas tran out_r3 when v(out_a)=$&half rise=3 > /dev/null
let low_pulse_in_ns  = (in_r3 - in_f2)*1e9
let low_pulse_out_ns = (out_r3 - out_f2)*1e9

meas tran ben_f  when v(ben)=$&half   fall=1 > /dev/null
meas tran out_f3 when v(out_a)=$&half fall=3 > /dev/null
meas tran ben_r  when v(ben)=$&half   rise=1 > /dev/null
meas tran out_r4 when v(out_a)=$&half rise=4 > /dev/null
meas tran out_max_ben_low max v(out_a) from=5.7u to=7.9u > /dev/null
let ben_off_delay_ns = (out_f3 - ben_f)*1e9
let ben_on_delay_ns  = (out_r4 - ben_r)*1e9
let ben_low_out_uv   = out_max_ben_low*1e6

* both switches driven at once: the smaller gate drive of the two, worst case
let drive_n = v(xa.nsw_gate)
let drive_p = v(pvdd) - v(xa.psw_gate)
let drive_both = (drive_n + drive_p - abs(drive_n - drive_p))/2
meas tran overlap max drive_both from=0.5u to=9.5u > /dev/null
let overlap_mv = overlap*1e3

echo "high_pulse_in_ns = $&high_pulse_in_ns"
echo "high_pulse_out_ns = $&high_pulse_out_ns"
echo "low_pulse_in_ns = $&low_pulse_in_ns"
echo "low_pulse_out_ns = $&low_pulse_out_ns"
echo "ben_off_delay_ns = $&ben_off_delay_ns"
echo "ben_on_delay_ns = $&ben_on_delay_ns"
echo "ben_low_out_max_uv = $&ben_low_out_uv"
echo "gate_overlap_mv = $&overlap_mv"
.endc

.end
