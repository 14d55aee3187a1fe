# ridgedrive

ridgedrive is the receiver driver of a hearing-aid chip on SKY130: a closed-loop
class-D bridge with naturally sampled three-level (BD) PWM. Feedback is taken
from both bridge outputs into a fully differential integrator, so comparator,
carrier, driver and dead-time errors sit behind the integrator's DC gain. What
remains of the output offset is the OTA's input offset times the noise gain of
5, and the untrimmed bridge offset must stay below 25 mV at three sigma.

## 1. Block diagram

The integrator sums the audio sources and both bridge outputs at two summing
nodes. Each integrator output is compared with one shared triangle carrier, and
each comparator drives one half of the H-bridge.

```
            Rs 10k   Rin 90k          Cint 12.5p
   VSP ---/\/\---+--/\/\--+ mute +----||-----+
                 INP       |      |           |
                           |   +--+--------+  |     +-----------+    +-----------+
                 FBN 400k  +---| sa        |--+-----| comparator|----| bridge    |--- OUTN
   OUTN ----------/\/\-----+   |  OTA with | INTN   |  (INTN)   |    | leg N     |
                               |  CMFB     |        +-----------+    +-----------+
   OUTP ----------/\/\-----+   |           | INTP   +-----------+    +-----------+
                 FBP 400k  +---| sb        |--+-----| comparator|----| bridge    |--- OUTP
                           |   +--+--------+  |     |  (INTP)   |    | leg P     |
   VSN ---/\/\---+--/\/\--+ mute +----||-----+     +-----+-----+    +-----------+
                 INN               Cint 12.5p             |
                                                   TRI ---+--- carrier 400 kHz, 0.35 to 0.65 VDD
                                                          |    (CLK, CLKBAD watchdog, VCM)
   OUTP, OUTN --- two-pole filter --- gain-8 buffer --- VTEST (referred to VREF, test mode)
```

## 2. Blocks

Each block is one SPICE subcircuit in `cells/`, kept by hand and sized from gm/ID and
inverter delay tables that `sizing/gmid.py` makes from the PDK's own devices. The
top level `cells/ridgedrive.spice` only connects them, and
`cells/rd_bridge_leg.spice` joins rd_leg_control and rd_leg_driver into one
bridge half; the benches include both. Every res_high_po unit has
one of the kit's precision widths (1.41 um, or 0.35 um for the 100 kohm units).

