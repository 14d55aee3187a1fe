* rd_leg_driver switch pair, four PMOS and two NMOS fingers, written as
* signoff extract writes Magic's netlist
.subckt rd_leg_driver NSW_ON_B PSW_ON NSW_GATE PSW_GATE OUT PVDD PVSS
X0 OUT PSW_GATE PVDD PVDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X4 PVSS NSW_GATE OUT PVSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X1 PVDD PSW_GATE OUT PVDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=0.15
X2 OUT PSW_GATE PVDD PVDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=0.15
X5 OUT NSW_GATE PVSS PVSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=1.74 ps=12 w=10 l=0.15
X3 PVDD PSW_GATE OUT PVDD sky130_fd_pr__pfet_01v8
+ ad=2.9 pd=20.58 as=0 ps=0 w=10 l=0.15
Cw0 NSW_GATE OUT 8.5e-16
Cw1 OUT PVSS 12.5f
Cw2 PSW_GATE PVDD 3.1e-15
.ends rd_leg_driver
