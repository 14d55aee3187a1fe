* ==============================================================================
* rd_sense.spice: test-pin filter and gain-8 sense buffer
* ==============================================================================

.subckt rd_sense SP SN VREF VTEST SEN IBSNS VDD VSS

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMSENP    sen_n  SEN    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum inverter
XMSENN    sen_n  SEN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum inverter

* With SEN low the pin is clamped to VSS, so the rd_bias mirror behind it
* carries no current and VDD supplies nothing while the chip runs.
XMSWREF   pref   sen_n  IBSNS  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ lvt for Vsg near 0.85 V at 1.6 V, under 50 mV at 5 uA
XMCLAMP   IBSNS  sen_n  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ pin clamp
XMOFFR    pref   SEN    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ regular Vt pull-ups leak least
XMOFFF    pfold  SEN    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ folding sources off
XMOFFPC   pcas   SEN    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ PMOS cascodes off
XMOFFO    out1   SEN    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ output device off, VTEST released
XMOFFN    nbias  sen_n  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ tail and sinks off
XMOFFNC   ncas   sen_n  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ NMOS cascodes off
XMOFFM    nmir   sen_n  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ mirror gates held low

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* NMOS unit nfet_01v8_lvt w=1.3 l=2 at 1.25 uA, gm/ID 14
* PMOS unit pfet_01v8_lvt w=4 l=2 at 1.25 uA, gm/ID 10. Ratios are built from
* whole unit instances, since the kit bins the model by total width.
XMREF1    pref   pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ IBSNS diode, unit
XMREF2    pref   pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit
XMREF3    pref   pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit
XMREF4    pref   pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit
XMPNB     nbias  pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1.25 uA into the NMOS diode
XMPNC     ncas   pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1.25 uA into the NMOS cascode bias
XMNB      nbias  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.3  l=2    nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   $ 1 unit
XMTAIL    tail   nbias  VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.3  l=2    nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   $ 1 unit, pair tail
XMNF      pfold  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.3  l=2    nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   $ 1 unit into the folding diode
XMNPC     pcas   nbias  VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.3  l=2    nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   $ 1 unit through the PMOS cascode bias

* Folding diode, the same device as each folding source
XMPF      pfold  pfold  VDD    VDD  sky130_fd_pr__pfet_01v8     w=14   l=20   nf=2 ad=2.03   as=4.06   pd=14.58  ps=29.16  $ 1.25 uA, gm/ID 8

* Each cascode gate sits one resistor drop beyond a replica diode at the
* cascode's current density, so the drop of 1.25 uA in 200 kohm sets the
* folding sources and the mirror drains near 0.25 V.
XMPCD     pcas   pcas   pcasr  VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ replica of the PMOS cascodes, 1.25 uA
XMNCD     ncas   ncas   ncasr  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ replica of the NMOS cascodes, 1.25 uA

* ------------------------------------------------------------------------------
* Buffer amplifier, input stage
* ------------------------------------------------------------------------------
* Folded cascode with an nfet_01v8_lvt pair of 192 um2 a device, 0.56 mV sigma
* for the pair. Folding sources and mirror are long and at low gm/ID, which
* keeps their shares of the input offset near 0.3 mV and 0.23 mV.
XMINP     foldo  bufp   tail   VSS  sky130_fd_pr__nfet_01v8_lvt w=48   l=4    nf=4 ad=6.96   as=10.44  pd=49.16  ps=73.74  $ 0.625 uA, gm/ID 25
XMINM     foldd  bufm   tail   VSS  sky130_fd_pr__nfet_01v8_lvt w=48   l=4    nf=4 ad=6.96   as=10.44  pd=49.16  ps=73.74  $ 0.625 uA, gm/ID 25

XMFD      foldd  pfold  VDD    VDD  sky130_fd_pr__pfet_01v8     w=14   l=20   nf=2 ad=2.03   as=4.06   pd=14.58  ps=29.16  $ 1.25 uA, gm/ID 8, 280 um2
XMFO      foldo  pfold  VDD    VDD  sky130_fd_pr__pfet_01v8     w=14   l=20   nf=2 ad=2.03   as=4.06   pd=14.58  ps=29.16  $ 1.25 uA, gm/ID 8, 280 um2
XMCASD    nmir   pcas   foldd  VDD  sky130_fd_pr__pfet_01v8_lvt w=3    l=1    nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 0.625 uA, gm/ID 14
XMCASO    out1   pcas   foldo  VDD  sky130_fd_pr__pfet_01v8_lvt w=3    l=1    nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 0.625 uA, gm/ID 14

