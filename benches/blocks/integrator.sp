rd_integrator operating point and averaged loop gain
* The bridge is stood in by its averaged model (gain VDD/Vtri = 3.33 a leg), so
* this bench shows the OTA's bias and the loop it closes, not the switching.

VDD   vdd  0 {vdd}
VCMS  vcms 0 {vdd/2}
IBIAS ibota 0 5u
VON   on   0 {vdd}
VMUTE mute 0 0
VRST  rst  0 0

* ------------------------------------------------------------------------------
* Sources behind 10 kohm and the averaged bridge
* ------------------------------------------------------------------------------
RSP vcms inp 10k
RSN vcms inn 10k
BFP fbpd 0 V = max(0, min({vdd}, {vdd/2} + (1/0.3)*(v(intp) - {vdd/2})))
BFN fbnd 0 V = max(0, min({vdd}, {vdd/2} + (1/0.3)*(v(intn) - {vdd/2})))
VIP fbpd fbp dc 0 ac 0.5
VIN fbnd fbn dc 0 ac 0.5 180

* carrier ladder taps for the overload clamps, through their own resistance
VCLH  clamph_s 0 {0.675*vdd}
RCLH  clamph_s clamph 86k
VCLL  clampl_s 0 {0.325*vdd}
RCLL  clampl_s clampl 86k
XDUT inp inn fbp fbn intp intn vcms clamph clampl mute rst ibota on vdd 0 rd_integrator
CLP intp 0 120f
CLN intn 0 120f

.control
set num_threads=1
op
let idd_ua = -i(VDD)*1e6
print idd_ua v(intp) v(intn) v(xdut.sa) v(xdut.sb) v(xdut.fa) v(xdut.ka) v(xdut.tail) v(xdut.cmfb) v(xdut.vpc) v(xdut.vnc) v(ibota) v(xdut.cms) v(xdut.nbias)
ac dec 20 10 100meg
let loop = -(v(fbpd) - v(fbnd))/(v(fbp) - v(fbn))
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac ugf when mag=0
meas ac phase find ph when mag=0
meas ac gain1k find mag at=1e3
let ugf_khz = ugf / 1e3
print ugf_khz
.endc
.end
