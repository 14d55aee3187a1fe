* ==============================================================================
* rd_bridge_leg.spice: bridge half with non-overlap and gate drivers
* ==============================================================================

.subckt rd_bridge_leg IN OUT BEN VDD VSS PVDD PVSS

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
* NMOS side: nsw_on_b = NAND(cmd_b, psw_late), low turns the NMOS switch on
XMnon_p1  nsw_on_b  cmd_b     VDD    VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2x unit, fanout 1.5 into driver
XMnon_p2  nsw_on_b  psw_late  VDD    VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2x unit, fanout 1.5 into driver
XMnon_n1  nsw_on_b  cmd_b     non_s  VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pair, 2x unit
XMnon_n2  non_s     psw_late  VSS    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pair, 2x unit

* PMOS side: psw_on = NOR(cmd_b, nsw_late), high turns the PMOS switch on
XMpon_p1  pon_s   cmd_b     VDD    VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ series pair, 2x unit
XMpon_p2  psw_on  nsw_late  pon_s  VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ series pair, 2x unit
XMpon_n1  psw_on  cmd_b     VSS    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit pull-down, fanout 5 into driver
XMpon_n2  psw_on  nsw_late  VSS    VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit pull-down, fanout 5 into driver

* ------------------------------------------------------------------------------
* Dead-time delays (VDD)
* ------------------------------------------------------------------------------
* Each switch gate is sensed, delayed by an RC of 40 kohm and 160 fF and
* squared again before it may release the opposite switch. The poly and MIM
* RC sets the dead time, because it spreads far less over corners than a
* starved inverter would. A device across each RC capacitor, driven by the
* switch gate itself, blocks the opposite switch at once when its own switch
* turns on, so a command glitch shorter than the RC can never release both.
XMnsen_p  nsw_sense_b  nsw_gate     VDD  VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit inverter, drives 40 kohm
XMnsen_n  nsw_sense_b  nsw_gate     VSS  VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit inverter, drives 40 kohm
XRnrc1    nsw_sense_b  nrc_1        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XRnrc2    nrc_1        nrc_2        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XRnrc3    nrc_2        nrc_3        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XRnrc4    nrc_3        nsw_rc       VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XCnrc     nsw_rc       VSS          sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ 160 fF, RC 6.5 ns
XMnclr    nsw_rc       nsw_gate     VSS  VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clears 160 fF in about 0.5 ns
XMnlate_p nsw_late     nsw_rc       VDD  VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit inverter, slow input
XMnlate_n nsw_late     nsw_rc       VSS  VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit inverter, slow input

XMpsen_p  psw_sense_b  psw_gate     VDD  VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit inverter, drives 40 kohm
XMpsen_n  psw_sense_b  psw_gate     VSS  VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit inverter, drives 40 kohm
XRprc1    psw_sense_b  prc_1        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XRprc2    prc_1        prc_2        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XRprc3    prc_2        prc_3        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XRprc4    prc_3        psw_rc       VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35   $ 10 kohm unit
XCprc     psw_rc       VSS          sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ 160 fF, RC 6.5 ns
XMpset    psw_rc       psw_gate     VDD  VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ clears 160 fF in about 0.5 ns
XMplate_p psw_late     psw_rc       VDD  VDD  sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit inverter, slow input
XMplate_n psw_late     psw_rc       VSS  VSS  sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit inverter, slow input

* ------------------------------------------------------------------------------
* NMOS switch driver (PVDD)
* ------------------------------------------------------------------------------
XMnd1_p   nsw_drv1  nsw_on_b  PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=4   nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ 2x unit
XMnd1_n   nsw_drv1  nsw_on_b  PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=2   nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ 2x unit
XMnd2_p   nsw_drv2  nsw_drv1  PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=18  nf=2  ad=2.61  as=5.22  pd=18.58 ps=37.16   $ taper 4.5
XMnd2_n   nsw_drv2  nsw_drv1  PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=9   nf=1  ad=2.61  as=2.61  pd=18.58 ps=18.58   $ taper 4.5
XMnd3_p   nsw_gate  nsw_drv2  PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=84  nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.1   $ taper 4.7
XMnd3_n   nsw_gate  nsw_drv2  PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=42  nf=6  ad=6.09  as=8.12  pd=43.74 ps=58.32   $ taper 4.7, then 4.3 into switch

* ------------------------------------------------------------------------------
* PMOS switch driver (PVDD)
* ------------------------------------------------------------------------------
XMpd1_p   psw_drv1  psw_on    PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=10  nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58   $ 5x unit, FO5 from NOR
XMpd1_n   psw_drv1  psw_on    PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=5   nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58   $ 5x unit, FO5 from NOR
XMpd2_p   psw_drv2  psw_drv1  PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=48  nf=8  ad=6.96  as=8.7   pd=50.32 ps=62.9    $ taper 4.8
XMpd2_n   psw_drv2  psw_drv1  PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=24  nf=4  ad=3.48  as=5.22  pd=25.16 ps=37.74   $ taper 4.8
XMpd3_p   psw_gate  psw_drv2  PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=224 nf=32 ad=32.48 as=34.51 pd=233.3 ps=247.9   $ taper 4.7
XMpd3_n   psw_gate  psw_drv2  PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=112 nf=16 ad=16.24 as=18.27 pd=116.6 ps=131.2   $ taper 4.7, then 4.3 into switch

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Fingers are 10 um. Diffusion areas follow even-finger sharing: nf/2 drain
* stripes and nf/2+1 source stripes, each 0.29 um long.
XMsw_p    OUT  psw_gate  PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=1460 nf=146 ad=211.7 as=214.6 pd=1502 ps=1523   $ 3.0 ohm at 4348 ohm um, slow_cold
XMsw_n    OUT  nsw_gate  PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=540  nf=54  ad=78.3  as=81.2  pd=555.7 ps=576.2   $ 2.0 ohm at 1080 ohm um, slow_hot

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_cmd_b        cmd_b        VSS  5f    $ crosses to both non-overlap gates
Cw_cmd_s        cmd_s        VSS  2f
Cw_non_s        non_s        VSS  2f
Cw_pon_s        pon_s        VSS  2f
Cw_nsw_on_b     nsw_on_b     VSS  2f
Cw_psw_on       psw_on       VSS  2f
Cw_nsw_sense_b  nsw_sense_b  VSS  2f
Cw_nrc_1        nrc_1        VSS  2f
Cw_nrc_2        nrc_2        VSS  2f
Cw_nrc_3        nrc_3        VSS  2f
Cw_nsw_rc       nsw_rc       VSS  2f
Cw_nsw_late     nsw_late     VSS  5f    $ back across to the PMOS side
Cw_psw_sense_b  psw_sense_b  VSS  2f
Cw_prc_1        prc_1        VSS  2f
Cw_prc_2        prc_2        VSS  2f
Cw_prc_3        prc_3        VSS  2f
Cw_psw_rc       psw_rc       VSS  2f
Cw_psw_late     psw_late     VSS  5f    $ back across to the NMOS side
Cw_nsw_drv1     nsw_drv1     VSS  2f
Cw_nsw_drv2     nsw_drv2     VSS  5f    $ fans out over 18 fingers
Cw_psw_drv1     psw_drv1     VSS  2f
Cw_psw_drv2     psw_drv2     VSS  10f   $ fans out over 48 fingers
* Gate buses run the length of the switch arrays (about 60 um and 150 um of
* wide metal), plus the sense tap back to the non-overlap gates.
Cw_nsw_gate     nsw_gate     VSS  20f
Cw_psw_gate     psw_gate     VSS  40f

.ends rd_bridge_leg
