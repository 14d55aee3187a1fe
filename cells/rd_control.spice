* ==============================================================================
* rd_control.spice: interim control gates ahead of the sequencer
* ==============================================================================
* ON  = EN
* BEN = EN and not CLKBAD
* RST = not BEN
* MUTE = TEST or not BEN
* SEN = TEST

.subckt rd_control EN TEST CLKBAD ON BEN RST MUTE SEN VDD VSS

* ------------------------------------------------------------------------------
* ON and SEN buffers
* ------------------------------------------------------------------------------
* minimum inverters, fanout about 4 at the second stage
XMONP1  en_n EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMONN1  en_n EN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMONP2  ON   en_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONN2  ON   en_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMSNP1  test_n TEST   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSNN1  test_n TEST   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSNP2  SEN    test_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSNN2  SEN    test_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* BEN and RST
* ------------------------------------------------------------------------------
XMCBP   clkok CLKBAD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCBN   clkok CLKBAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NAND of EN and clkok gives not BEN
XMNDP1  ben_n EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDP2  ben_n clkok VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDN1  ben_n EN    nand1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDN2  nand1 clkok VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BEN drives two leg inputs, RST two switch gates
XMBNP   BEN ben_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNN   BEN ben_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSP   RST BEN   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRSN   RST BEN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* MUTE
* ------------------------------------------------------------------------------
* NOR of TEST and RST, inverted
XMNRP1  nor1   TEST VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNRP2  mute_n RST  nor1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNRN1  mute_n TEST VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNRN2  mute_n RST  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMMUP   MUTE mute_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMUN   MUTE mute_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_en_n   en_n   VSS 2f
Cw_test_n test_n VSS 2f
Cw_clkok  clkok  VSS 2f
Cw_ben_n  ben_n  VSS 2f
Cw_nand1  nand1  VSS 1f
Cw_nor1   nor1   VSS 1f
Cw_mute_n mute_n VSS 2f
Cw_on     ON     VSS 50f
Cw_ben    BEN    VSS 30f
Cw_rst    RST    VSS 20f
Cw_mute   MUTE   VSS 20f
Cw_sen    SEN    VSS 20f

.ends rd_control
