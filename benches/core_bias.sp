ridgedrive core_bias: gated mirror error of the drawn bias bank into its loads
* Each output sinks its current from the input device of the block it feeds,
* copied from that block's netlist with its sizes and junction areas. A 0 V
* source in series with each load, and one in the reference feed, reads the
* currents.

VVDD   vdd     0  {vdd}
VON    on      0  {vdd}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
IREF   vdd     ref_feed  5u
VREF   ref_feed  ibias   0

XBIAS  ibias on ibota ibcar ibcmp1 ibcmp2 ibsns vdd 0  rd_bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* rd_integrator: PMOS diodes XMPD1 and XMPD2
XMPD1  ota_load ota_load vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPD2  ota_load ota_load vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
VOTA   ota_load ibota 0

* rd_carrier: XMBIAS_DIODE
XMCAR  car_load car_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
VCAR   car_load ibcar 0

* rd_pwm_comparator, one a leg: XMBIAS
XMCMP1 cmp1_load cmp1_load vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
VCMP1  cmp1_load ibcmp1 0
XMCMP2 cmp2_load cmp2_load vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
VCMP2  cmp2_load ibcmp2 0

* rd_sense with SEN high: switch XMSWREF into the four diode units, clamp off
XMSWREF pref     0    sns_load vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCLAMP sns_load 0    0        0   sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREF1  pref     pref vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREF2  pref     pref vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREF3  pref     pref vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREF4  pref     pref vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VSNS   sns_load ibsns 0

.control
set num_threads=1
op
let reference = i(vref)
if abs(reference - 5e-6) > 1e-8
  echo "core_bias: the reference source did not settle"
  quit 1
end
foreach branch vota vcar vcmp1 vcmp2 vsns
  let error_pct = 100*(i($branch)/reference - 1)
  echo "error_pct = $&error_pct"
end
.endc
.end
