*==============================================================================
* rd_carrier.spice: triangle carrier, window comparator and watchdog
*==============================================================================

.subckt rd_carrier TRI CLK CLKBAD VCM CLAMPH CLAMPL IBCAR ON VDD VSS

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
XMN_ON_B        on_b         ON           VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum inverter, ON drives few gates
XMP_ON_B        on_b         ON           VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ minimum inverter, ON drives few gates
XMN_ON_BUF      on_buf       on_b         VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ FO4 taper, on_buf fans out to ten clamps
XMP_ON_BUF      on_buf       on_b         VDD          VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94       $ FO4 taper, on_buf fans out to ten clamps

*------------------------------------------------------------------------------
* Bias mirrors
*------------------------------------------------------------------------------
* IBCAR is the diode of every PMOS mirror, all at L = 2 for output resistance
XMBIAS_DIODE    IBCAR        IBCAR        VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=16    l=2    nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16         $ gm/ID 10, 5 uA from rd_bias
XMBIAS_OFF      IBCAR        on_buf       VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ pull-up, off current only
XMBIAS_NREF     bias_n       IBCAR        VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ 2.5 uA into the NMOS diode
XMBIAS_NDIODE   bias_n       bias_n       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=2     l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ gm/ID 12, 2.5 uA
XMBIAS_NOFF     bias_n       on_b         VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ pull-down, off current only

*------------------------------------------------------------------------------
* Threshold ladder
*------------------------------------------------------------------------------
* 40 units of 9.8 kohm, taps at 14, 20 and 26 units from the top; CLAMPH and
* CLAMPL (13 and 27 units) set the integrator's overload clamps
XRLADDER_1      VDD          ladder_1     VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_2      ladder_1     ladder_2     VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_3      ladder_2     ladder_3     VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_4      ladder_3     ladder_4     VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_5      ladder_4     ladder_5     VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_6      ladder_5     ladder_6     VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_7      ladder_6     ladder_7     VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_8      ladder_7     ladder_8     VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_9      ladder_8     ladder_9     VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_10     ladder_9     ladder_10    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_11     ladder_10    ladder_11    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_12     ladder_11    ladder_12    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_13     ladder_12    CLAMPH    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_14     CLAMPH    thr_high     VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_15     thr_high     ladder_15    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_16     ladder_15    ladder_16    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_17     ladder_16    ladder_17    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_18     ladder_17    ladder_18    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_19     ladder_18    ladder_19    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_20     ladder_19    VCM          VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_21     VCM          ladder_21    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_22     ladder_21    ladder_22    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_23     ladder_22    ladder_23    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_24     ladder_23    ladder_24    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_25     ladder_24    ladder_25    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_26     ladder_25    thr_low      VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_27     thr_low      CLAMPL    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_28     CLAMPL    ladder_28    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_29     ladder_28    ladder_29    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_30     ladder_29    ladder_30    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_31     ladder_30    ladder_31    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_32     ladder_31    ladder_32    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_33     ladder_32    ladder_33    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_34     ladder_33    ladder_34    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_35     ladder_34    ladder_35    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_36     ladder_35    ladder_36    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_37     ladder_36    ladder_37    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_38     ladder_37    ladder_38    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_39     ladder_38    ladder_39    VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XRLADDER_40     ladder_39    ladder_foot  VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, matched string
XMLADDER_FOOT   ladder_foot  on_buf       VSS          VSS  sky130_fd_pr__nfet_01v8      w=4     l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16           $ 200 ohm, 0.05% of the ladder