| Cell | Contents |
|---|---|
| rd_integrator | res_high_po array (Rin, Rfb, test replica, units w = 1.41 l = 42.5), mute switches at the summing nodes, folded-cascode OTA with nfet_01v8_lvt inputs and resistive-sense CMFB, cap_mim_m3_1 Cint of 12.5 pF, 50 pF lvt MOS common-mode capacitors, reset switches, overload clamps (a comparator at each output against the carrier ladder's taps CLAMPH and CLAMPL, switching a 2.5 uA bias unit into its summing node). Drawn (section 3) |
| rd_carrier | current-steered integrator on four MIM units, window comparator (PMOS pair low, NMOS pair high), NOR latch, VDD ladder for thresholds, VCM and the clamp taps CLAMPH (0.675 VDD) and CLAMPL (0.325 VDD), clock watchdog with bias-loss check. Drawn (section 3) |
| rd_pwm_comparator | continuous comparator with nfet_01v8_lvt and pfet_01v8_lvt pairs in parallel, one a leg. Drawn (section 3) |
| rd_leg_control | command gate, non-overlap logic with immediate blocking, both dead-time RC delays, on VDD and VSS; one a leg. Drawn (section 3) |
| rd_leg_driver | tapered driver chains and the switch pair (2 ohm NMOS, 3 ohm PMOS), on PVDD and PVSS; one a leg. Drawn (section 3) |
| rd_sense | 1.2 Mohm and 30 pF first pole, gain-8 difference amplifier with 12 Mohm and 1.37 pF feedback, two-stage buffer |
| rd_bias | NMOS reference diode for IBIAS and a mirror bank gated by ON. Drawn (section 3) |
| rd_sequencer | SystemVerilog in `rtl/`: reset synchroniser on CLKBAD, two-flop synchronisers on EN and TEST, 8 periods for bias, CMFB and carrier, BEN and RST on one valley, mute released 8 periods later unless TEST holds it, the reverse on EN falling. Synthesised by the kit's stock OpenROAD flow (`flow/`), 73 cells. In the whole-circuit benches its pin cells are the kit's transistors and the flow's gate-level netlist runs between them in Icarus through ngspice's d_cosim (`flow/cosim.py`); the flow's transistor netlist, committed as `cells/rd_sequencer.spice` by `make sequencer-schematic` and compared with the build by signoff, is not in them (`doc/sequencer.rst`) |

The real-number model in `model/` is SystemVerilog, one module a block, with the
unchanged sequencer RTL inside. It takes its parameters from block benches of
the transistors at each corner (`rdmodel/`), runs in Verilator, and judges the
THD, enable pop and model agreement rows (`doc/distortion.rst`). The datasheet
is `doc/datasheet.rst` and the production test is `doc/tester_procedure.rst`.

## 3. Layout

### 3.1 rd_integrator

rd_integrator is drawn whole by `layout/rd_integrator.py` (gdstk), which
`make layout` runs into `build/layout/rd_integrator.gds`. No GDS is committed.
The cell is 194 um by 519.5 um (100780 um2). The OTA half sits above a channel
of met3 tracks, and the passive half (resistor arrays, Cint, common-mode
capacitors, CMFB sense resistors and their bypass MIMs) below it. Both halves
are mirrored about one vertical axis, and the A and B nets of each pair share
a channel track on their own side. A p-tap ring surrounds the OTA and another
the resistor array.

The matched groups are arranged as follows.

| Group | Units | Arrangement |
|---|---|---|
| OTA input pair | 4 + 4 nfet_01v8_lvt w = 20 l = 4, 2 fingers each | two rows, ABBA over BAAB, a dummy at each row end |
| Folding sources and bias diodes | 5 + 5 + 4 pfet_01v8 w = 20 l = 8 | one row of 17 slots, A and B centroids on the axis, three dummies |
| CMFB sinks | 2 + 2 | ABBA |
| Rin, Rfb, replica | 9 + 9, 40 + 40, 10 + 10 res_high_po w = 1.41 l = 42.5 | two rows of 59 units, A mirrored to B about the axis, a dummy at each row end |
| CMFB sense resistors | 20 + 20 res_high_po w = 0.35 l = 100 | one row, ABBA, a dummy at each end |
| Cint | 4 + 4 MIM units of 39.5 um | ABBA over BAAB |
| Common-mode capacitors | 12 + 12 lvt MOS, 2 fingers of w = 20 l = 12.5 each | mirrored about the axis |
| Overload clamps | 4 comparators, 4 switched bias units | two rows on the axis above the input pair, the INTN and sa clamps on the A side mirrored to the INTP and sb clamps on the B side, the switches into the summing nodes innermost |

The odd Rin unit count leaves each Rin string's centroid 1/18 of the 62 um row
pitch off the array centre in y, in opposite directions for A and B. Cint has
no dummy MIM units around it.

`signoff run signoff/rd_integrator.toml` checks the drawn block alone: Magic's
full DRC and the kit's KLayout deck, netgen LVS against `cells/rd_integrator.spice`,
capacitance extraction, and the CMFB phase margin of the extracted block
(core_cmfb_ac) at the four locked corners. Its planted fault returns the
bypass MIMs of the CMFB sense node to VSS in the layout script, and LVS
refuses it. In `signoff/ridgedrive.toml` the cell has its layout key, so
every whole-circuit and row bench simulates the extraction. A picture of the
layout, made by `make layout-png`, is `doc/rd_integrator_layout.png`.

### 3.2 rd_leg_driver

rd_leg_driver, the driver stage of each bridge half, is drawn whole by
`layout/rd_leg_driver.py`, which `make layout` runs into
`build/layout/rd_leg_driver.gds`. The cell is 133.1 um by 29.4 um (3913 um2).
The PMOS switch (146 fingers of 10 um) and the NMOS switch (54 fingers) are
each two rows mirrored about a shared gate channel, side by side, with their
driver chains at the outer ends. Every source and drain strip holds two licon
columns over the whole finger. met5 plates carry OUT over both arrays and
PVDD and PVSS over their sources, each joined to met2 to met4 bands over the
rows. Each final stage drives its gate bus at the middle, and the gate ports
are labelled at the far ends. A double guard ring surrounds each array. The
strap resistances, gate-bus delays, electromigration and guard rings are in
`doc/rd_leg_driver_layout.rst`, and its picture is
`doc/rd_leg_driver_layout.png`.

`signoff run signoff/rd_leg_driver.toml` checks the drawn cell alone: both DRC
decks, LVS against `cells/rd_leg_driver.spice`, and the series resistance of
the full-scale path through two drawn stages on the extraction with wire
resistance (core_leg_driver), at most 6.0 ohm at the four locked corners. Its
planted fault contacts the switch fingers with one licon column, which LVS
passes and that row fails. In `signoff/ridgedrive.toml` every bench simulates
the cell's capacitance extraction reduced by `rdpex.reduce`, which merges the
fingers of each device (14 devices a leg instead of 285) and keeps every
extracted capacitor. The wire resistance of the switch path is not in those
benches, and costs about 0.45 points of efficiency at slow_hot.

### 3.3 Modulator blocks

rd_pwm_comparator, rd_carrier, rd_leg_control and rd_bias are each drawn whole
by their own script in `layout/`, which `make layout` runs into
`build/layout/`. Every layout script also writes the cell's LEF abstract
(`build/layout/CELL.lef`) from the same geometry: the cell's bounding box, a
pin for each port of the schematic on the metal under its label, and the rest
of its routing metal as obstructions. The table gives each cell's size and
matching.

| Cell | Size | Matching and floorplan |
|---|---|---|
| rd_pwm_comparator | 31.9 um by 88.8 um (2834 um2) | each input pair four units a side, ABBA over BAAB in two rows with a dummy at each row end; the PMOS pair in its own n-well tied to ptail; loads, turnarounds and summing mirrors side by side in one orientation, each mirror beside its diode; both legs use the one cell |
| rd_carrier | 163.8 um by 219.5 um (35956 um2) | charging source and discharging sink each beside its mirror diode between dummies; the 40-unit ladder as one row with its thr_high, VCM and thr_low taps symmetric about the middle; window-comparator pairs ABBA on the axis that TRI rises along; the four integrating MIM units in a column away from the latch, with no clock trunk within 2.4 um of TRI |
| rd_leg_control | 27.8 um by 65.8 um (1827 um2) | the two dead-time RC strings (four resistor units with a dummy at each end, MIM over the resistor bodies) as mirror copies in one tap ring; the NSW_GATE and PSW_GATE sense inputs at the two side edges, the command path in the middle |
| rd_bias | 76.2 um by 16.0 um (1222 um2) | the reference diode and the five mirrors as one common-centroid row of two fingers each (diode in the middle) with a dummy at each end; the ON switches in a row above |

Each block has its own configuration of kind analog (`signoff/CELL.toml`),
which runs both DRC decks, LVS against the schematic, the LEF check and one
locked row on the drawn block alone at the four corners:
core_pwm_comparator (each pulse of a 90 ns command at 20 mV overdrive, near
the top and the bottom of the carrier, loaded by rd_leg_control's input),
core_carrier (steady frequency from ON, TRI loaded by two comparators, and a
project row of 394 kHz or more at fast_cold), core_leg_control (both dead
times at 0.4 V from the rails, driving rd_leg_driver) and core_bias (each
output against IBIAS into the input device of its block, on the extraction
with wire resistance). The dead-time fault is a slip in
`layout/rd_leg_control.py`: a MOS decoupling array strapped to the delayed
nodes, which LVS drops as shorted dummies, fails dead_time_drawn and the
model's THD. In `signoff/ridgedrive.toml` every whole-circuit and row bench
simulates the four blocks' capacitance extractions, those of the comparator,
the carrier and the bias bank with the fingers of each device merged by
`rdpex.reduce`. Pictures of the layouts, made by `make layout-png`, are
`doc/CELL_layout.png`.

## 4. Results

The table below still gives the run of cfc9fd8, with rd_integrator and
rd_leg_driver drawn. A clean-clone run of f3d4c0b, with the four modulator
blocks drawn too and the overload clamps in, ended SIGNOFF PASS for all six
block configurations and SIGNOFF OPEN for `signoff/ridgedrive.toml`, whose
only misses are the two project rows on the pending list (comparator_edges
and overload_recovery). It took 30.9 minutes of wall time and 187.2 minutes
of CPU, 127 of them in whole-circuit runs. Its row figures at their worst
corner: offset mean -0.049 mV, offset sigma 3.05 mV (goal 9.20 mV), test-pin
mean 0.214 mV and sigma 0.73 mV (goal 2.40 mV), THD 0.070%, pop 13.05 mV,
efficiency 95.04% at slow_hot, quiescent current 140.3 uA at tt, loop phase
margin 72.4 deg, gain 3.898 to 4.012, gain at 4 kHz 11.956 dB, model
agreement -0.018 dB, THD ratio 0.97 to 1.15, CMFB margin 69.2 deg, startup
58.1 us. The layout scripts of rd_bias and rd_carrier drew a different cell
in each run until 63bc1d8 (doc/failures.rst entry 38), so that run's figures
come from one of those draws. A clean-clone run of 63bc1d8, with repeatable
layouts, gave the same verdicts in 29.3 minutes of wall time and 169.4
minutes of CPU, 113.9 of them in whole-circuit runs (testpin at fast_cold the
longest, 11.8 minutes), and a bridge offset goal of 9.27 mV.

Every figure below comes from one run of `.ci/run` (`make check`, then
`signoff run` on the three configurations side by side) on a clean clone of
commit cfc9fd8 with an empty HOME and CI=true, alone on 8 cores. It took 26.0
minutes of wall time and 153.5 minutes of CPU (user and system, by
/usr/bin/time). The tests passed (299), and the run ended SIGNOFF PASS for
`signoff/rd_integrator.toml`, `signoff/rd_leg_driver.toml` and
`signoff/ridgedrive.toml`. The whole-circuit runs took 115.4 minutes of CPU,
summed over their run folders, and the longest whole-circuit run was testpin
at fast_cold (12.0 minutes). A second clean-clone run, of cde244f (later
commits change documents only), gave every row figure identical in 20.8
minutes of wall time and 122.5 minutes of CPU, and a third, of 3d94f88
(which spells out $ROOT in one shared function), again in 21.6 minutes and
127.9 minutes of CPU. The cost of the proof, its
profile and its savings are in `doc/simulation_cost.rst`.

The netlist column says what was simulated. "Extracted" rows ran the whole
circuit, or the row bench, on the capacitance extractions of the drawn
rd_integrator and rd_leg_driver (the latter with its fingers merged, section
3.2) and on the schematics of the other blocks with estimated wire loads and
junction areas, so signoff prints them as met on the schematic. In every
whole-circuit bench the sequencer's pin cells are the kit's transistors and
the flow's gate-level netlist runs between them in Icarus (section 2).
"Model" rows take their parameters from block benches of the transistors at
the same corner.

The table gives the worst figure of each row over the four locked corners
(tt, slow_hot, slow_cold, fast_cold).

| Row | Limit | Worst figure | Where | Bench | Netlist |
|---|---|---|---|---|---|
| bridge_offset_mean | within 25 mV | -0.080 mV (-0.080 to 0.030) | tt | idle | extracted |
| bridge_offset_sigma | 8.333 mV max | 2.80 mV (30 samples, 2.71 to 2.80) | slow_hot | offset_mc | extracted |
| bridge offset, mean + 3 sigma | 25 mV max | 8.47 mV | goal | idle, offset_mc | extracted |
| test_pin_error_mean | within 5 mV | 0.213 mV (0.033 to 0.213) | fast_cold | testpin | extracted |
| test_pin_error_sigma | 1.667 mV max | 0.64 mV (30 samples, 0.60 to 0.64) | fast_cold | testpin_mc | schematic |
| test pin, mean + 3 sigma | 5 mV max | 2.14 mV | goal | testpin, testpin_mc | extracted, schematic |
| thd | 1% max | 0.067% (0.040 to 0.067) | fast_cold | thd | model |
| thd_stretch | 0.1% max | 0.067% | fast_cold | thd | model |
| enable_pop (stretch) | 20 mV max | 13.3 mV (9.8 to 13.3; 0 mV at zero offsets) | slow_hot | pop | model |
| efficiency | 80% min | 94.97% | slow_hot | fullscale | extracted |
| quiescent_current | 250 uA max | 138.7 uA | tt | idle | extracted |
| loop_phase_margin | 45 deg min | 73.2 deg (73.2 to 78.0) | fast_cold | loop_ac | extracted |
| model_agreement | within 0.3 dB | -0.018 dB (-0.018 to -0.000) | slow_cold | agree | model and extracted |
| model_thd_ratio (project row) | 0.5 to 2 | 0.911 (0.911 to 0.961) | tt | agree | model and extracted |
| main_gain_typical | 11.79 dB to 12.29 dB | 11.959 dB | tt | tone4k | extracted |
| main_gain | 3.8 to 4.2 | 3.899 (3.899 to 4.013) | fast_cold | fullscale | extracted |
| cmfb_phase_margin | 45 deg min | 69.1 deg (69.1 to 73.5) | fast_cold | cmfb_ac | extracted |
| sense_phase_margin | 45 deg min | 101.7 deg (101.7 to 113.7) | fast_cold | sense_ac | schematic |
| startup | 200 us max | 58.4 us (53.4 to 58.4) | slow_cold | idle | extracted |
| logic_bench_failures, logic_bench_checks | 0 failures, 1 check min | 0 of 87 | no corners | seq_bench | RTL and model |
| logic_reset | 0 max | 0 unknown outputs | no corners | seq_reset | RTL |
| logic_route | 0 max | 0 | flow | seq_flow | flow |
| logic_slack_slow, logic_slack_fast | 0 ns min | 0.586 ns, 0.111 ns (hold) | flow | seq_flow | flow |
| sequencer_mismatches (project row) | 0 max | 0 in 165 periods at each corner | all four | sequencer | pin cells and gate-level netlist |
| cmfb_phase_margin_drawn | 45 deg min | 69.1 deg (69.1 to 73.5) | fast_cold | core_cmfb_ac | extracted |
| driver_path_resistance_drawn | 6.0 ohm max | 5.85 ohm (3.91 to 5.85) | slow_hot | core_leg_driver | extracted with wire resistance |

agree printed the model's and the transistors' THD at 4 kHz and 70% of full
scale as 0.223% and 0.244% at tt, 0.212% and 0.220% at slow_hot, 0.232% and
0.251% at slow_cold, and 0.223% and 0.237% at fast_cold. The efficiency above
is simulated on the capacitance extraction of the driver stage; its wire and
contact resistance (1.02 ohm on the path at slow_hot, section 3.2) would take
it to about 94.5%.

The split of rd_bridge_leg into rd_leg_control and rd_leg_driver was checked
at tt before the driver stage was drawn. The split netlist gives the figures
of the unsplit one exactly once the six wire loads of the driver chain are
referred to PVSS, as the new cell must, and that change of reference alone
moved the figures as the next table shows (runs of 9af28c3, of 9af28c3 with
the loads on PVSS, and of the split c04dea0, all with `signoff sim` at tt).

| Row at tt | Before the split | Loads on PVSS | Split |
|---|---|---|---|
| bridge_offset_mean | -0.0824 mV | 0.0296 mV | 0.0296 mV |
| quiescent_current | 136.77 uA | 137.20 uA | 137.20 uA |
| startup | 56.14 us | 56.18 us | 56.18 us |
| test_pin_error_mean | 0.1057 mV | | 0.1143 mV |
| efficiency | 95.082% | | 95.076% |
| main_gain | 3.9662 | | 3.9647 |
| main_gain_typical | 11.959 dB (CI of fbd198e) | | 11.9589 dB |
| loop_phase_margin | 75.7 deg (CI of fbd198e) | | 75.7 deg |
| thd | 0.059% (CI of fbd198e) | | 0.0589% |
| enable_pop | 11.66 mV (CI of fbd198e) | | 11.657 mV |
| model_agreement | -0.006 dB (CI of fbd198e) | | -0.0056 dB |
| model_thd_ratio | 0.925 (CI of fbd198e) | | 0.932 |

The bridge offset moved by 0.11 mV, the size of the 0.10 mV by which
doubling the run moved it at slow_cold (`doc/simulation_cost.rst`, section
5), and the quiescent current by 0.3%. The other rows moved by at most
0.009 mV (test pin), 0.04% (gains) and 0.007 (THD ratio).

The next table compares, at each corner, the split schematic of the leg
(c04dea0, with its estimated wire loads) against both driver stages drawn
(cfc9fd8, the CI run above). Efficiency, quiescent current and offset come
from fullscale and idle (the schematic's tt runs from the split check above,
its other corners from `signoff sim` in a worktree); the dead times from
blk_bridge_leg on two legs at idle, from one switch gate passing 0.4 V from
its rail to the other gate passing the same level.

| Corner | Efficiency | Quiescent current | Bridge offset | Dead time, rise / fall |
|---|---|---|---|---|
| tt | 95.076% / 95.032% | 137.20 / 138.67 uA | 0.030 / -0.080 mV | 4.98 / 5.47 ns, 5.34 / 5.60 ns |
| slow_hot | 94.989% / 94.971% | 130.73 / 132.40 uA | -0.029 / 0.000 mV | 7.87 / 7.84 ns, 7.19 / 7.22 ns |
| slow_cold | 94.993% / 94.959% | 126.25 / 127.04 uA | -0.037 / 0.030 mV | 7.84 / 6.88 ns, 7.85 / 7.16 ns |
| fast_cold | 94.868% / 94.822% | 147.07 / 148.21 uA | 0.040 / 0.001 mV | 3.95 / 4.62 ns, 3.87 / 4.06 ns |

The wider drain strips of the drawn switches add 0.8 uA to 1.7 uA of
quiescent current (their charge on OUT at every in-phase edge), and the efficiency
moves by less than 0.05 points on the capacitance extraction. In the dead
time OUT passes PVSS by 648 mV to 663 mV and PVDD by 666 mV to 746 mV on the
extraction (blk_bridge_leg at full scale, slow_cold the largest), against
642 mV to 660 mV and 654 mV to 732 mV on the schematic. The outer n-tap ring
round the NMOS array and the outer p-tap ring round the PMOS array collect
what the body diodes inject (`doc/rd_leg_driver_layout.rst`, section 6).
The receiver current between EN and the first window (pop_mv of idle, times
200 ohm) reads 0.001 mV to 1.78 mV on the drawn stages and 0.002 mV to
1.09 mV on the schematic, both far below the 20 mV of the enable pop row.

The bridge offset row is the defining figure. Its mean plus three sigma at
each corner, with both drawn cells extracted, is given below with its margin
to the 25 mV row.

| Corner | Mean (mV) | Sigma (mV) | Mean + 3 sigma (mV) | Margin (mV) |
|---|---|---|---|---|
| tt | -0.0796 | 2.755 | 8.34 | 16.7 |
| slow_hot | 0.0002 | 2.796 | 8.39 | 16.6 |
| slow_cold | 0.0295 | 2.777 | 8.36 | 16.6 |
| fast_cold | 0.0005 | 2.709 | 8.13 | 16.9 |

Both drawn blocks pass Magic's DRC and the kit's KLayout deck with no error
and match their schematics in netgen in the same run. All five planted faults
are caught: the rd_integrator layout fault (the CMFB bypass capacitors
returned to VSS) fails LVS, the rd_leg_driver layout fault (one licon column
on the switch fingers) fails driver_path_resistance_drawn, the rd_sense fault
(its feedback-arm capacitor returned to VSS) fails sense_phase_margin, the
rd_leg_control fault (dead-time capacitors drawn 90 um for 9 um) fails thd,
and the sequencer fault (BEN left out of the reset) fails logic_reset.

The pending list holds the flow's transistor netlist of the sequencer in the
whole-circuit benches (they run its gate-level netlist in Icarus between its
pin cells on transistors). The integrator output common mode still moves
11.3 mV to 17.6 mV at an in-phase bridge edge against the plan's 5 mV target
(cm_step_mv of idle); the model shows that removing the step would raise THD
at 4 kHz from 0.22% to 0.33% (distortion document), so that target is no
longer pursued.

The crossings of the specification's ranges, the whole-circuit mismatch runs
and the power-up and bias-loss records are in `doc/crossings.rst`, with
their commands. They ran on the first comparator, on the undrawn bridge leg
and at trtol 1, and were not rerun since.

## 5. Set-up and use

Two commands do all the set-up on a fresh machine with the PDK and the tools
below. The first runs the whole amplifier at typical (idle, tone4k and fullscale,
side by side) and prints their figures. It took 6.7 minutes of wall time on a
fresh clone of f66425a with 8 cores, build included. The second passes the
tests.

```
make typical
make check
```

`make check` runs the measurement tests (pytest), draws the layout, and then
runs `signoff run` on every configuration in `signoff/`, side by side. One
bench at one corner runs with `make bench BENCH=idle CORNER=slow_cold`. The
crossings of the specification's ranges run with `make crossings`, outside CI.
`make sequencer` runs the stock flow and writes the sequencer's standard-cell
netlist for ngspice, and `make datasheet-plots` makes the datasheet's curves
(doc/plots/model_curves.py writes the model's tables first). `make profile`
measures the CPU of a whole-circuit carrier period at tt and fast_cold, and
`make settling` runs the whole-circuit benches twice as long at their rows'
worst corners (`doc/simulation_cost.rst`), both outside CI.

The project needs ngspice, Magic, netgen and KLayout, Icarus Verilog and
Verilator, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD,
Python 3 with NumPy, pytest, gdstk and matplotlib (installed by both commands
from `requirements.txt`), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command.
The layout picture uses KLayout's Python module (`$PYTHON_EXE`). Only the last line of `signoff run`,
SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

## 6. Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block, and the top level |
| layout/ | the gdstk layout script of every drawn block, and their shared drawing units and LEF writer |
| rtl/ | the SystemVerilog of rd_sequencer |
| flow/ | the stock-flow settings of rd_sequencer and the script that writes its netlist for ngspice |
| model/ | the real-number SystemVerilog model, one module a block |
| rdmodel/ | the model's parameter benches, build and run, and its measurements |
| benches/ | whole-circuit and row testbenches (plain ngspice decks), the loop_ac command bench, and the core_ benches of the drawn blocks |
| benches/blocks/ | each block's own testbenches, run at single corners outside CI |
| benches/events/ | power-up and bias-loss testbenches, run outside CI |
| benches/model/ | the thd, pop and agree command benches |
| benches/logic/ | the sequencer's reset test, self-checking bench around the model, and flow script |
| crossings/ | the configuration of the range crossings, mismatch and event runs (`make crossings`), the settling runs (`make settling`), and their measurements |
| profile/ | the CPU profile of a whole-circuit carrier period (`make profile`) |
| rdmeas/ | measurements: windows, means, Fourier gain and THD, efficiency, phase margin |
| rdpex/ | the reduction of the drawn blocks' capacitance extractions (fingers merged) |
| sizing/ | gm/ID, on-resistance and inverter delay tables from the PDK's devices |
| signoff/ | the sign-off configurations, the copies of the locked limits, the pending list |
| tests/ | measurement tests, planted faults (tests/faults/) |
| doc/ | datasheet, tester procedure, sequencer, distortion, design review, design failures, block testbench figures, crossings, comparator offset, simulation cost, the driver stage's layout, the curves and their scripts |
