blk_sense_edge: sense buffer loop gain with the tester's load, and SEN low

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vsupply    vdd      0        {vdd}
Vmeter_on  vdd      vdd_on   0
Vmeter_off vdd      vdd_off  0

Vsen_on    sen_on   0        {vdd}
Vsen_off   sen_off  0        0

* rd_bias sinks IBSNS in both copies, as it does whenever ON is high
Ibias_on   ib_on    0        5u
Ibias_off  ib_off   0        5u

* ------------------------------------------------------------------------------
* Enabled copy
* ------------------------------------------------------------------------------
* The bridge legs stand at their average, VDD/2, behind 2 ohm. SP alone carries
* the AC signal, so it reaches the loop only through bufp.
Vsp        sp_src   0        dc {vdd/2} ac 1
Rsp        sp_src   sp       2
Vsn        sn_src   0        {vdd/2}
Rsn        sn_src   sn       2
Vref       ref_src  0        {vdd/2}
Rref       ref_src  vref     1k
Rtester    vtest    vref     10meg
Ctester    vtest    vref     100p
Xdut       sp sn vref vtest sen_on ib_on vdd_on 0 rd_sense

* ------------------------------------------------------------------------------
* Disabled copy
* ------------------------------------------------------------------------------
* An AC current into VTEST reads the released output impedance
Vsp_off    spo_src  0        {vdd/2}
Rsp_off    spo_src  sp_off   2
Vsn_off    sno_src  0        {vdd/2}
Rsn_off    sno_src  sn_off   2
Vref_off   refo_src 0        {vdd/2}
Rref_off   refo_src vref_off 1k
Rtest_off  vtest_off vref_off 10meg
Ctest_off  vtest_off vref_off 100p
Iprobe     0        vtest_off dc 0 ac 1
Xoff       sp_off sn_off vref_off vtest_off sen_off ib_off vdd_off 0 rd_sense

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------
.control
set num_threads=1
save vtest vref vtest_off xdut.bufp xdut.bufm ib_on vmeter_on#branch vmeter_off#branch
op
let idd_sen_high_ua = 1e6 * i(vmeter_on)
let idd_sen_low_ua = abs(1e6 * i(vmeter_off))
let offset_mv = 1e3 * (v(vtest) - v(vref)) / 8
let ibsns_pin_v = v(ib_on)
print idd_sen_high_ua idd_sen_low_ua offset_mv ibsns_pin_v

ac dec 40 1 100meg
let loop = v(xdut.bufm) / (v(xdut.bufp) - v(xdut.bufm))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
meas ac dc_loop_db find loop_db at=1
let zmag = mag(v(vtest_off))
meas ac zoff find zmag at=10
* |1 + T| at its closest to zero, which catches a second crossing as well
let return_difference = mag(1 + loop)
meas ac modulus_margin min return_difference from=10 to=100meg
let ugf_khz = ugf_hz / 1e3
let pm_deg = 180 + phase_deg
let zout_off_mohm = zoff / 1e6
print ugf_khz pm_deg dc_loop_db modulus_margin zout_off_mohm
.endc

.end
