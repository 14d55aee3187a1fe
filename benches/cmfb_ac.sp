ridgedrive cmfb_ac: loop gain of the integrator's common-mode feedback
* The loop is excited at the reference input of its error pair (VCM), so the
* sensed common mode returns T/(1+T) of it and T = v(cms) / (v(VCM) - v(cms)).
* Rin, Rfb, Cint, the common-mode capacitors and both comparators are in place;
* the bridge is its averaged model, which keeps its common-mode path.

VDD   vdd  0 {vdd}
VCMS  vcms 0 dc {vdd/2} ac 1
VTRI  tri  0 {vdd/2}
VON   on   0 {vdd}
VMUTE mute 0 0
VRST  rst  0 0
IBIAS vdd  ibias 5u

RSP vref2 inp 10k
RSN vref2 inn 10k
VIN2 vref2 0 {vdd/2}
BFP fbp 0 V = max(0, min({vdd}, {vdd/2} + (1/0.3)*(v(intp) - {vdd/2})))
BFN fbn 0 V = max(0, min({vdd}, {vdd/2} + (1/0.3)*(v(intn) - {vdd/2})))

XBIAS ibias on ibota ibcar ibcmp1 ibcmp2 ibsns vdd 0 rd_bias
* carrier ladder taps for the overload clamps, through their own resistance
VCLH  clamph_s 0 {0.675*vdd}
RCLH  clamph_s clamph 86k
VCLL  clampl_s 0 {0.325*vdd}
RCLL  clampl_s clampl 86k
XDUT  inp inn fbp fbn intp intn vcms clamph clampl mute rst ibota on vdd 0 rd_integrator
XCMPP intp tri cmpp ibcmp1 on vdd 0 rd_pwm_comparator
XCMPN intn tri cmpn ibcmp2 on vdd 0 rd_pwm_comparator
CLP cmpp 0 20f
CLN cmpn 0 20f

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