* Low-voltage cascode mirror
XMKD      nmir   ncas   sinkd  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=1    nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ 0.625 uA, gm/ID 16
XMKO      out1   ncas   sinko  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=1    nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ 0.625 uA, gm/ID 16
XMMD      sinkd  nmir   VSS    VSS  sky130_fd_pr__nfet_01v8     w=2.7  l=20   nf=1 ad=0.783  as=0.783  pd=5.98   ps=5.98   $ 0.625 uA, gm/ID 10, 54 um2
XMMO      sinko  nmir   VSS    VSS  sky130_fd_pr__nfet_01v8     w=2.7  l=20   nf=1 ad=0.783  as=0.783  pd=5.98   ps=5.98   $ 0.625 uA, gm/ID 10, 54 um2

* ------------------------------------------------------------------------------
* Buffer amplifier, output stage
* ------------------------------------------------------------------------------
XMOUTP    VTEST  out1   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    nf=2 ad=1.16   as=2.32   pd=8.58   ps=17.16  $ 7.5 uA, gm/ID 10, Vsg 0.65 V leaves the cascode 0.3 V
XMOUTN1   VTEST  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.3  l=2    nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   $ 7.5 uA sink, unit
XMOUTN2   VTEST  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.3  l=2    nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   $ unit
XMOUTN3   VTEST  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.3  l=2    nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   $ unit
XMOUTN4   VTEST  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.3  l=2    nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   $ unit
XMOUTN5   VTEST  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.3  l=2    nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   $ unit
XMOUTN6   VTEST  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.3  l=2    nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   $ unit

* Miller capacitor with a nulling resistor of one array unit. The loop gain
* in the band where Cf lifts the feedback factor is gm1 R2 Cf / Cc, near 0.7.
XCC       VTEST  comp   sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.9 pF
XRZ       comp   out1   VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, zero near 180 kHz

* ------------------------------------------------------------------------------
* Resistor array
* ------------------------------------------------------------------------------
* One res_high_po array of identical 100 kohm units (w=0.35 l=100), one
* instance each. R1 = 1.2 Mohm and R2 = 0.3 Mohm make Ra = 1.5 Mohm, and
* the feedback arms 8 Ra = 12 Mohm. R1 is large so that the idle bridge
* squares feed under 1 uA a leg into the filter.

