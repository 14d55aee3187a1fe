* fingers that must stay apart, beside one pair that merges, kit resistors and
* capacitors, and signoff's tie of floating metal
.subckt apart A B C G G2 VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.58 ps=3.16 w=1 l=0.15
X1 B G2 A VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=1 l=0.15
X2 A G B VDD sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=1 l=0.15
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=1 l=0.5
X4 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=2.8 as=0.4 ps=2.8 w=1 l=0.15
X5 A G C VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=1 l=0.15
X6 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=4.8 as=0.8 ps=4.8 w=2 l=0.15
X7 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=1.2 w=1 l=0.15
X8 A B VSS sky130_fd_pr__res_high_po_1p41 l=42.5
X9 A C sky130_fd_pr__cap_mim_m3_1 l=39.5 w=39.5
Rfloat0 fill 0 1e15
Cw0 A B 1.25f
Cw1 fill VSS 2.60288e-15
Cw2 G VSS 0.5f
.ends apart
