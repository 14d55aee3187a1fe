* ==============================================================================
* rd_integrator.spice: loop integrator, resistor array and fully differential OTA
* ==============================================================================
* Node sa is the summing node of INP and FBN, integrated onto INTN.
* Node sb is the summing node of INN and FBP, integrated onto INTP.
* INTP - INTN follows +A (sa - sb).

.subckt rd_integrator INP INN FBP FBN INTP INTN VCM CLAMPH CLAMPL MUTE RST IBOTA ON VDD VSS

* ------------------------------------------------------------------------------
* Input resistors, 9 units of 10 kohm each side
* ------------------------------------------------------------------------------
* unit res_high_po w=1.41 l=42.5 is 9.83 kohm at 27 C, 0.46% body mismatch a unit
XRINA1 INP  rina1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINA2 rina1 rina2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINA3 rina2 rina3 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINA4 rina3 rina4 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINA5 rina4 rina5 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINA6 rina5 rina6 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINA7 rina6 rina7 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINA8 rina7 rina8 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINA9 rina8 ina   VSS sky130_fd_pr__res_high_po w=1.41 l=42.5

XRINB1 INN  rinb1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINB2 rinb1 rinb2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINB3 rinb2 rinb3 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINB4 rinb3 rinb4 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINB5 rinb4 rinb5 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINB6 rinb5 rinb6 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINB7 rinb6 rinb7 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINB8 rinb7 rinb8 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRINB9 rinb8 inb   VSS sky130_fd_pr__res_high_po w=1.41 l=42.5

* ------------------------------------------------------------------------------
* Mute switches at the summing-node end
* ------------------------------------------------------------------------------
* lvt w=20 at a VDD/2 source: 0.37 kohm at tt, 0.7 kohm at slow_cold, counted in Rin
XMMUTEA ina  mute_n sa VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMMUTEB inb  mute_n sb VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Feedback resistors, 40 units each side
* ------------------------------------------------------------------------------
XRFBA1  FBN    rfba1  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA2  rfba1  rfba2  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA3  rfba2  rfba3  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA4  rfba3  rfba4  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA5  rfba4  rfba5  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA6  rfba5  rfba6  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA7  rfba6  rfba7  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA8  rfba7  rfba8  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA9  rfba8  rfba9  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA10 rfba9  rfba10 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA11 rfba10 rfba11 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA12 rfba11 rfba12 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA13 rfba12 rfba13 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA14 rfba13 rfba14 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA15 rfba14 rfba15 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA16 rfba15 rfba16 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA17 rfba16 rfba17 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA18 rfba17 rfba18 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA19 rfba18 rfba19 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA20 rfba19 rfba20 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA21 rfba20 rfba21 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA22 rfba21 rfba22 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA23 rfba22 rfba23 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA24 rfba23 rfba24 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA25 rfba24 rfba25 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA26 rfba25 rfba26 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA27 rfba26 rfba27 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA28 rfba27 rfba28 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA29 rfba28 rfba29 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA30 rfba29 rfba30 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA31 rfba30 rfba31 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA32 rfba31 rfba32 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA33 rfba32 rfba33 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA34 rfba33 rfba34 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA35 rfba34 rfba35 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA36 rfba35 rfba36 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA37 rfba36 rfba37 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA38 rfba37 rfba38 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA39 rfba38 rfba39 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBA40 rfba39 sa     VSS sky130_fd_pr__res_high_po w=1.41 l=42.5

XRFBB1  FBP    rfbb1  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB2  rfbb1  rfbb2  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB3  rfbb2  rfbb3  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB4  rfbb3  rfbb4  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB5  rfbb4  rfbb5  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB6  rfbb5  rfbb6  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB7  rfbb6  rfbb7  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB8  rfbb7  rfbb8  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB9  rfbb8  rfbb9  VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB10 rfbb9  rfbb10 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB11 rfbb10 rfbb11 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB12 rfbb11 rfbb12 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB13 rfbb12 rfbb13 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB14 rfbb13 rfbb14 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB15 rfbb14 rfbb15 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB16 rfbb15 rfbb16 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB17 rfbb16 rfbb17 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB18 rfbb17 rfbb18 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB19 rfbb18 rfbb19 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB20 rfbb19 rfbb20 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB21 rfbb20 rfbb21 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB22 rfbb21 rfbb22 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB23 rfbb22 rfbb23 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB24 rfbb23 rfbb24 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB25 rfbb24 rfbb25 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB26 rfbb25 rfbb26 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB27 rfbb26 rfbb27 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB28 rfbb27 rfbb28 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB29 rfbb28 rfbb29 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB30 rfbb29 rfbb30 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB31 rfbb30 rfbb31 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB32 rfbb31 rfbb32 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB33 rfbb32 rfbb33 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB34 rfbb33 rfbb34 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB35 rfbb34 rfbb35 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB36 rfbb35 rfbb36 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB37 rfbb36 rfbb37 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB38 rfbb37 rfbb38 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB39 rfbb38 rfbb39 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRFBB40 rfbb39 sb     VSS sky130_fd_pr__res_high_po w=1.41 l=42.5