* SP arm
XRAP1     SP     rap1   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAP2     rap1   rap2   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAP3     rap2   rap3   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAP4     rap3   rap4   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAP5     rap4   rap5   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAP6     rap5   rap6   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAP7     rap6   rap7   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAP8     rap7   rap8   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAP9     rap8   rap9   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAP10    rap9   rap10  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAP11    rap10  rap11  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAP12    rap11  f1p    VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRBP1     f1p    rbp1   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRBP2     rbp1   rbp2   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRBP3     rbp2   bufp   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP1     bufp   rfp1   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP2     rfp1   rfp2   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP3     rfp2   rfp3   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP4     rfp3   rfp4   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP5     rfp4   rfp5   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP6     rfp5   rfp6   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP7     rfp6   rfp7   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP8     rfp7   rfp8   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP9     rfp8   rfp9   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP10    rfp9   rfp10  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP11    rfp10  rfp11  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP12    rfp11  rfp12  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP13    rfp12  rfp13  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP14    rfp13  rfp14  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP15    rfp14  rfp15  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP16    rfp15  rfp16  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP17    rfp16  rfp17  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP18    rfp17  rfp18  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP19    rfp18  rfp19  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP20    rfp19  rfp20  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP21    rfp20  rfp21  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP22    rfp21  rfp22  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP23    rfp22  rfp23  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP24    rfp23  rfp24  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP25    rfp24  rfp25  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP26    rfp25  rfp26  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP27    rfp26  rfp27  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP28    rfp27  rfp28  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP29    rfp28  rfp29  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP30    rfp29  rfp30  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP31    rfp30  rfp31  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP32    rfp31  rfp32  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP33    rfp32  rfp33  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP34    rfp33  rfp34  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP35    rfp34  rfp35  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP36    rfp35  rfp36  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP37    rfp36  rfp37  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP38    rfp37  rfp38  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP39    rfp38  rfp39  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP40    rfp39  rfp40  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP41    rfp40  rfp41  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP42    rfp41  rfp42  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP43    rfp42  rfp43  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP44    rfp43  rfp44  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP45    rfp44  rfp45  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP46    rfp45  rfp46  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP47    rfp46  rfp47  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP48    rfp47  rfp48  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP49    rfp48  rfp49  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP50    rfp49  rfp50  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP51    rfp50  rfp51  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP52    rfp51  rfp52  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP53    rfp52  rfp53  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP54    rfp53  rfp54  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP55    rfp54  rfp55  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP56    rfp55  rfp56  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP57    rfp56  rfp57  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP58    rfp57  rfp58  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP59    rfp58  rfp59  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP60    rfp59  rfp60  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP61    rfp60  rfp61  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP62    rfp61  rfp62  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP63    rfp62  rfp63  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP64    rfp63  rfp64  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP65    rfp64  rfp65  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP66    rfp65  rfp66  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP67    rfp66  rfp67  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP68    rfp67  rfp68  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP69    rfp68  rfp69  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP70    rfp69  rfp70  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP71    rfp70  rfp71  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP72    rfp71  rfp72  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP73    rfp72  rfp73  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP74    rfp73  rfp74  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP75    rfp74  rfp75  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP76    rfp75  rfp76  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP77    rfp76  rfp77  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP78    rfp77  rfp78  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP79    rfp78  rfp79  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP80    rfp79  rfp80  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP81    rfp80  rfp81  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP82    rfp81  rfp82  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP83    rfp82  rfp83  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP84    rfp83  rfp84  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP85    rfp84  rfp85  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP86    rfp85  rfp86  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP87    rfp86  rfp87  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP88    rfp87  rfp88  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP89    rfp88  rfp89  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP90    rfp89  rfp90  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP91    rfp90  rfp91  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP92    rfp91  rfp92  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP93    rfp92  rfp93  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP94    rfp93  rfp94  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP95    rfp94  rfp95  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP96    rfp95  rfp96  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP97    rfp96  rfp97  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP98    rfp97  rfp98  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP99    rfp98  rfp99  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP100   rfp99  rfp100 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP101   rfp100 rfp101 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP102   rfp101 rfp102 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP103   rfp102 rfp103 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP104   rfp103 rfp104 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP105   rfp104 rfp105 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP106   rfp105 rfp106 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP107   rfp106 rfp107 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP108   rfp107 rfp108 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP109   rfp108 rfp109 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP110   rfp109 rfp110 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP111   rfp110 rfp111 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP112   rfp111 rfp112 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP113   rfp112 rfp113 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP114   rfp113 rfp114 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP115   rfp114 rfp115 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP116   rfp115 rfp116 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP117   rfp116 rfp117 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP118   rfp117 rfp118 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP119   rfp118 rfp119 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFP120   rfp119 VREF   VSS sky130_fd_pr__res_high_po w=0.35 l=100

