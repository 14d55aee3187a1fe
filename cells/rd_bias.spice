* ==============================================================================
* rd_bias.spice: bias diode and gated mirror bank
* ==============================================================================

.subckt rd_bias IBIAS ON IBOTA IBCAR IBCMP1 IBCMP2 IBSNS VDD VSS

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
* nfet_01v8 w=6.5 l=4 at 5 uA, gm/ID 12 keeps Vdsat near 0.15 V for low-headroom pins
XMD    IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=4 ad=1.885 as=1.885 pd=13.58 ps=13.58

* ------------------------------------------------------------------------------
* Mirror bank, 1:1 each
* ------------------------------------------------------------------------------
XMOTA  dota  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=4 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMCAR  dcar  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=4 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMCMP1 dcmp1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=4 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMCMP2 dcmp2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=4 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMSNS  dsns  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=4 ad=1.885 as=1.885 pd=13.58 ps=13.58

* ------------------------------------------------------------------------------
* ON gates
* ------------------------------------------------------------------------------
* Series switches rather than a grounded diode gate, so the bench's IBIAS
* current always has its path and the pin never floats up when ON is low.
* w=2 l=0.15 drops about 10 mV at 5 uA
XSOTA  IBOTA  ON dota  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCAR  IBCAR  ON dcar  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCMP1 IBCMP1 ON dcmp1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCMP2 IBCMP2 ON dcmp2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSSNS  IBSNS  ON dsns  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rd_bias