*------------------------------------------------------------------------------
* Current-steered integrator
*------------------------------------------------------------------------------
XMUP_SOURCE     up_drain     IBCAR        VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ 2.5 uA charge, half the diode
XMUP_STEER      TRI          clk_b        up_drain     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ steering switch, 2.5 uA
XMUP_DUMP       VSS          CLK          up_drain     VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ steering switch, 2.5 uA
XMDN_SINK       down_drain   bias_n       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.9   l=2    nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38         $ 0.95 x the NMOS diode, trims the duty to 50%
XMDN_STEER      TRI          clk_b        down_drain   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ steering switch, 2.5 uA
XMDN_DUMP       VDD          CLK          down_drain   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ steering switch, 2.5 uA
XMTRI_CLAMP     TRI          on_b         VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ holds TRI low while off
* Four units, each under the 40 um plate side that the kit deck allows (capm.6)
XCTRI_1         TRI          VSS          sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3  $ trimmed on the drawn cell for its TRI wiring and comparator delay, 400 kHz at tt
XCTRI_2         TRI          VSS          sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3  $ trimmed on the drawn cell for its TRI wiring and comparator delay, 400 kHz at tt
XCTRI_3         TRI          VSS          sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3  $ trimmed on the drawn cell for its TRI wiring and comparator delay, 400 kHz at tt
XCTRI_4         TRI          VSS          sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3  $ trimmed on the drawn cell for its TRI wiring and comparator delay, 400 kHz at tt

*------------------------------------------------------------------------------
* Low comparator
*------------------------------------------------------------------------------
* PMOS pair, because at 1.6 V the 0.35 VDD tap leaves an NMOS pair no headroom
XMLOW_TAIL      low_tail     IBCAR        VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=9.6   l=2    nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78       $ 9.6/16 of the diode, 3 uA tail
XMLOW_INP_1     low_diode    TRI          low_tail     VDD  sky130_fd_pr__pfet_01v8_lvt  w=3.2   l=0.5  nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98         $ half, ABBA, gm/ID 15, 1.5 uA
XMLOW_INP_2     low_diode    TRI          low_tail     VDD  sky130_fd_pr__pfet_01v8_lvt  w=3.2   l=0.5  nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98         $ half, ABBA, gm/ID 15, 1.5 uA
XMLOW_INM_1     low_out1     thr_low      low_tail     VDD  sky130_fd_pr__pfet_01v8_lvt  w=3.2   l=0.5  nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98         $ half, ABBA, gm/ID 15, 1.5 uA
XMLOW_INM_2     low_out1     thr_low      low_tail     VDD  sky130_fd_pr__pfet_01v8_lvt  w=3.2   l=0.5  nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98         $ half, ABBA, gm/ID 15, 1.5 uA
XMLOW_LOADD     low_diode    low_diode    VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ gm/ID 14, 1.5 uA, short for speed
XMLOW_LOAD      low_out1     low_diode    VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ gm/ID 14, 1.5 uA, short for speed
XMLOW_GAIN      low_out2     low_out1     VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.6   l=0.5  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78         $ 1.4 x load, pulls against 2 uA
XMLOW_SOURCE    low_out2     IBCAR        VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=6.4   l=2    nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38       $ 6.4/16 of the diode, 2 uA
XMLOW_OFF1      low_out1     on_b         VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ off clamp
XMLOW_OFF2      low_out2     on_buf       VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ off clamp, reads TRI below
XMN_LOW1        below_b      low_out2     VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, squares the stage output
XMP_LOW1        below_b      low_out2     VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ minimum, squares the stage output
XMN_LOW2        below        below_b      VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, one latch input
XMP_LOW2        below        below_b      VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ minimum, one latch input

*------------------------------------------------------------------------------
* High comparator
*------------------------------------------------------------------------------
* NMOS pair, because at 1.6 V the 0.65 VDD tap leaves a PMOS pair no headroom
XMHIGH_TAIL     high_tail    bias_n       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=2.4   l=2    nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38         $ 1.2 x the NMOS diode, 3 uA tail
XMHIGH_INP_1    high_out1    TRI          high_tail    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ half, ABBA, gm/ID 17, 1.5 uA
XMHIGH_INP_2    high_out1    TRI          high_tail    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ half, ABBA, gm/ID 17, 1.5 uA
XMHIGH_INM_1    high_diode   thr_high     high_tail    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ half, ABBA, gm/ID 17, 1.5 uA
XMHIGH_INM_2    high_diode   thr_high     high_tail    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ half, ABBA, gm/ID 17, 1.5 uA
XMHIGH_LOADD    high_diode   high_diode   VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ gm/ID 12, 1.5 uA, short for speed
XMHIGH_LOAD     high_out1    high_diode   VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ gm/ID 12, 1.5 uA, short for speed
XMHIGH_GAIN     high_out2    high_out1    VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=2.8   l=0.5  nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18         $ 1.4 x load, pulls against 2 uA
XMHIGH_SINK     high_out2    bias_n       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.6   l=2    nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78         $ 0.8 x the NMOS diode, 2 uA
XMHIGH_OFF1     high_out1    on_buf       VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ off clamp
XMHIGH_OFF2     high_out2    on_b         VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ off clamp, reads TRI below
XMN_HIGH1       above_b      high_out2    VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, squares the stage output
XMP_HIGH1       above_b      high_out2    VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ minimum, squares the stage output
XMN_HIGH2       above        above_b      VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, one latch input
XMP_HIGH2       above        above_b      VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ minimum, one latch input