* SN arm
XRAM1     SN     ram1   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAM2     ram1   ram2   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAM3     ram2   ram3   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAM4     ram3   ram4   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAM5     ram4   ram5   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAM6     ram5   ram6   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAM7     ram6   ram7   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAM8     ram7   ram8   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAM9     ram8   ram9   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAM10    ram9   ram10  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAM11    ram10  ram11  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRAM12    ram11  f1m    VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRBM1     f1m    rbm1   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRBM2     rbm1   rbm2   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRBM3     rbm2   bufm   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM1     bufm   rfm1   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM2     rfm1   rfm2   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM3     rfm2   rfm3   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM4     rfm3   rfm4   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM5     rfm4   rfm5   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM6     rfm5   rfm6   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM7     rfm6   rfm7   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM8     rfm7   rfm8   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM9     rfm8   rfm9   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM10    rfm9   rfm10  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM11    rfm10  rfm11  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM12    rfm11  rfm12  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM13    rfm12  rfm13  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM14    rfm13  rfm14  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM15    rfm14  rfm15  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM16    rfm15  rfm16  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM17    rfm16  rfm17  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM18    rfm17  rfm18  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM19    rfm18  rfm19  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM20    rfm19  rfm20  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM21    rfm20  rfm21  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM22    rfm21  rfm22  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM23    rfm22  rfm23  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM24    rfm23  rfm24  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM25    rfm24  rfm25  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM26    rfm25  rfm26  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM27    rfm26  rfm27  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM28    rfm27  rfm28  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM29    rfm28  rfm29  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM30    rfm29  rfm30  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM31    rfm30  rfm31  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM32    rfm31  rfm32  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM33    rfm32  rfm33  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM34    rfm33  rfm34  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM35    rfm34  rfm35  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM36    rfm35  rfm36  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM37    rfm36  rfm37  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM38    rfm37  rfm38  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM39    rfm38  rfm39  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM40    rfm39  rfm40  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM41    rfm40  rfm41  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM42    rfm41  rfm42  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM43    rfm42  rfm43  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM44    rfm43  rfm44  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM45    rfm44  rfm45  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM46    rfm45  rfm46  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM47    rfm46  rfm47  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM48    rfm47  rfm48  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM49    rfm48  rfm49  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM50    rfm49  rfm50  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM51    rfm50  rfm51  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM52    rfm51  rfm52  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM53    rfm52  rfm53  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM54    rfm53  rfm54  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM55    rfm54  rfm55  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM56    rfm55  rfm56  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM57    rfm56  rfm57  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM58    rfm57  rfm58  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM59    rfm58  rfm59  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM60    rfm59  rfm60  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM61    rfm60  rfm61  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM62    rfm61  rfm62  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM63    rfm62  rfm63  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM64    rfm63  rfm64  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM65    rfm64  rfm65  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM66    rfm65  rfm66  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM67    rfm66  rfm67  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM68    rfm67  rfm68  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM69    rfm68  rfm69  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM70    rfm69  rfm70  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM71    rfm70  rfm71  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM72    rfm71  rfm72  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM73    rfm72  rfm73  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM74    rfm73  rfm74  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM75    rfm74  rfm75  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM76    rfm75  rfm76  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM77    rfm76  rfm77  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM78    rfm77  rfm78  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM79    rfm78  rfm79  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM80    rfm79  rfm80  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM81    rfm80  rfm81  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM82    rfm81  rfm82  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM83    rfm82  rfm83  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM84    rfm83  rfm84  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM85    rfm84  rfm85  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM86    rfm85  rfm86  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM87    rfm86  rfm87  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM88    rfm87  rfm88  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM89    rfm88  rfm89  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM90    rfm89  rfm90  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM91    rfm90  rfm91  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM92    rfm91  rfm92  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM93    rfm92  rfm93  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM94    rfm93  rfm94  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM95    rfm94  rfm95  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM96    rfm95  rfm96  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM97    rfm96  rfm97  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM98    rfm97  rfm98  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM99    rfm98  rfm99  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM100   rfm99  rfm100 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM101   rfm100 rfm101 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM102   rfm101 rfm102 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM103   rfm102 rfm103 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM104   rfm103 rfm104 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM105   rfm104 rfm105 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM106   rfm105 rfm106 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM107   rfm106 rfm107 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM108   rfm107 rfm108 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM109   rfm108 rfm109 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM110   rfm109 rfm110 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM111   rfm110 rfm111 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM112   rfm111 rfm112 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM113   rfm112 rfm113 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM114   rfm113 rfm114 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM115   rfm114 rfm115 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM116   rfm115 rfm116 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM117   rfm116 rfm117 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM118   rfm117 rfm118 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM119   rfm118 rfm119 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRFM120   rfm119 VTEST  VSS sky130_fd_pr__res_high_po w=0.35 l=100

* Cascode bias drops
XRPC1     VDD    rpc1   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRPC2     rpc1   pcasr  VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRNC1     ncasr  rnc1   VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRNC2     rnc1   VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=100

