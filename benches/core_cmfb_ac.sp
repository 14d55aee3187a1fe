ridgedrive core_cmfb_ac: common-mode feedback loop gain of rd_integrator alone
* The loop is broken nowhere: it is excited at the reference input of the
* error pair (VCM), and T = v(cms) / (v(VCM) - v(cms)) as in cmfb_ac. Bias,
* comparator inputs and bridge are bench elements around the drawn block.

VDD   vdd  0 {vdd}
VCMS  vcms 0 dc {vdd/2} ac 1
VON   on   0 {vdd}
VMUTE mute 0 0
VRST  rst  0 0

* ------------------------------------------------------------------------------
* Bias and loads
* ------------------------------------------------------------------------------
* rd_bias sinks 5 uA from IBOTA through its gated mirror
IBOTA ibota 0 5u

* Gate load of one rd_pwm_comparator input: lvt nfet 8/1 and pfet 14/1 pairs
CLP intp 0 50f
CLN intn 0 50f

* ------------------------------------------------------------------------------
* Sources behind 10 kohm and the averaged bridge
* ------------------------------------------------------------------------------
RSP vref2 inp 10k
RSN vref2 inn 10k
VIN2 vref2 0 {vdd/2}
BFP fbp 0 V = max(0, min({vdd}, {vdd/2} + (1/0.3)*(v(intp) - {vdd/2})))
BFN fbn 0 V = max(0, min({vdd}, {vdd/2} + (1/0.3)*(v(intn) - {vdd/2})))

* carrier ladder taps for the overload clamps, through their own resistance
VCLH  clamph_s 0 {0.675*vdd}
RCLH  clamph_s clamph 86k
VCLL  clampl_s 0 {0.325*vdd}
RCLL  clampl_s clampl 86k
XDUT  inp inn fbp fbn intp intn vcms clamph clampl mute rst ibota on vdd 0 rd_integrator

.control
set num_threads=1
ac dec 20 100 100meg
set wr_singlescale
set wr_vecnames
option numdgt=7
let feedback_re = real(v(xdut.cms))
let feedback_im = imag(v(xdut.cms))
let drive_re = real(v(vcms))
let drive_im = imag(v(vcms))
wrdata loop.dat feedback_re feedback_im drive_re drive_im
.endc
.end