*------------------------------------------------------------------------------
* Latch and clock drivers
*------------------------------------------------------------------------------
* Q is held low while ON is low, and sets as soon as ON rises because TRI starts at VSS
XMLATCH_QN1     q            above        VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NOR3, minimum
XMLATCH_QN2     q            q_b          VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NOR3, minimum
XMLATCH_QN3     q            on_b         VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NOR3, minimum
XMLATCH_QP1     q_p1         above        VDD          VDD  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ NOR3, three in series
XMLATCH_QP2     q_p2         q_b          q_p1         VDD  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ NOR3, three in series
XMLATCH_QP3     q            on_b         q_p2         VDD  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ NOR3, three in series
XMLATCH_BN1     q_b          below        VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NOR2, minimum
XMLATCH_BN2     q_b          q            VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NOR2, minimum
XMLATCH_BP1     q_bp         below        VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ NOR2, two in series
XMLATCH_BP2     q_b          q            q_bp         VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ NOR2, two in series
XMN_CLK_B       clk_b        q            VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ FO4 taper, drives steering switches
XMP_CLK_B       clk_b        q            VDD          VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94       $ FO4 taper, drives steering switches
XMN_CLK         CLK          clk_b        VSS          VSS  sky130_fd_pr__nfet_01v8      w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94       $ FO4 taper, 20 fF load and switches
XMP_CLK         CLK          clk_b        VDD          VDD  sky130_fd_pr__pfet_01v8      w=3.36  l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3         $ FO4 taper, 20 fF load and switches