* ------------------------------------------------------------------------------
* Test replica, 10 units each side to a common node
* ------------------------------------------------------------------------------
* Replica of Rin + Rs, so the offset sees the in-use noise gain of 5
XMREPA sa mute repa VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMREPB sb mute repb VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

XRREPA1  repa   rrepa1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPA2  rrepa1 rrepa2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPA3  rrepa2 rrepa3 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPA4  rrepa3 rrepa4 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPA5  rrepa4 rrepa5 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPA6  rrepa5 rrepa6 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPA7  rrepa6 rrepa7 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPA8  rrepa7 rrepa8 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPA9  rrepa8 rrepa9 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPA10 rrepa9 repc   VSS sky130_fd_pr__res_high_po w=1.41 l=42.5

XRREPB1  repb   rrepb1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPB2  rrepb1 rrepb2 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPB3  rrepb2 rrepb3 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPB4  rrepb3 rrepb4 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPB5  rrepb4 rrepb5 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPB6  rrepb5 rrepb6 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPB7  rrepb6 rrepb7 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPB8  rrepb7 rrepb8 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPB9  rrepb8 rrepb9 VSS sky130_fd_pr__res_high_po w=1.41 l=42.5
XRREPB10 rrepb9 repc   VSS sky130_fd_pr__res_high_po w=1.41 l=42.5

* ------------------------------------------------------------------------------
* Integrating and common-mode capacitors
* ------------------------------------------------------------------------------
* 4 x 3.125 pF MIM units a side, 12.5 pF, tau = 400 kohm x 12.5 pF = 5 us
XCINTA1 INTN sa sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5
XCINTA2 INTN sa sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5
XCINTA3 INTN sa sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5
XCINTA4 INTN sa sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5
XCINTB1 INTP sb sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5
XCINTB2 INTP sb sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5
XCINTB3 INTP sb sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5
XCINTB4 INTP sb sky130_fd_pr__cap_mim_m3_1 w=39.5 l=39.5

* lvt MOS capacitors, about 50 pF a side, carry the in-phase bridge edges
XCCMA1 VSS sa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMA2 VSS sa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMA3 VSS sa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMA4 VSS sa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMA5 VSS sa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMA6 VSS sa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMA7 VSS sa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMA8 VSS sa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMA9 VSS sa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMA10 VSS sa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMA11 VSS sa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMA12 VSS sa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMB1 VSS sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMB2 VSS sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMB3 VSS sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMB4 VSS sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMB5 VSS sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMB6 VSS sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMB7 VSS sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMB8 VSS sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMB9 VSS sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMB10 VSS sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMB11 VSS sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCCMB12 VSS sb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=12.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Reset switches across Cint
* ------------------------------------------------------------------------------
XMRSTA INTN RST sa VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSTB INTP RST sb VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------
XMMUTEIP mute_n MUTE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMUTEIN mute_n MUTE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMONIP   on_n   ON   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMONIN   on_n   ON   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* PMOS unit pfet_01v8 w=20 l=8 at 2.5 uA, gm/ID 9, the same unit as the folding sources
XMPD1  IBOTA IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPD2  IBOTA IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPNB  nbias IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPNC  vnc   IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS unit nfet_01v8 w=2 l=4 at 2.5 uA, gm/ID 10
XMNB   nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPC  vpc   nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCT  cmtail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode gate diodes, run about 0.3 V deeper than the cascodes they bias
XMPCD  vpc vpc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCD  vnc vnc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Power-down clamps
XMOFFP IBOTA ON   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFN nbias on_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFC vnc   on_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFM cmfb  on_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* nfet_01v8_lvt 4 x w=20 l=4 a side, 320 um2 for 0.5 mV sigma, 7.5 uA, gm/ID 24
XM1A1 fa sa tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1A2 fa sa tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1A3 fa sa tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1A4 fa sa tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1B1 fb sb tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1B2 fb sb tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1B3 fb sb tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1B4 fb sb tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail 6 NMOS units, 15 uA
XMT1 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Folding sources and cascodes
* ------------------------------------------------------------------------------
* 5 PMOS units a side, 12.5 uA, gm/ID 9 and 800 um2 keep their offset share near 0.2 mV
XMPA1 fa IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPA2 fa IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPA3 fa IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPA4 fa IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPA5 fa IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB1 fb IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB2 fb IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB3 fb IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB4 fb IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB5 fb IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pfet_01v8_lvt cascodes, 5 uA, gm/ID 12
XMCA INTN vpc fa VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMCB INTP vpc fb VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nfet_01v8_lvt cascodes, 5 uA, gm/ID 15
XMNCA INTN vnc ka VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCB INTP vnc kb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB-controlled sinks, 2 x w=2.2 l=8 a side, 5 uA, gm/ID 7 for a small offset share.
* Longer sinks put a CMFB pole near 500 kHz through their gate capacitance.
XMSA1 ka cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMSA2 ka cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMSB1 kb cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMSB2 kb cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* Resistive sense, 20 x 100 kohm a side (res_high_po w=0.35 l=100), bypassed for speed.
* 2 Mohm a side keeps the OTA gain near 50 dB under the sense load.
XRSP1  INTP  rsp1  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP2  rsp1  rsp2  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP3  rsp2  rsp3  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP4  rsp3  rsp4  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP5  rsp4  rsp5  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP6  rsp5  rsp6  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP7  rsp6  rsp7  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP8  rsp7  rsp8  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP9  rsp8  rsp9  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP10 rsp9  rsp10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP11 rsp10 rsp11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP12 rsp11 rsp12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP13 rsp12 rsp13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP14 rsp13 rsp14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP15 rsp14 rsp15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP16 rsp15 rsp16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP17 rsp16 rsp17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP18 rsp17 rsp18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP19 rsp18 rsp19 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSP20 rsp19 cms   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN1  INTN  rsn1  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN2  rsn1  rsn2  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN3  rsn2  rsn3  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN4  rsn3  rsn4  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN5  rsn4  rsn5  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN6  rsn5  rsn6  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN7  rsn6  rsn7  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN8  rsn7  rsn8  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN9  rsn8  rsn9  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN10 rsn9  rsn10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN11 rsn10 rsn11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN12 rsn11 rsn12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN13 rsn12 rsn13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN14 rsn13 rsn14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN15 rsn14 rsn15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN16 rsn15 rsn16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN17 rsn16 rsn17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN18 rsn17 rsn18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN19 rsn18 rsn19 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRSN20 rsn19 cms   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCSP INTP cms sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCSN INTN cms sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* Error pair nfet_01v8_lvt, 1.25 uA each, gm/ID 20, inputs near VDD/2 only
XMCM1 cmd  cms cmtail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCM2 cmr  VCM cmtail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP1 cmd  cmd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP3 cmr  cmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP2 cmfb cmd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Diode sets the sinks at 4 times the sensing branch
XMCD cmfb cmfb VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=8 ad=0.319 as=0.319 pd=2.78 ps=2.78

