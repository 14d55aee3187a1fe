* a common-centroid pair of four units a side (ABBA over BAAB) in a well tied
* to its tail, with a shorted dummy at each row end
.subckt pair INP INM ptail da db
X0 ptail ptail ptail ptail sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4.2 as=0.6 ps=4.2 w=3.5 l=1
X1 da INP ptail ptail sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4.2 as=1.0 ps=7.6 w=3.5 l=1
X2 ptail INM db ptail sky130_fd_pr__pfet_01v8_lvt ad=1.0 pd=7.6 as=0.6 ps=4.2 w=3.5 l=1
X3 db INM ptail ptail sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4.2 as=1.0 ps=7.6 w=3.5 l=1
X4 ptail INP da ptail sky130_fd_pr__pfet_01v8_lvt ad=1.0 pd=7.6 as=0.6 ps=4.2 w=3.5 l=1
X5 ptail ptail ptail ptail sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4.2 as=0.6 ps=4.2 w=3.5 l=1
X6 db INM ptail ptail sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4.2 as=1.0 ps=7.6 w=3.5 l=1
X7 ptail INP da ptail sky130_fd_pr__pfet_01v8_lvt ad=1.0 pd=7.6 as=0.6 ps=4.2 w=3.5 l=1
X8 da INP ptail ptail sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4.2 as=1.0 ps=7.6 w=3.5 l=1
X9 ptail INM db ptail sky130_fd_pr__pfet_01v8_lvt ad=1.0 pd=7.6 as=0.6 ps=4.2 w=3.5 l=1
C0 INP ptail 2.1f
.ends pair
