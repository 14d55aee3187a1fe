* ==============================================================================
* rd_leg_control.spice: command gate, non-overlap gates and dead-time delays
* of one bridge half, on VDD and VSS
* ==============================================================================

* The switch gates NSW_GATE and PSW_GATE come back from rd_leg_driver (their far
* bus ends) to the dead-time sense; NSW_ON_B and PSW_ON go out to its chains.
.subckt rd_leg_control IN BEN NSW_GATE PSW_GATE NSW_ON_B PSW_ON VDD VSS

* ------------------------------------------------------------------------------
* Command gate (VDD)
* ------------------------------------------------------------------------------
* cmd_b = NAND(IN, BEN), so BEN low leaves the NMOS switch on.
XMcmd_p1  cmd_b   IN   VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit drive, fanout 2 gates
XMcmd_p2  cmd_b   BEN  VDD   VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit drive, fanout 2 gates
XMcmd_n1  cmd_b   IN   cmd_s VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pair, 2x unit
XMcmd_n2  cmd_s   BEN  VSS   VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pair, 2x unit

* ------------------------------------------------------------------------------
* Non-overlap gates (VDD)
* ------------------------------------------------------------------------------
* NMOS side: NSW_ON_B = NAND(cmd_b, psw_late), low turns the NMOS switch on
XMnon_p1  NSW_ON_B  cmd_b     VDD    VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2x unit, fanout 1.5 into driver
XMnon_p2  NSW_ON_B  psw_late  VDD    VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2x unit, fanout 1.5 into driver
XMnon_n1  NSW_ON_B  cmd_b     non_s  VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pair, 2x unit
XMnon_n2  non_s     psw_late  VSS    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pair, 2x unit

* PMOS side: PSW_ON = NOR(cmd_b, nsw_late), high turns the PMOS switch on
XMpon_p1  pon_s   cmd_b     VDD    VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ series pair, 2x unit
XMpon_p2  PSW_ON  nsw_late  pon_s  VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ series pair, 2x unit
XMpon_n1  PSW_ON  cmd_b     VSS    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit pull-down, fanout 5 into driver
XMpon_n2  PSW_ON  nsw_late  VSS    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit pull-down, fanout 5 into driver

* ------------------------------------------------------------------------------
* Dead-time delays (VDD)
* ------------------------------------------------------------------------------
* Each switch gate is sensed, delayed by an RC of 40 kohm and 160 fF and
* squared again before it may release the opposite switch. The poly and MIM
* RC sets the dead time, because it spreads far less over corners than a
* starved inverter would. A device across each RC capacitor, driven by the
* switch gate itself, blocks the opposite switch at once when its own switch
* turns on, so a command glitch shorter than the RC can never release both.
XMnsen_p  nsw_sense_b  NSW_GATE     VDD  VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit inverter, drives 40 kohm
XMnsen_n  nsw_sense_b  NSW_GATE     VSS  VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit inverter, drives 40 kohm
XRnrc1    nsw_sense_b  nrc_1        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XRnrc2    nrc_1        nrc_2        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XRnrc3    nrc_2        nrc_3        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XRnrc4    nrc_3        nsw_rc       VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XCnrc     nsw_rc       VSS          sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ 160 fF, RC 6.5 ns
XMnclr    nsw_rc       NSW_GATE     VSS  VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clears 160 fF in about 0.5 ns
XMnlate_p nsw_late     nsw_rc       VDD  VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit inverter, slow input
XMnlate_n nsw_late     nsw_rc       VSS  VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit inverter, slow input

XMpsen_p  psw_sense_b  PSW_GATE     VDD  VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit inverter, drives 40 kohm
XMpsen_n  psw_sense_b  PSW_GATE     VSS  VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit inverter, drives 40 kohm
XRprc1    psw_sense_b  prc_1        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XRprc2    prc_1        prc_2        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XRprc3    prc_2        prc_3        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XRprc4    prc_3        psw_rc       VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XCprc     psw_rc       VSS          sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ 160 fF, RC 6.5 ns
XMpset    psw_rc       PSW_GATE     VDD  VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clears 160 fF in about 0.5 ns
XMplate_p psw_late     psw_rc       VDD  VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit inverter, slow input
XMplate_n psw_late     psw_rc       VSS  VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit inverter, slow input

.ends rd_leg_control
