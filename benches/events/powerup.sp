ridgedrive powerup: VDD and PVDD ramp from 0 V with EN high, whole circuit
* ==============================================================================
* powerup.sp: supply ramp with EN already high
* ==============================================================================
.param ramp_at=1u ramp_time=20u

* ------------------------------------------------------------------------------
* Supplies ramp through 1 ohm, 1 uF at the pins
* ------------------------------------------------------------------------------
* EN follows the supply ramp, so it is high from the first millivolt
VDDS   vdds   0 pwl(0 0 {ramp_at} 0 {ramp_at + ramp_time} {vdd})
RVDD   vdds   vdd    1
CVDD   vdd    0      1u
VPVDDS pvdds  0 pwl(0 0 {ramp_at} 0 {ramp_at + ramp_time} {vdd})
RPVDD  pvdds  pvdd   1
CPVDD  pvdd   0      1u
RVSS   vss    0      1
CVSS   vss    0      1u
RPVSS  pvss   0      1
CPVSS  pvss   0      1u
VEN    en     0 pwl(0 0 {ramp_at} 0 {ramp_at + ramp_time} {vdd})

* ------------------------------------------------------------------------------
* Inputs shorted behind 10 kohm, receiver, bias and tester
* ------------------------------------------------------------------------------
ESP    sp     0 vdd 0 0.5
ESN    sn     0 vdd 0 0.5
RSP    sp     inp   10k
RSN    sn     inn   10k
VLOAD  outp   load1 0
RLOAD  load1  load2 200
LLOAD  load2  outn  2m
VTST   test   0     0
VIBM   vdd    ibsrc 0
IBIAS  ibsrc  ibias 5u
ERFS   vrefs  0 vdd 0 0.5
RREF   vrefs  vref  1k
RMET   vtest  vref  10meg
CMET   vtest  vref  100p

.include $ROOT/cells/ridgedrive.spice
.include $ROOT/cells/rd_bridge_leg.spice
XDUT inp inn outp outn en test vtest vref ibias vdd vss pvdd pvss ridgedrive

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) i(vload) v(vdds) i(vibm) v(xdut.ben) v(xdut.clk)
tran 10n 120u
let vdiff = v(outp) - v(outn)
let outp = v(outp)
let outn = v(outn)
let iload = i(vload)
let supply = v(vdds)
let ibias = i(vibm)
let ben = v(xdut.ben)
let clk = v(xdut.clk)
wrdata wave.dat vdiff outp outn iload supply ibias ben clk
.endc
.end
