ridgedrive offset_mc: bridge differential at which the integrator balances
* The bridge pins are driven from the bench and swept. The loop would settle
* where INTP = INTN, so that crossing is the bridge offset of this sample.

VDD   vdd  0 {vdd}
VCMS  vcms 0 {vdd/2}
VON   on   0 {vdd}
VMUTE mute 0 0
VRST  rst  0 0
IBIAS vdd  ibias 5u

* ------------------------------------------------------------------------------
* Inputs shorted behind 10 kohm, bridge driven
* ------------------------------------------------------------------------------
RSP vcms inp 10k
RSN vcms inn 10k
VBD vbd 0 0
EFBP fbp vcms vbd 0  0.5
EFBN fbn vcms vbd 0 -0.5

XBIAS ibias on ibota ibcar ibcmp1 ibcmp2 ibsns vdd 0 rd_bias
XDUT  inp inn fbp fbn intp intn vcms mute rst ibota on vdd 0 rd_integrator
CLP intp 0 120f
CLN intn 0 120f

.control
set num_threads=1
dc VBD -0.1 0.1 0.1m
let balance = v(intp) - v(intn)
meas dc vbridge when balance=0
let vout_offset_mv = vbridge*1000
print vout_offset_mv
.endc
.end
