* ==============================================================================
* rd_bridge_leg.spice: one bridge half, the level above its two leaf cells
* ==============================================================================
* rd_leg_control (VDD, VSS) makes the non-overlapped switch commands and their
* dead times; rd_leg_driver (PVDD, PVSS) holds the tapered chains and the
* switch pair. The decks include this file as they include the top level; the
* sign-off library lists the two leaves.

.subckt rd_bridge_leg IN OUT BEN VDD VSS PVDD PVSS
XCTL  IN BEN nsw_gate psw_gate nsw_on_b psw_on VDD VSS      rd_leg_control
XDRV  nsw_on_b psw_on nsw_gate psw_gate OUT PVDD PVSS       rd_leg_driver

* Route from the far bus ends back to the dead-time sense
Cw_nsw_gate  nsw_gate  VSS  5f
Cw_psw_gate  psw_gate  VSS  5f
.ends rd_bridge_leg