* ------------------------------------------------------------------------------
* Filter capacitors
* ------------------------------------------------------------------------------
* First pole, 30 pF on each filter node, 22 kHz with R1 || R2. MOS capacitors
* are fine here because f1p and f1m sit near VDD/2, well above threshold.
XCAP1     VSS    f1p    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=80   l=13   nf=4 ad=11.6   as=17.4   pd=81.16  ps=121.7  $ 7.6 pF
XCAP2     VSS    f1p    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=80   l=13   nf=4 ad=11.6   as=17.4   pd=81.16  ps=121.7  $ 7.6 pF
XCAP3     VSS    f1p    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=80   l=13   nf=4 ad=11.6   as=17.4   pd=81.16  ps=121.7  $ 7.6 pF
XCAP4     VSS    f1p    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=80   l=13   nf=4 ad=11.6   as=17.4   pd=81.16  ps=121.7  $ 7.6 pF
XCAM1     VSS    f1m    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=80   l=13   nf=4 ad=11.6   as=17.4   pd=81.16  ps=121.7  $ 7.6 pF
XCAM2     VSS    f1m    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=80   l=13   nf=4 ad=11.6   as=17.4   pd=81.16  ps=121.7  $ 7.6 pF
XCAM3     VSS    f1m    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=80   l=13   nf=4 ad=11.6   as=17.4   pd=81.16  ps=121.7  $ 7.6 pF
XCAM4     VSS    f1m    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=80   l=13   nf=4 ad=11.6   as=17.4   pd=81.16  ps=121.7  $ 7.6 pF

* Second pole, 1.37 pF across each feedback arm, 9.7 kHz
XCFP      bufp   VREF   sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.37 pF
XCFM      bufm   VTEST  sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.37 pF

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Amplifier inputs and filter nodes cross from the resistor array to the
* amplifier and the capacitor arrays
Cw_bufp   bufp   VSS 10f
Cw_bufm   bufm   VSS 10f
Cw_f1p    f1p    VSS 10f
Cw_f1m    f1m    VSS 10f

* sen_n runs to every enable switch
Cw_sen_n  sen_n  VSS 10f

Cw_pref   pref   VSS 5f
Cw_nbias  nbias  VSS 5f
Cw_pfold  pfold  VSS 5f
Cw_pcas   pcas   VSS 5f
Cw_ncas   ncas   VSS 5f
Cw_tail   tail   VSS 5f
Cw_foldd  foldd  VSS 5f
Cw_foldo  foldo  VSS 5f
Cw_nmir   nmir   VSS 5f
Cw_out1   out1   VSS 5f
Cw_pcasr  pcasr  VSS 2f
Cw_ncasr  ncasr  VSS 2f
Cw_sinkd  sinkd  VSS 2f
Cw_sinko  sinko  VSS 2f
Cw_comp   comp   VSS 2f