* ------------------------------------------------------------------------------
* Overload clamps
* ------------------------------------------------------------------------------
* While the bridge clips, the loop is open and the integrator would wind up
* towards the rails. Each output is compared with the carrier ladder's taps
* just outside the carrier (CLAMPH 0.675 VDD, CLAMPL 0.325 VDD), and past
* them a switched 2.5 uA source feeds its summing node, so the OTA stays in
* its loop and the output holds at the tap. Below the taps every switch is
* off, so the clamps carry no current in normal operation.

* tails, 0.26 uA each
XMKTH   kth   nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 1/10 of the NMOS unit
XMKTL   ktl   IBOTA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 1/10 of the PMOS unit

* high clamps, NMOS pairs on 0.675 VDD
XMKHA   khxa  INTN  kth   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ INTN above CLAMPH pulls khxa low
XMKHRA  khra  CLAMPH kth  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2.5 mV offset sigma
XMKHLA  khra  khra  VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ mirror load
XMKHMA  khxa  khra  VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ mirror load
XMKHA2  khxb  INTP  kth   VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ INTP above CLAMPH pulls khxb low
XMKHRB  khrb  CLAMPH kth  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2.5 mV offset sigma
XMKHLB  khrb  khrb  VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ mirror load
XMKHMB  khxb  khrb  VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ mirror load

* low clamps, PMOS pairs on 0.325 VDD
XMKLA   klxa  INTN  ktl   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ INTN below CLAMPL pulls klxa high
XMKLRA  klra  CLAMPL ktl  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2.5 mV offset sigma
XMKLLA  klra  klra  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ mirror load
XMKLMA  klxa  klra  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ mirror load
XMKLB   klxb  INTP  ktl   VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ INTP below CLAMPL pulls klxb high
XMKLRB  klrb  CLAMPL ktl  VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2.5 mV offset sigma
XMKLLB  klrb  klrb  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ mirror load
XMKLMB  klxb  klrb  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ mirror load

* switched sources into the summing nodes, one OTA bias unit each
XMKSHA  kiha  IBOTA VDD   VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ 2.5 uA, holds 2.5 times full scale
XMKWHA  sa    khxa  kiha  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ into sa lowers INTN
XMKSHB  kihb  IBOTA VDD   VDD sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ 2.5 uA
XMKWHB  sb    khxb  kihb  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ into sb lowers INTP
XMKSLA  kila  nbias VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 2.5 uA
XMKWLA  sa    klxa  kila  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ out of sa raises INTN
XMKSLB  kilb  nbias VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 2.5 uA
XMKWLB  sb    klxb  kilb  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ out of sb raises INTP

.ends rd_integrator
