* ==============================================================================
* rd_pwm_comparator.spice: continuous PWM comparator, rail-to-rail input
* ==============================================================================

.subckt rd_pwm_comparator INP INM OUT IBCMP ON VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* bias diode and mirrors, unit 1.25 uA, two units a pair device
XMBIAS     IBCMP  IBCMP  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt l=1   w=12   nf=4 ad=1.74   as=2.61   pd=13.16 ps=19.74 $ IBCMP 5 uA, gm/ID 12, 4 units
XMPTAIL    ptail  IBCMP  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt l=1   w=12   nf=4 ad=1.74   as=2.61   pd=13.16 ps=19.74 $ 5 uA PMOS pair tail, 4 units, doubled for speed with the larger loads
XMNFEED    nbias  IBCMP  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt l=1   w=6    nf=2 ad=0.87   as=1.74   pd=6.58  ps=13.16 $ 2.5 uA into the NMOS bias diode, 2 units
XMNBIAS    nbias  nbias  VSS    VSS    sky130_fd_pr__nfet_01v8_lvt l=1   w=1.6  nf=2 ad=0.232  as=0.464  pd=2.18  ps=4.36  $ 2.5 uA, gm/ID 15, 2 units
XMNTAIL    ntail  nbias  VSS    VSS    sky130_fd_pr__nfet_01v8_lvt l=1   w=3.2  nf=4 ad=0.464  as=0.696  pd=4.36  ps=6.54  $ 5 uA NMOS pair tail, 4 units, doubled for speed

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------
* NMOS pair, active from mid range to the top
XMINN_P    pdiode_p INP  ntail  VSS    sky130_fd_pr__nfet_01v8_lvt l=1   w=8    nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16 $ 8 um2 for a 1.2 mV offset share, gm/ID 21, 2.5 uA
XMINN_M    pdiode_m INM  ntail  VSS    sky130_fd_pr__nfet_01v8_lvt l=1   w=8    nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16 $ 8 um2 for a 1.2 mV offset share, gm/ID 21, 2.5 uA

* PMOS pair in its own well tied to the tail, from the bottom to mid range
XMINP_P    ndiode_p INP  ptail  ptail  sky130_fd_pr__pfet_01v8_lvt l=1   w=14   nf=2 ad=2.03   as=4.06   pd=14.58 ps=29.16 $ 14 um2 for a 1.0 mV offset share, gm/ID 14, 2.5 uA
XMINP_M    ndiode_m INM  ptail  ptail  sky130_fd_pr__pfet_01v8_lvt l=1   w=14   nf=2 ad=2.03   as=4.06   pd=14.58 ps=29.16 $ 14 um2 for a 1.0 mV offset share, gm/ID 14, 2.5 uA

* ------------------------------------------------------------------------------
* Pair loads and current summing
* ------------------------------------------------------------------------------
* PMOS diode loads of the NMOS pair
XMLOADP_P  pdiode_p pdiode_p VDD VDD   sky130_fd_pr__pfet_01v8_lvt l=2   w=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ gm/ID 8 at 2.5 uA on 8 um2, 0.7 mV offset share
XMLOADP_M  pdiode_m pdiode_m VDD VDD   sky130_fd_pr__pfet_01v8_lvt l=2   w=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ gm/ID 8 at 2.5 uA on 8 um2, 0.7 mV offset share

* NMOS diode loads of the PMOS pair
XMLOADN_P  ndiode_p ndiode_p VSS VSS   sky130_fd_pr__nfet_01v8_lvt l=2   w=1.6  nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78  $ gm/ID 12 at 2.5 uA on 3.2 um2, 0.9 mV offset share
XMLOADN_M  ndiode_m ndiode_m VSS VSS   sky130_fd_pr__nfet_01v8_lvt l=2   w=1.6  nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78  $ gm/ID 12 at 2.5 uA on 3.2 um2, 0.9 mV offset share

* turnaround of the NMOS pair minus side
XMTURNP    nturn  pdiode_m VDD  VDD    sky130_fd_pr__pfet_01v8_lvt l=2   w=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 1:1 with its diode, 0.7 mV offset share
XMTURNN_D  nturn  nturn  VSS    VSS    sky130_fd_pr__nfet_01v8_lvt l=2   w=1.6  nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78  $ as the diode loads, 1.0 mV offset share

* turnaround of the PMOS pair minus side
XMTURNN    pturn  ndiode_m VSS  VSS    sky130_fd_pr__nfet_01v8_lvt l=2   w=1.6  nf=1 ad=0.464  as=0.464  pd=3.78  ps=3.78  $ 1:1 with its diode, 1.0 mV offset share
XMTURNP_D  pturn  pturn  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt l=2   w=4    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ as the diode loads, 0.7 mV offset share

* summing node, each mirror 1:2
XMUP_P     sum    pdiode_p VDD  VDD    sky130_fd_pr__pfet_01v8_lvt l=2   w=8    nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16 $ 2 units, pull-up on INP above INM, 0.5 mV offset share
XMUP_M     sum    pturn  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt l=2   w=8    nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16 $ 2 units, pull-up on INP above INM, 0.5 mV offset share
XMDOWN_M   sum    nturn  VSS    VSS    sky130_fd_pr__nfet_01v8_lvt l=2   w=3.2  nf=2 ad=0.464  as=0.928  pd=3.78  ps=7.56  $ 2 units, pull-down on INM above INP, 0.7 mV offset share
XMDOWN_P   sum    ndiode_p VSS  VSS    sky130_fd_pr__nfet_01v8_lvt l=2   w=3.2  nf=2 ad=0.464  as=0.928  pd=3.78  ps=7.56  $ 2 units, pull-down on INM above INP, 0.7 mV offset share

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
* The first inverter is built from the mirror unit devices (same L, same Wp/Wn),
* so its threshold follows the balance level of the summing node over corners.
XMINV1N    sumb   sum    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt l=2   w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ unit NMOS ratio, small load on the summing node
XMINV1P    sumb   sum    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt l=2   w=1.05 nf=1 ad=0.3045 as=0.3045 pd=2.68  ps=2.68  $ unit PMOS ratio, same Wp/Wn as the mirrors
XMINV2N    OUT    sumb   VSS    VSS    sky130_fd_pr__nfet_01v8     l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 20 fF load, under FO4
XMINV2P    OUT    sumb   VDD    VDD    sky130_fd_pr__pfet_01v8     l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ 2x NMOS for equal edges

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
XMONBN     onb    ON     VSS    VSS    sky130_fd_pr__nfet_01v8     l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
XMONBP     onb    ON     VDD    VDD    sky130_fd_pr__pfet_01v8     l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ minimum, 2x
XMOFFPB    IBCMP  ON     VDD    VDD    sky130_fd_pr__pfet_01v8     l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ shuts every PMOS mirror
XMOFFNB    nbias  onb    VSS    VSS    sky130_fd_pr__nfet_01v8     l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ shuts the NMOS tail
XMOFFSUM   sum    onb    VSS    VSS    sky130_fd_pr__nfet_01v8     l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ holds OUT low

.ends rd_pwm_comparator