* Straps between neighbouring resistor units
Cw_rap1   rap1   VSS 2f
Cw_rap2   rap2   VSS 2f
Cw_rap3   rap3   VSS 2f
Cw_rap4   rap4   VSS 2f
Cw_rap5   rap5   VSS 2f
Cw_rap6   rap6   VSS 2f
Cw_rap7   rap7   VSS 2f
Cw_rap8   rap8   VSS 2f
Cw_rap9   rap9   VSS 2f
Cw_rap10  rap10  VSS 2f
Cw_rap11  rap11  VSS 2f
Cw_rbp1   rbp1   VSS 2f
Cw_rbp2   rbp2   VSS 2f
Cw_rfp1   rfp1   VSS 2f
Cw_rfp2   rfp2   VSS 2f
Cw_rfp3   rfp3   VSS 2f
Cw_rfp4   rfp4   VSS 2f
Cw_rfp5   rfp5   VSS 2f
Cw_rfp6   rfp6   VSS 2f
Cw_rfp7   rfp7   VSS 2f
Cw_rfp8   rfp8   VSS 2f
Cw_rfp9   rfp9   VSS 2f
Cw_rfp10  rfp10  VSS 2f
Cw_rfp11  rfp11  VSS 2f
Cw_rfp12  rfp12  VSS 2f
Cw_rfp13  rfp13  VSS 2f
Cw_rfp14  rfp14  VSS 2f
Cw_rfp15  rfp15  VSS 2f
Cw_rfp16  rfp16  VSS 2f
Cw_rfp17  rfp17  VSS 2f
Cw_rfp18  rfp18  VSS 2f
Cw_rfp19  rfp19  VSS 2f
Cw_rfp20  rfp20  VSS 2f
Cw_rfp21  rfp21  VSS 2f
Cw_rfp22  rfp22  VSS 2f
Cw_rfp23  rfp23  VSS 2f
Cw_rfp24  rfp24  VSS 2f
Cw_rfp25  rfp25  VSS 2f
Cw_rfp26  rfp26  VSS 2f
Cw_rfp27  rfp27  VSS 2f
Cw_rfp28  rfp28  VSS 2f
Cw_rfp29  rfp29  VSS 2f
Cw_rfp30  rfp30  VSS 2f
Cw_rfp31  rfp31  VSS 2f
Cw_rfp32  rfp32  VSS 2f
Cw_rfp33  rfp33  VSS 2f
Cw_rfp34  rfp34  VSS 2f
Cw_rfp35  rfp35  VSS 2f
Cw_rfp36  rfp36  VSS 2f
Cw_rfp37  rfp37  VSS 2f
Cw_rfp38  rfp38  VSS 2f
Cw_rfp39  rfp39  VSS 2f
Cw_rfp40  rfp40  VSS 2f
Cw_rfp41  rfp41  VSS 2f
Cw_rfp42  rfp42  VSS 2f
Cw_rfp43  rfp43  VSS 2f
Cw_rfp44  rfp44  VSS 2f
Cw_rfp45  rfp45  VSS 2f
Cw_rfp46  rfp46  VSS 2f
Cw_rfp47  rfp47  VSS 2f
Cw_rfp48  rfp48  VSS 2f
Cw_rfp49  rfp49  VSS 2f
Cw_rfp50  rfp50  VSS 2f
Cw_rfp51  rfp51  VSS 2f
Cw_rfp52  rfp52  VSS 2f
Cw_rfp53  rfp53  VSS 2f
Cw_rfp54  rfp54  VSS 2f
Cw_rfp55  rfp55  VSS 2f
Cw_rfp56  rfp56  VSS 2f
Cw_rfp57  rfp57  VSS 2f
Cw_rfp58  rfp58  VSS 2f
Cw_rfp59  rfp59  VSS 2f
Cw_rfp60  rfp60  VSS 2f
Cw_rfp61  rfp61  VSS 2f
Cw_rfp62  rfp62  VSS 2f
Cw_rfp63  rfp63  VSS 2f
Cw_rfp64  rfp64  VSS 2f
Cw_rfp65  rfp65  VSS 2f
Cw_rfp66  rfp66  VSS 2f
Cw_rfp67  rfp67  VSS 2f
Cw_rfp68  rfp68  VSS 2f
Cw_rfp69  rfp69  VSS 2f
Cw_rfp70  rfp70  VSS 2f
Cw_rfp71  rfp71  VSS 2f
Cw_rfp72  rfp72  VSS 2f
Cw_rfp73  rfp73  VSS 2f
Cw_rfp74  rfp74  VSS 2f
Cw_rfp75  rfp75  VSS 2f
Cw_rfp76  rfp76  VSS 2f
Cw_rfp77  rfp77  VSS 2f
Cw_rfp78  rfp78  VSS 2f
Cw_rfp79  rfp79  VSS 2f
Cw_rfp80  rfp80  VSS 2f
Cw_rfp81  rfp81  VSS 2f
Cw_rfp82  rfp82  VSS 2f
Cw_rfp83  rfp83  VSS 2f
Cw_rfp84  rfp84  VSS 2f
Cw_rfp85  rfp85  VSS 2f
Cw_rfp86  rfp86  VSS 2f
Cw_rfp87  rfp87  VSS 2f
Cw_rfp88  rfp88  VSS 2f
Cw_rfp89  rfp89  VSS 2f
Cw_rfp90  rfp90  VSS 2f
Cw_rfp91  rfp91  VSS 2f
Cw_rfp92  rfp92  VSS 2f
Cw_rfp93  rfp93  VSS 2f
Cw_rfp94  rfp94  VSS 2f
Cw_rfp95  rfp95  VSS 2f
Cw_rfp96  rfp96  VSS 2f
Cw_rfp97  rfp97  VSS 2f
Cw_rfp98  rfp98  VSS 2f
Cw_rfp99  rfp99  VSS 2f
Cw_rfp100 rfp100 VSS 2f
Cw_rfp101 rfp101 VSS 2f
Cw_rfp102 rfp102 VSS 2f
Cw_rfp103 rfp103 VSS 2f
Cw_rfp104 rfp104 VSS 2f
Cw_rfp105 rfp105 VSS 2f
Cw_rfp106 rfp106 VSS 2f
Cw_rfp107 rfp107 VSS 2f
Cw_rfp108 rfp108 VSS 2f
Cw_rfp109 rfp109 VSS 2f
Cw_rfp110 rfp110 VSS 2f
Cw_rfp111 rfp111 VSS 2f
Cw_rfp112 rfp112 VSS 2f
Cw_rfp113 rfp113 VSS 2f
Cw_rfp114 rfp114 VSS 2f
Cw_rfp115 rfp115 VSS 2f
Cw_rfp116 rfp116 VSS 2f
Cw_rfp117 rfp117 VSS 2f
Cw_rfp118 rfp118 VSS 2f
Cw_rfp119 rfp119 VSS 2f
Cw_ram1   ram1   VSS 2f
Cw_ram2   ram2   VSS 2f
Cw_ram3   ram3   VSS 2f
Cw_ram4   ram4   VSS 2f
Cw_ram5   ram5   VSS 2f
Cw_ram6   ram6   VSS 2f
Cw_ram7   ram7   VSS 2f
Cw_ram8   ram8   VSS 2f
Cw_ram9   ram9   VSS 2f
Cw_ram10  ram10  VSS 2f
Cw_ram11  ram11  VSS 2f
Cw_rbm1   rbm1   VSS 2f
Cw_rbm2   rbm2   VSS 2f
Cw_rfm1   rfm1   VSS 2f
Cw_rfm2   rfm2   VSS 2f
Cw_rfm3   rfm3   VSS 2f
Cw_rfm4   rfm4   VSS 2f
Cw_rfm5   rfm5   VSS 2f
Cw_rfm6   rfm6   VSS 2f
Cw_rfm7   rfm7   VSS 2f
Cw_rfm8   rfm8   VSS 2f
Cw_rfm9   rfm9   VSS 2f
Cw_rfm10  rfm10  VSS 2f
Cw_rfm11  rfm11  VSS 2f
Cw_rfm12  rfm12  VSS 2f
Cw_rfm13  rfm13  VSS 2f
Cw_rfm14  rfm14  VSS 2f
Cw_rfm15  rfm15  VSS 2f
Cw_rfm16  rfm16  VSS 2f
Cw_rfm17  rfm17  VSS 2f
Cw_rfm18  rfm18  VSS 2f
Cw_rfm19  rfm19  VSS 2f
Cw_rfm20  rfm20  VSS 2f
Cw_rfm21  rfm21  VSS 2f
Cw_rfm22  rfm22  VSS 2f
Cw_rfm23  rfm23  VSS 2f
Cw_rfm24  rfm24  VSS 2f
Cw_rfm25  rfm25  VSS 2f
Cw_rfm26  rfm26  VSS 2f
Cw_rfm27  rfm27  VSS 2f
Cw_rfm28  rfm28  VSS 2f
Cw_rfm29  rfm29  VSS 2f
Cw_rfm30  rfm30  VSS 2f
Cw_rfm31  rfm31  VSS 2f
Cw_rfm32  rfm32  VSS 2f
Cw_rfm33  rfm33  VSS 2f
Cw_rfm34  rfm34  VSS 2f
Cw_rfm35  rfm35  VSS 2f
Cw_rfm36  rfm36  VSS 2f
Cw_rfm37  rfm37  VSS 2f
Cw_rfm38  rfm38  VSS 2f
Cw_rfm39  rfm39  VSS 2f
Cw_rfm40  rfm40  VSS 2f
Cw_rfm41  rfm41  VSS 2f
Cw_rfm42  rfm42  VSS 2f
Cw_rfm43  rfm43  VSS 2f
Cw_rfm44  rfm44  VSS 2f
Cw_rfm45  rfm45  VSS 2f
Cw_rfm46  rfm46  VSS 2f
Cw_rfm47  rfm47  VSS 2f
Cw_rfm48  rfm48  VSS 2f
Cw_rfm49  rfm49  VSS 2f
Cw_rfm50  rfm50  VSS 2f
Cw_rfm51  rfm51  VSS 2f
Cw_rfm52  rfm52  VSS 2f
Cw_rfm53  rfm53  VSS 2f
Cw_rfm54  rfm54  VSS 2f
Cw_rfm55  rfm55  VSS 2f
Cw_rfm56  rfm56  VSS 2f
Cw_rfm57  rfm57  VSS 2f
Cw_rfm58  rfm58  VSS 2f
Cw_rfm59  rfm59  VSS 2f
Cw_rfm60  rfm60  VSS 2f
Cw_rfm61  rfm61  VSS 2f
Cw_rfm62  rfm62  VSS 2f
Cw_rfm63  rfm63  VSS 2f
Cw_rfm64  rfm64  VSS 2f
Cw_rfm65  rfm65  VSS 2f
Cw_rfm66  rfm66  VSS 2f
Cw_rfm67  rfm67  VSS 2f
Cw_rfm68  rfm68  VSS 2f
Cw_rfm69  rfm69  VSS 2f
Cw_rfm70  rfm70  VSS 2f
Cw_rfm71  rfm71  VSS 2f
Cw_rfm72  rfm72  VSS 2f
Cw_rfm73  rfm73  VSS 2f
Cw_rfm74  rfm74  VSS 2f
Cw_rfm75  rfm75  VSS 2f
Cw_rfm76  rfm76  VSS 2f
Cw_rfm77  rfm77  VSS 2f
Cw_rfm78  rfm78  VSS 2f
Cw_rfm79  rfm79  VSS 2f
Cw_rfm80  rfm80  VSS 2f
Cw_rfm81  rfm81  VSS 2f
Cw_rfm82  rfm82  VSS 2f
Cw_rfm83  rfm83  VSS 2f
Cw_rfm84  rfm84  VSS 2f
Cw_rfm85  rfm85  VSS 2f
Cw_rfm86  rfm86  VSS 2f
Cw_rfm87  rfm87  VSS 2f
Cw_rfm88  rfm88  VSS 2f
Cw_rfm89  rfm89  VSS 2f
Cw_rfm90  rfm90  VSS 2f
Cw_rfm91  rfm91  VSS 2f
Cw_rfm92  rfm92  VSS 2f
Cw_rfm93  rfm93  VSS 2f
Cw_rfm94  rfm94  VSS 2f
Cw_rfm95  rfm95  VSS 2f
Cw_rfm96  rfm96  VSS 2f
Cw_rfm97  rfm97  VSS 2f
Cw_rfm98  rfm98  VSS 2f
Cw_rfm99  rfm99  VSS 2f
Cw_rfm100 rfm100 VSS 2f
Cw_rfm101 rfm101 VSS 2f
Cw_rfm102 rfm102 VSS 2f
Cw_rfm103 rfm103 VSS 2f
Cw_rfm104 rfm104 VSS 2f
Cw_rfm105 rfm105 VSS 2f
Cw_rfm106 rfm106 VSS 2f
Cw_rfm107 rfm107 VSS 2f
Cw_rfm108 rfm108 VSS 2f
Cw_rfm109 rfm109 VSS 2f
Cw_rfm110 rfm110 VSS 2f
Cw_rfm111 rfm111 VSS 2f
Cw_rfm112 rfm112 VSS 2f
Cw_rfm113 rfm113 VSS 2f
Cw_rfm114 rfm114 VSS 2f
Cw_rfm115 rfm115 VSS 2f
Cw_rfm116 rfm116 VSS 2f
Cw_rfm117 rfm117 VSS 2f
Cw_rfm118 rfm118 VSS 2f
Cw_rfm119 rfm119 VSS 2f
Cw_rpc1   rpc1   VSS 2f
Cw_rnc1   rnc1   VSS 2f

.ends rd_sense
