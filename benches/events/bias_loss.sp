ridgedrive bias_loss: IBIAS removed for 50 us with EN high, whole circuit
* ==============================================================================
* bias_loss.sp: bias current removed and restored while running
* ==============================================================================
.param en_at=5u lost_at=80u lost_for=50u

* ------------------------------------------------------------------------------
* Supplies through 1 ohm, 1 uF at the pins
* ------------------------------------------------------------------------------
VDDS   vdds   0 {vdd}
RVDD   vdds   vdd    1
CVDD   vdd    0      1u
VPVDDS pvdds  0 {vdd}
RPVDD  pvdds  pvdd   1
CPVDD  pvdd   0      1u
RVSS   vss    0      1
CVSS   vss    0      1u
RPVSS  pvss   0      1
CPVSS  pvss   0      1u

* ------------------------------------------------------------------------------
* Inputs shorted behind 10 kohm, receiver and tester
* ------------------------------------------------------------------------------
VSP    sp     0 {vdd/2}
VSN    sn     0 {vdd/2}
RSP    sp     inp   10k
RSN    sn     inn   10k
VLOAD  outp   load1 0
RLOAD  load1  load2 200
LLOAD  load2  outn  2m
VEN    en     0 pwl(0 0 {en_at} 0 {en_at + 20n} {vdd})
VTST   test   0     0
VREFS  vrefs  0 {vdd/2}
RREF   vrefs  vref  1k
RMET   vtest  vref  10meg
CMET   vtest  vref  100p

* ------------------------------------------------------------------------------
* Bias current with a gap, 100 ns edges
* ------------------------------------------------------------------------------
VIBM   vdd    ibsrc 0
IBIAS  ibsrc  ibias pwl(0 5u {lost_at} 5u {lost_at + 100n} 0
+                       {lost_at + lost_for} 0 {lost_at + lost_for + 100n} 5u)

.include $ROOT/cells/ridgedrive.spice
.include $ROOT/cells/rd_bridge_leg.spice
XDUT inp inn outp outn en test vtest vref ibias vdd vss pvdd pvss ridgedrive

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outp) v(outn) i(vload) v(vdds) i(vibm) v(xdut.ben) v(xdut.clk)
tran 10n 230u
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
