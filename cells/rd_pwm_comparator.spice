* ==============================================================================
* rd_pwm_comparator.spice: continuous PWM comparator, rail-to-rail input
* ==============================================================================

.subckt rd_pwm_comparator INP INM OUT IBCMP ON VDD VSS

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* bias diode and mirrors, unit 1.25 uA
XMBIAS     IBCMP  IBCMP  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt l=1   w=12   nf=4 ad=1.74   as=2.61   pd=13.16 ps=19.74 $ IBCMP 5 uA, gm/ID 12, 4 units
XMPTAIL    ptail  IBCMP  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt l=1   w=6    nf=2 ad=0.87   as=1.74   pd=6.58  ps=13.16 $ 2.5 uA PMOS pair tail, 2 units
XMNFEED    nbias  IBCMP  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt l=1   w=3    nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ 1.25 uA into the NMOS bias diode, 1 unit
XMNBIAS    nbias  nbias  VSS    VSS    sky130_fd_pr__nfet_01v8_lvt l=1   w=0.8  nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18  $ 1.25 uA, gm/ID 15
XMNTAIL    ntail  nbias  VSS    VSS    sky130_fd_pr__nfet_01v8_lvt l=1   w=1.6  nf=2 ad=0.232  as=0.464  pd=2.18  ps=4.36  $ 2.5 uA NMOS pair tail, 2 units

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------
* NMOS pair, active from mid range to the top
XMINN_P    pdiode_p INP  ntail  VSS    sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3    nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ gm/ID 22, 1.25 uA
XMINN_M    pdiode_m INM  ntail  VSS    sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3    nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ gm/ID 22, 1.25 uA

* PMOS pair in its own well tied to the tail, from the bottom to mid range
XMINP_P    ndiode_p INP  ptail  ptail  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=5    nf=2 ad=0.725  as=1.45   pd=5.58  ps=11.16 $ gm/ID 15, 1.25 uA
XMINP_M    ndiode_m INM  ptail  ptail  sky130_fd_pr__pfet_01v8_lvt l=0.5 w=5    nf=2 ad=0.725  as=1.45   pd=5.58  ps=11.16 $ gm/ID 15, 1.25 uA

* ------------------------------------------------------------------------------
* Pair loads and current summing
* ------------------------------------------------------------------------------
* PMOS diode loads of the NMOS pair
XMLOADP_P  pdiode_p pdiode_p VDD VDD   sky130_fd_pr__pfet_01v8_lvt l=1   w=3    nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ gm/ID 12, 1.25 uA
XMLOADP_M  pdiode_m pdiode_m VDD VDD   sky130_fd_pr__pfet_01v8_lvt l=1   w=3    nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ gm/ID 12, 1.25 uA

* NMOS diode loads of the PMOS pair
XMLOADN_P  ndiode_p ndiode_p VSS VSS   sky130_fd_pr__nfet_01v8_lvt l=1   w=0.8  nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18  $ gm/ID 15, 1.25 uA
XMLOADN_M  ndiode_m ndiode_m VSS VSS   sky130_fd_pr__nfet_01v8_lvt l=1   w=0.8  nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18  $ gm/ID 15, 1.25 uA

* turnaround of the NMOS pair minus side
XMTURNP    nturn  pdiode_m VDD  VDD    sky130_fd_pr__pfet_01v8_lvt l=1   w=3    nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ 1:1 with its diode
XMTURNN_D  nturn  nturn  VSS    VSS    sky130_fd_pr__nfet_01v8_lvt l=1   w=0.8  nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18  $ gm/ID 15, 1.25 uA

* turnaround of the PMOS pair minus side
XMTURNN    pturn  ndiode_m VSS  VSS    sky130_fd_pr__nfet_01v8_lvt l=1   w=0.8  nf=1 ad=0.232  as=0.232  pd=2.18  ps=2.18  $ 1:1 with its diode
XMTURNP_D  pturn  pturn  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt l=1   w=3    nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ gm/ID 12, 1.25 uA

* summing node, each mirror 1:2
XMUP_P     sum    pdiode_p VDD  VDD    sky130_fd_pr__pfet_01v8_lvt l=1   w=6    nf=2 ad=0.87   as=1.74   pd=6.58  ps=13.16 $ 2 units, pull-up on INP above INM
XMUP_M     sum    pturn  VDD    VDD    sky130_fd_pr__pfet_01v8_lvt l=1   w=6    nf=2 ad=0.87   as=1.74   pd=6.58  ps=13.16 $ 2 units, pull-up on INP above INM
XMDOWN_M   sum    nturn  VSS    VSS    sky130_fd_pr__nfet_01v8_lvt l=1   w=1.6  nf=2 ad=0.232  as=0.464  pd=2.18  ps=4.36  $ 2 units, pull-down on INM above INP
XMDOWN_P   sum    ndiode_p VSS  VSS    sky130_fd_pr__nfet_01v8_lvt l=1   w=1.6  nf=2 ad=0.232  as=0.464  pd=2.18  ps=4.36  $ 2 units, pull-down on INM above INP

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
* The first inverter is built from the mirror unit devices (same L, same Wp/Wn),
* so its threshold follows the balance level of the summing node over corners.
XMINV1N    sumb   sum    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt l=1   w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ unit NMOS ratio, small load on the summing node
XMINV1P    sumb   sum    VDD    VDD    sky130_fd_pr__pfet_01v8_lvt l=1   w=1.58 nf=1 ad=0.4582 as=0.4582 pd=3.74  ps=3.74  $ unit PMOS ratio, same Wp/Wn as the mirrors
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

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_ibcmp    IBCMP    VSS 5f $ bias line across the block
Cw_nbias    nbias    VSS 2f
Cw_ntail    ntail    VSS 2f
Cw_ptail    ptail    VSS 2f
Cw_pdiode_p pdiode_p VSS 2f
Cw_pdiode_m pdiode_m VSS 2f
Cw_ndiode_p ndiode_p VSS 2f
Cw_ndiode_m ndiode_m VSS 2f
Cw_nturn    nturn    VSS 2f
Cw_pturn    pturn    VSS 2f
Cw_sum      sum      VSS 5f $ meets four mirror drains across the block
Cw_sumb     sumb     VSS 2f
Cw_onb      onb      VSS 5f $ runs to the three shut-off switches

.ends rd_pwm_comparator
