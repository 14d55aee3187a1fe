blk_sense: test-pin reading, ripple and current with the bridge switching at idle

* ------------------------------------------------------------------------------
* Timing and stimulus
* ------------------------------------------------------------------------------
* Both legs switch in phase at 400 kHz with 10 ns edges. In each enabled copy
* one leg's high level sits dv above VDD, which gives a bridge difference of
* dv/2 on average: +25 mV in copy a, -25 mV in copy b.
.param period = 2.5u
.param edge   = 10n
.param width  = {period/2 - edge}
.param dv     = 50m

Vsupply    vdd      0        {vdd}
Vmeter_a   vdd      vdd_a    0
Vmeter_b   vdd      vdd_b    0
Vmeter_c   vdd      vdd_c    0

Vsen       sen      0        PULSE(0 {vdd} 1u 20n 20n 1 2)
Vsen_off   sen_off  0        0

* ------------------------------------------------------------------------------
* Copy a: SP high at VDD + dv
* ------------------------------------------------------------------------------
Vsp_a      spa_src  0        PULSE(0 {vdd + dv} 0 {edge} {edge} {width} {period})
Rsp_a      spa_src  sp_a     2
Vsn_a      sna_src  0        PULSE(0 {vdd} 0 {edge} {edge} {width} {period})
Rsn_a      sna_src  sn_a     2
Vref_a     refa_src 0        {vdd/2}
Rref_a     refa_src vref_a   1k
Rtest_a    vtest_a  vref_a   10meg
Ctest_a    vtest_a  vref_a   100p
Ibias_a    ib_a     0        5u
Xa         sp_a sn_a vref_a vtest_a sen ib_a vdd_a 0 rd_sense

* ------------------------------------------------------------------------------
* Copy b: SN high at VDD + dv
* ------------------------------------------------------------------------------
Vsp_b      spb_src  0        PULSE(0 {vdd} 0 {edge} {edge} {width} {period})
Rsp_b      spb_src  sp_b     2
Vsn_b      snb_src  0        PULSE(0 {vdd + dv} 0 {edge} {edge} {width} {period})
Rsn_b      snb_src  sn_b     2
Vref_b     refb_src 0        {vdd/2}
Rref_b     refb_src vref_b   1k
Rtest_b    vtest_b  vref_b   10meg
Ctest_b    vtest_b  vref_b   100p
Ibias_b    ib_b     0        5u
Xb         sp_b sn_b vref_b vtest_b sen ib_b vdd_b 0 rd_sense

* ------------------------------------------------------------------------------
* Copy c: SEN low, both legs at VDD
* ------------------------------------------------------------------------------
* rd_bias still sinks IBSNS here, as it does while the chip runs out of test mode
Vsp_c      spc_src  0        PULSE(0 {vdd} 0 {edge} {edge} {width} {period})
Rsp_c      spc_src  sp_c     2
Vsn_c      snc_src  0        PULSE(0 {vdd} 0 {edge} {edge} {width} {period})
Rsn_c      snc_src  sn_c     2
Vref_c     refc_src 0        {vdd/2}
Rref_c     refc_src vref_c   1k
Rtest_c    vtest_c  vref_c   10meg
Ctest_c    vtest_c  vref_c   100p
Ibias_c    ib_c     0        5u
Xc         sp_c sn_c vref_c vtest_c sen_off ib_c vdd_c 0 rd_sense

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
save sp_a sn_a vref_a vtest_a sp_b sn_b vref_b vtest_b
+ vmeter_a#branch vmeter_b#branch vmeter_c#branch vsp_c#branch vsn_c#branch
tran 5n 400u 0 20n

* window: the last 20 carrier periods, and the 20 before them for drift
let tend = 400e-6
let tstart = tend - 20 * 2.5e-6
let tearly = tstart - 20 * 2.5e-6
let settle_us = 1e6 * tstart

let diff_a = v(sp_a) - v(sn_a)
let read_a = (v(vtest_a) - v(vref_a)) / 8
let diff_b = v(sp_b) - v(sn_b)
let read_b = (v(vtest_b) - v(vref_b)) / 8
meas tran true_a avg diff_a from=$&tstart to=$&tend
meas tran mean_a avg read_a from=$&tstart to=$&tend
meas tran early_a avg read_a from=$&tearly to=$&tstart
meas tran vmax_a max v(vtest_a) from=$&tstart to=$&tend
meas tran vmin_a min v(vtest_a) from=$&tstart to=$&tend
meas tran true_b avg diff_b from=$&tstart to=$&tend
meas tran mean_b avg read_b from=$&tstart to=$&tend
meas tran early_b avg read_b from=$&tearly to=$&tstart
meas tran vmax_b max v(vtest_b) from=$&tstart to=$&tend
meas tran vmin_b min v(vtest_b) from=$&tstart to=$&tend

let true_pos_mv = 1e3 * true_a
let reading_pos_mv = 1e3 * mean_a
let reading_error_pos_mv = 1e3 * (mean_a - true_a)
let drift_pos_mv = 1e3 * (mean_a - early_a)
let ripple_pos_mv = 1e3 * (vmax_a - vmin_a)
let true_neg_mv = 1e3 * true_b
let reading_neg_mv = 1e3 * mean_b
let reading_error_neg_mv = 1e3 * (mean_b - true_b)
let drift_neg_mv = 1e3 * (mean_b - early_b)
let ripple_neg_mv = 1e3 * (vmax_b - vmin_b)
let reading_error_mv = max(abs(reading_error_pos_mv), abs(reading_error_neg_mv))

* supply current with SEN high
meas tran idd_a avg i(vmeter_a) from=$&tstart to=$&tend
let idd_sen_high_ua = 1e6 * idd_a

* SEN low: supply current, and what the bridge legs deliver. The legs return
* as much charge as they deliver, so the mean of the delivered part is what
* the bridge supply pays, and the mean magnitude is the conservative figure.
meas tran idd_c avg i(vmeter_c) from=$&tstart to=$&tend
let isp = -i(vsp_c)
let isn = -i(vsn_c)
let isp_abs = abs(isp)
let isn_abs = abs(isn)
let isp_out = (isp + isp_abs) / 2
let isn_out = (isn + isn_abs) / 2
meas tran isp_abs_mean avg isp_abs from=$&tstart to=$&tend
meas tran isn_abs_mean avg isn_abs from=$&tstart to=$&tend
meas tran isp_out_mean avg isp_out from=$&tstart to=$&tend
meas tran isn_out_mean avg isn_out from=$&tstart to=$&tend
let idd_sen_low_ua = abs(1e6 * idd_c)
let bridge_sen_low_ua = 1e6 * (isp_abs_mean + isn_abs_mean)
let bridge_supply_sen_low_ua = 1e6 * (isp_out_mean + isn_out_mean)

print settle_us
print true_pos_mv reading_pos_mv reading_error_pos_mv drift_pos_mv ripple_pos_mv
print true_neg_mv reading_neg_mv reading_error_neg_mv drift_neg_mv ripple_neg_mv
print reading_error_mv idd_sen_high_ua
print idd_sen_low_ua bridge_sen_low_ua bridge_supply_sen_low_ua
.endc

.end
