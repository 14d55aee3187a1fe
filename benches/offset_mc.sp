ridgedrive offset_mc: bridge differential at which the integrator balances
* The bridge pins are driven from the bench and searched. The loop would settle
* where INTP = INTN, so that balance is the bridge offset of this sample.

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
* carrier ladder taps for the overload clamps, through their own resistance
VCLH  clamph_s 0 {0.675*vdd}
RCLH  clamph_s clamph 86k
VCLL  clampl_s 0 {0.325*vdd}
RCLL  clampl_s clampl 86k
XDUT  inp inn fbp fbn intp intn vcms clamph clampl mute rst ibota on vdd 0 rd_integrator
CLP intp 0 120f
CLN intn 0 120f

.control
set num_threads=1

* Bisection on the bridge differential: a DC sweep crosses the saturated
* region point by point with gmin stepping and takes minutes at slow corners.
* Every vector is made before the first op, so it stays in the constant plot
* across the operating points.
let lo = -0.1
let hi = 0.1
let mid = 0
let step = 0
let balance = 0
let balance_lo = 0
let balance_hi = 0
let bracketed = 0
let vout_offset_mv = 0
alter VBD dc = lo
op
let balance_lo = v(intp) - v(intn)
alter VBD dc = hi
op
let balance_hi = v(intp) - v(intn)
let bracketed = balance_lo * balance_hi lt 0
if bracketed
  while step < 22
    let mid = (lo + hi) / 2
    alter VBD dc = mid
    op
    let balance = v(intp) - v(intn)
    if balance * balance_lo gt 0
      let lo = mid
    else
      let hi = mid
    end
    let step = step + 1
  end
  let vout_offset_mv = 1000 * (lo + hi) / 2
  print vout_offset_mv
else
  echo "offset_mc: the integrator does not balance between -100 mV and +100 mV"
end
.endc
.end
