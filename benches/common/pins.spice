* ==============================================================================
* pins.spice: pin conditions of the whole-circuit testbenches
* ==============================================================================
* The including deck sets sig_dc, sig_amp, sig_freq (differential source
* voltages), en_at (EN rise), test_on (TEST level, 0 or 1), and over_dc,
* over_at and over_len (a differential step added to the sources from over_at
* for over_len).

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
* Audio sources behind 10 kohm, common mode VDD/2
* ------------------------------------------------------------------------------
VSP sp 0 dc {vdd/2 + sig_dc/2} sin({vdd/2 + sig_dc/2} {sig_amp/2} {sig_freq} 0 0 0)
VSN sn 0 dc {vdd/2 - sig_dc/2} sin({vdd/2 - sig_dc/2} {sig_amp/2} {sig_freq} 0 0 180)
VOVP spo sp pwl(0 0 {over_at} 0 {over_at + 20n} {over_dc/2} {over_at + over_len} {over_dc/2}
+                {over_at + over_len + 20n} 0)
VOVN sno sn pwl(0 0 {over_at} 0 {over_at + 20n} {-over_dc/2} {over_at + over_len} {-over_dc/2}
+                {over_at + over_len + 20n} 0)
RSP spo inp 10k
RSN sno inn 10k

* ------------------------------------------------------------------------------
* Receiver: 200 ohm in series with 2 mH
* ------------------------------------------------------------------------------
VLOAD outp load1 0
RLOAD load1 load2 200
LLOAD load2 outn 2m

* ------------------------------------------------------------------------------
* Control, bias and tester
* ------------------------------------------------------------------------------
VEN   en   0 pwl(0 0 {en_at} 0 {en_at + 20n} {vdd})
VTST  test 0 {test_on * vdd}
IBIAS vdd  ibias 5u
VREFS vrefs 0 {vdd/2}
RREF  vrefs vref 1k
RMET  vtest vref 10meg
CMET  vtest vref 100p

.include $ROOT/cells/ridgedrive.spice
.include $ROOT/cells/rd_bridge_leg.spice
XDUT inp inn outp outn en test vtest vref ibias vdd vss pvdd pvss ridgedrive