*------------------------------------------------------------------------------
* Clock watchdog
*------------------------------------------------------------------------------
* The timer current comes from its own resistor and does not depend on IBCAR
XMWD_SWITCH     wd_top       on_b         VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ cuts the reference while off
XRWD_1          wd_top       wd_1         VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_2          wd_1         wd_2         VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_3          wd_2         wd_3         VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_4          wd_3         wd_4         VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_5          wd_4         wd_5         VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_6          wd_5         wd_6         VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_7          wd_6         wd_7         VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_8          wd_7         wd_8         VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_9          wd_8         wd_9         VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_10         wd_9         wd_10        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_11         wd_10        wd_11        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_12         wd_11        wd_12        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_13         wd_12        wd_13        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_14         wd_13        wd_14        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_15         wd_14        wd_15        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_16         wd_15        wd_16        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_17         wd_16        wd_17        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_18         wd_17        wd_18        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_19         wd_18        wd_19        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_20         wd_19        wd_20        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_21         wd_20        wd_21        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_22         wd_21        wd_22        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_23         wd_22        wd_23        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_24         wd_23        wd_24        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_25         wd_24        wd_25        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_26         wd_25        wd_26        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_27         wd_26        wd_27        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_28         wd_27        wd_28        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_29         wd_28        wd_29        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_30         wd_29        wd_30        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_31         wd_30        wd_31        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_32         wd_31        wd_32        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_33         wd_32        wd_33        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_34         wd_33        wd_34        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_35         wd_34        wd_35        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_36         wd_35        wd_36        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_37         wd_36        wd_37        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_38         wd_37        wd_38        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_39         wd_38        wd_39        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_40         wd_39        wd_40        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_41         wd_40        wd_41        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_42         wd_41        wd_42        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_43         wd_42        wd_43        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_44         wd_43        wd_44        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_45         wd_44        wd_45        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_46         wd_45        wd_46        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_47         wd_46        wd_47        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_48         wd_47        wd_48        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_49         wd_48        wd_49        VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
XRWD_50         wd_49        wd_ref       VSS  sky130_fd_pr__res_high_po w=1.41 l=41.35  $ 9.8 kohm unit, (VDD - Vgs) / R sets the timer current
* The diode is 16 units of the sinks, so the narrow-width shift cancels at every corner
XMWD_DIODE_1    wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_2    wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_3    wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_4    wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_5    wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_6    wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_7    wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_8    wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_9    wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_10   wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_11   wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_12   wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_13   wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_14   wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_15   wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_DIODE_16   wd_ref       wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ unit, 16 carry about 2.5 uA
XMWD_SINK_A     wd_a         wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ one unit, about 0.16 uA
XMWD_SINK_B     wd_b         wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ one unit, about 0.16 uA
XCWD_A          wd_a         VSS          sky130_fd_pr__cap_mim_m3_1 w=34.0 l=34.0  $ timeout near 5 periods
XCWD_B          wd_b         VSS          sky130_fd_pr__cap_mim_m3_1 w=34.0 l=34.0  $ timeout near 5 periods
* Timer A is recharged while CLK is high and timer B while it is low
XMWD_NANDA_N1   pre_a_b      CLK          pre_a_n      VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NAND2, minimum
XMWD_NANDA_N2   pre_a_n      on_buf       VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NAND2, minimum
XMWD_NANDA_P1   pre_a_b      CLK          VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NAND2, minimum
XMWD_NANDA_P2   pre_a_b      on_buf       VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NAND2, minimum
XMWD_CHARGE_A   wd_a         pre_a_b      VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ recharges 0.1 V in a few ns
XMWD_CLEAR_A    wd_a         on_b         VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ empties the timer while off
XMN_WD_SENSE_A  bad_a        wd_a         VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ threshold near VDD/2, long L limits crowbar
XMP_WD_SENSE_A  bad_a        wd_a         VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ threshold near VDD/2, long L limits crowbar
XMWD_NANDB_N1   pre_b_b      clk_b        pre_b_n      VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NAND2, minimum
XMWD_NANDB_N2   pre_b_n      on_buf       VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NAND2, minimum
XMWD_NANDB_P1   pre_b_b      clk_b        VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NAND2, minimum
XMWD_NANDB_P2   pre_b_b      on_buf       VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NAND2, minimum
XMWD_CHARGE_B   wd_b         pre_b_b      VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ recharges 0.1 V in a few ns
XMWD_CLEAR_B    wd_b         on_b         VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ empties the timer while off
XMN_WD_SENSE_B  bad_b        wd_b         VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ threshold near VDD/2, long L limits crowbar
XMP_WD_SENSE_B  bad_b        wd_b         VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ threshold near VDD/2, long L limits crowbar
* Bias check: a 1/16 copy of IBCAR against one timer unit, so a lost IBCAR
* raises CLKBAD at once instead of leaving unbiased comparators to drift
XMBIAS_SENSE    bias_ok      IBCAR        VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=2    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ 1/16 of the diode, about 0.3 uA
XMWD_SINK_BIAS  bias_ok      wd_ref       VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=4    nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58         $ one unit, about 0.16 uA
XMBIAS_SENSE_OFF bias_ok      on_b         VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ off clamp
XMN_BIAS_LOST   bias_lost    bias_ok      VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ slow input, long L limits crowbar
XMP_BIAS_LOST   bias_lost    bias_ok      VDD          VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ slow input, long L limits crowbar
XMWD_NOR_N1     wd_good      bad_a        VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NOR3, minimum
XMWD_NOR_N2     wd_good      bad_b        VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NOR3, minimum
XMWD_NOR_N3     wd_good      bias_lost    VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ NOR3, minimum
XMWD_NOR_P1     wd_p1        bad_a        VDD          VDD  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ NOR3, three in series
XMWD_NOR_P2     wd_p2        bad_b        wd_p1        VDD  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ NOR3, three in series
XMWD_NOR_P3     wd_good      bias_lost    wd_p2        VDD  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ NOR3, three in series
XMN_CLKBAD      CLKBAD       wd_good      VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       $ drives the reset tree input
XMP_CLKBAD      CLKBAD       wd_good      VDD          VDD  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94       $ drives the reset tree input

.ends rd_carrier
