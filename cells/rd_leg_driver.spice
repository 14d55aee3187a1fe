* ==============================================================================
* rd_leg_driver.spice: tapered driver chains and the switch pair of one bridge
* half, on PVDD and PVSS
* ==============================================================================

.subckt rd_leg_driver NSW_ON_B PSW_ON NSW_GATE PSW_GATE OUT PVDD PVSS

* ------------------------------------------------------------------------------
* NMOS switch driver (PVDD)
* ------------------------------------------------------------------------------
XMnd1_p   nsw_drv1  NSW_ON_B  PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=4   nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58    $ 2x unit
XMnd1_n   nsw_drv1  NSW_ON_B  PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=2   nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58    $ 2x unit
XMnd2_p   nsw_drv2  nsw_drv1  PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=18  nf=2  ad=2.61  as=5.22  pd=18.58 ps=37.16   $ taper 4.5
XMnd2_n   nsw_drv2  nsw_drv1  PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=9   nf=1  ad=2.61  as=2.61  pd=18.58 ps=18.58   $ taper 4.5
XMnd3_p   NSW_GATE  nsw_drv2  PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=84  nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.1   $ taper 4.7
XMnd3_n   NSW_GATE  nsw_drv2  PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=42  nf=6  ad=6.09  as=8.12  pd=43.74 ps=58.32   $ taper 4.7, then 4.3 into switch

* ------------------------------------------------------------------------------
* PMOS switch driver (PVDD)
* ------------------------------------------------------------------------------
XMpd1_p   psw_drv1  PSW_ON    PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=10  nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58   $ 5x unit, FO5 from NOR
XMpd1_n   psw_drv1  PSW_ON    PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=5   nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58   $ 5x unit, FO5 from NOR
XMpd2_p   psw_drv2  psw_drv1  PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=48  nf=8  ad=6.96  as=8.7   pd=50.32 ps=62.9    $ taper 4.8
XMpd2_n   psw_drv2  psw_drv1  PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=24  nf=4  ad=3.48  as=5.22  pd=25.16 ps=37.74   $ taper 4.8
XMpd3_p   PSW_GATE  psw_drv2  PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=224 nf=32 ad=32.48 as=34.51 pd=233.3 ps=247.9   $ taper 4.7
XMpd3_n   PSW_GATE  psw_drv2  PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=112 nf=16 ad=16.24 as=18.27 pd=116.6 ps=131.2   $ taper 4.7, then 4.3 into switch

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Fingers are 10 um. Diffusion areas follow even-finger sharing: nf/2 drain
* stripes and nf/2+1 source stripes, each 0.29 um long.
XMsw_p    OUT  PSW_GATE  PVDD  PVDD  sky130_fd_pr__pfet_01v8 l=0.15 w=1460 nf=146 ad=211.7 as=214.6 pd=1502 ps=1523   $ 3.0 ohm at 4348 ohm um, slow_cold
XMsw_n    OUT  NSW_GATE  PVSS  PVSS  sky130_fd_pr__nfet_01v8 l=0.15 w=540  nf=54  ad=78.3  as=81.2  pd=555.7 ps=576.2   $ 2.0 ohm at 1080 ohm um, slow_hot

.ends rd_leg_driver
