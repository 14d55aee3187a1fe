.. ==============================================================================
.. design_review.rst: findings of the plan review and their fixes
.. ==============================================================================

Design review
=============

1. Scope
--------

The plan was reviewed before design by reviewers who had only the
specification, the plan and the locked limits, working concrete cases by hand.
A second reading of the plan added case S1. A second round, before the layout,
the model and the sequencer, added R11 to R15, and a third round, before the
proof's budget and the drawn driver stage, added R16 to R25, and a fourth
round, before the modulator blocks, the chopped mode and the core, added R26
to R31. Each finding below gives the
failing case, its severity, the fix and the run that covers it. A run marked
"not built" does not exist yet and stands on the pending list.

2. Findings
-----------

The table lists every finding with its present cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - A fullscale window fixed to a 150 us run had no settled 40-period
       stretch once the mute opened late, so gain and efficiency were read on
       a rising receiver current.
     - serious
     - idle and fullscale run 250 us, tone4k 400 us. Every window is counted
       in whole carrier periods from MUTE falling plus 50 us (5 L/R).
     - idle, fullscale and tone4k print window_start_us and window_periods.
       The window picker has unit tests with known signals.
   * - R2
     - At slow_cold the carrier spans 0.56 V to 1.04 V, which no single input
       pair type resolves, so a comparator misses a threshold and CLK stops.
     - serious
     - PWM comparators have nfet_01v8_lvt and pfet_01v8_lvt pairs in
       parallel. The window comparator has a PMOS pair at the low threshold
       and an NMOS pair at the high one. Input devices are named in each
       netlist.
     - blk_pwm_comparator_edge and blk_carrier at slow_cold, outside CI.
       main_gain and startup run at slow_cold in CI.
   * - R3
     - model_agreement is judged at every corner, but only tone4k at tt gave
       a transistor gain at 4 kHz.
     - serious
     - agree simulates the whole circuit at 4 kHz and the model at the same
       corner.
     - agree at all four corners in CI (model_agreement).
   * - R4
     - A series mute switch between the pin and Rin swings with the audio and
       is off for part of the swing at slow_cold, giving 0.6% to 3.5% THD.
     - serious
     - The mute switches sit at the summing-node end of Rin (nfet_01v8_lvt,
       counted in Rin). Test mode joins the summing nodes through matching
       switches and 100 kohm replicas of Rin + Rs.
     - tone4k prints thd_pct of its period on transistors. testpin reads the
       offset through the replica noise gain.
   * - R5
     - In-phase bridge edges step 2.25 uA a side into the summing nodes, move
       the integrator output common mode and shift the second leg's crossing.
     - serious
     - Matched lvt MOS capacitors at each summing node, 50 pF (4 Cint) after
       the first cut gave 26 mV with 25 pF, and a resistive-sense CMFB. The
       target is under 5 mV of output common-mode move at an edge.
     - idle prints cm_step_mv, 11.3 mV to 17.6 mV against the 5 mV target. Its
       consequence was measured on the model instead (distortion document):
       removing the step raises THD at 4 kHz, so the target was dropped.
       cmfb_ac runs with
       Rin, Rfb, Cint, the common-mode capacitors and both comparators in
       place.
   * - R6
     - BEN rose while RST still shorted Cint, so the bridge ran open loop for
       8 periods and showed the comparator offsets across the receiver.
     - serious
     - BEN rises and RST falls on the same edge. The sequencer adds 8 periods
       of mute after that valley.
     - idle prints pop_mv of the transistor start-up. pop judges enable_pop on
       the model with the sequencer RTL and stated comparator offsets; it
       reads 21.6 mV to 29.6 mV against the 20 mV stretch row (failures
       document, entry 15). seq_bench checks that BEN never rises with RST
       high.
   * - R7
     - EN gated bias and carrier directly, so the shutdown steps could not
       run and a leg could stay high with no bias.
     - serious
     - ON is EN or the sequencer's busy state. A clock watchdog raises CLKBAD
       after about 4 missing periods, and with bias lost at once, which takes
       the legs low.
     - blk_carrier_edge shows CLKBAD on a stopped clock and on lost IBCAR.
       A whole-circuit run with IBIAS removed for 50 us at tt is recorded in
       the crossings document (legs low through the gap, no receiver
       current). seq_bench runs enable, disable, EN glitches and clock loss
       and return around the model.
   * - R8
     - A supply ramping with EN high left the sequencer's flip-flops in
       random states with the loop open.
     - serious
     - CLKBAD is the asynchronous reset, high at power-up until the carrier
       runs, released through a two-flop synchroniser.
     - A whole-circuit supply ramp with EN high at slow_cold and at ff, 0 C,
       1.6 V is recorded in the crossings document, on the interim rd_control
       gates. seq_reset runs the RTL in Icarus from unknown registers, and the
       planted logic fault (BEN left out of the reset) fails it.
   * - R9
     - Gain read at the pins is Rfb / Rin = 4.44 and fails main_gain.
     - minor
     - Gain and full scale are defined against the source voltages behind the
       10 kohm resistors.
     - tone4k and fullscale read the source nodes.
   * - R10
     - The shortest full-scale pulse is a 97 ns command from a triangle tip
       only 20 mV past the integrator output, and lost width clips silently.
     - minor
     - The comparator and chain are qualified with a 90 ns command at 20 mV
       overdrive at slow_hot and slow_cold.
     - blk_pwm_comparator and blk_bridge_leg_edge at both corners, outside
       CI, each block alone.
   * - S1
     - testpin ran the symmetric circuit with the input muted, so a bridge
       offset near zero let a dead, reversed or wrong-gain sense path pass.
     - serious
     - testpin forces the bridge offset to 25 mV with a 62.5 nA bench
       current drawn from one summing node, positive at tt and slow_cold and
       negative at slow_hot and fast_cold (R25), and fails unless the bridge
       shows the forced offset with its sign.
     - testpin; unit tests with dead, reversed and half-gain sense paths at
       both signs.
   * - R11
     - Once rd_integrator has its layout key, every bench simulates its
       extraction, so a planted fault that edits only its schematic reaches
       no simulation and is no longer caught.
     - serious
     - Circuit faults are planted in blocks that stay schematic. The slip in
       rd_integrator (the common-mode sense capacitors returned to VSS) is a
       patch of the layout script, rebuilt with make layout.
     - The faults check of both configurations. The layout slip fails LVS in
       signoff/rd_integrator.toml. The circuit slip in rd_sense (its
       feedback-arm capacitor returned to VSS) fails sense_phase_margin in
       signoff/ridgedrive.toml.
   * - R12
     - A write_spice netlist of the flow's Verilog leaves the supplies open
       and orders each cell's nodes by its Verilog ports, so the sequencer
       would be rejected or miswired in every whole-circuit deck.
     - serious
     - The decks use the flow's CDL netlist written against the kit's cell
       masters, wrapped with VDD and VSS ports.
     - flow/cdl.py writes the wrapped CDL, checked port by port against the
       kit's cell SPICE. In ngspice its flip-flops count correctly only with
       a step limit near their own edges (0.1 ns, about 109 s of CPU a
       carrier period for the sequencer alone), so the decks run the flow's
       pin cells on transistors around its gate-level netlist in Icarus
       (flow/cosim.py), which the sequencer bench compares with the RTL
       period by period at every corner. The transistor netlist in the decks
       stands on the pending list (sequencer document, section 4).
   * - R13
     - The CI estimate reached 38 to 40 minutes with the layout, the model,
       the sequencer and the remaining faults run in sequence.
     - serious
     - The configurations run side by side (make signoff starts one signoff
       run a configuration), each fault aims at the shortest row that catches
       it, long benches are split, and the sequencer's cost is measured before
       the budget is set.
     - .ci/run on a clean clone, with the wall time and the slowest benches
       from report.json in the closing record. The layout fault aims at LVS
       and the circuit fault at sense_ac, the model fault at thd and the
       logic fault at seq_reset. The sequencer netlist made idle at tt take
       20.5 min of CPU against 13 min (pending list).
   * - R14
     - signoff draws mismatch only for rows with samples, so the pop bench
       runs nominal models and never sees opposite comparator offsets.
     - minor
     - The model takes stated 3-sigma offsets from recorded mismatch runs and
       prints them beside the pop figure, which is also run at zero offsets.
     - pop prints the offsets it used (comparators 25.9 mV of opposite sign,
       OTA 1.68 mV) and pop_zero_offset_mv, 0 mV at zero offsets.
   * - R15
     - The resistor ratio alone lands within 0.05 dB of the transistors, so a
       model with no loop dynamics passes model_agreement, and the model had
       no common-mode path.
     - minor
     - The model carries the common-mode path (edge current, common-mode
       capacitors, CMFB transconductance and pole), and agree prints both THD
       figures at 4 kHz under a project goal on their ratio.
     - agree prints thd_model_pct, thd_transistor_pct and thd_ratio, which the
       project row model_thd_ratio holds between 0.5 and 2.
   * - R16
     - Merging tone4k into agree left one locked row without its bench, since
       the lock names tone4k.gain_db and agree.delta_db, and saved 160 periods
       in all of CI rather than 160 a corner.
     - serious
     - tone4k and agree stay two benches. agree's transistor run reads the
       tone4k deck, so both take its step settings and run length.
     - Both rows are printed by the clean-clone CI run named in the README.
       The tone gain is now measured on one carrier period's average of both
       signals, since the bare bridge difference leaked carrier into the
       fundamental and moved 0.1 dB with the step settings
       (doc/failures.rst, entry 26).
   * - R17
     - A budget of 400 periods a corner at 2.5 s was out of reach, since the
       windows alone need about 450 periods a corner, and testpin and
       fast_cold cost more a period.
     - serious
     - The budget is whole-circuit CPU summed over run folders, with the CPU
       a period cut first. Settling is shown once outside CI by runs twice as
       long at each row's worst corner.
     - make profile (doc/simulation_cost.rst, sections 1 and 2), make settling
       (section 5), and the CPU by bench of the CI run in section 6.
   * - R18
     - The dead-time fault patches rd_bridge_leg, which stops reaching any
       simulation once the leg is drawn.
     - serious
     - rd_bridge_leg splits into rd_leg_control and rd_leg_driver, and the
       fault moves into rd_leg_control.
     - The faults check of signoff/ridgedrive.toml with the patch on
       cells/rd_leg_control.spice, in the clean-clone CI run named in the
       README.
   * - R19
     - A minimum dead-time row on a capacitance-only extraction catches
       nothing that LVS misses.
     - serious
     - The drawn driver stage is judged on the path resistance through two
       stages with wire resistance.
     - driver_path_resistance_drawn at four corners in
       signoff/rd_leg_driver.toml (3.91 to 5.85 ohm), and its layout fault of
       one licon column, which LVS passes and the row fails
       (doc/rd_leg_driver_layout.rst).
   * - R20
     - A comparator sized for 3 mV by area alone slows past the 90 ns
       command, and with 8 times the current breaks the current row.
     - serious
     - The offset sigma was broken down by device, every signal device grew
       (the spread was shared), and the branch current doubled.
     - doc/comparator_offset.rst: breakdown 8.63 mV to 3.46 mV at tt, 30
       samples a corner at 3.25 to 3.40 mV, the 90 ns command at slow_hot
       and slow_cold, loop_ac 73.2 deg worst, idle at tt 136.8 uA, pop 9.6 to
       13.1 mV.
   * - R21
     - The first driver stages sat in the VSS region though their NMOS source
       and bulk are PVSS.
     - minor
     - Every driver stage goes into rd_leg_driver on PVDD and PVSS.
     - LVS of rd_leg_driver in signoff/rd_leg_driver.toml, whose only
       supplies are PVDD and PVSS.
   * - R22
     - The electromigration note used 5 mA rms.
     - minor
     - The layout note uses 6.7 mA average, 6.84 mA rms and 7 mA peak.
     - doc/rd_leg_driver_layout.rst, section 5.
   * - R23
     - The fault budget of 10 to 15 min looked short.
     - minor
     - Faults keep a line of 10 min in the CI budget.
     - The faults' CPU from the CI run, section 6 of doc/simulation_cost.rst.
   * - R24
     - The carrier benches loaded TRI with a fixed 170 fF and pop typed in
       the old comparator sigma, so a larger comparator changed neither.
     - minor
     - The carrier benches load TRI with two rd_pwm_comparator instances,
       and pop takes the new sigma in the same change.
     - blk_carrier at tt 401.0 kHz against 395.1 kHz with 170 fF; pop at
       four corners with a sigma of 3.40 mV (doc/comparator_offset.rst).
   * - R25
     - A testpin sign per corner cannot be set in the configuration, and the
       step acceptance left out testpin and the model's block parameters.
     - minor
     - testpin takes its sign from the corner's name. The acceptance covers
       testpin, and the block parameters, which no step setting reaches
       because the settings sit in the whole-circuit decks alone.
     - testpin at the four corners in CI; the acceptance table in section 4
       of doc/simulation_cost.rst; tests of the sign table and of dead,
       reversed and half-gain sense paths.
   * - R26
     - The dead-time fault patched cells/rd_leg_control.spice and the sense
       fault cells/rd_sense.spice; once those cells have their layout keys a
       schematic patch reaches no simulation.
     - serious
     - Each fault moves into its cell's layout script in the change that
       sets the layout key, as a slip that LVS passes, with build = "make
       layout".
     - The dead-time fault is tests/faults/layout_dead_time_slip.patch (a
       MOS decoupling array strapped to the dead-time nodes), caught by
       spec:thd in signoff/ridgedrive.toml and by dead_time_drawn in
       signoff/rd_leg_control.toml. The sense fault still patches its
       schematic, since rd_sense is not drawn yet.
   * - R27
     - The shutdown row counted the bench's IBIAS current.
     - serious
     - IBIAS has its own source in the shutdown bench.
     - Not built: the core and its configuration are pending.
   * - R28
     - The core's LVS fails on the ideal wire loads of the top level and on
       the shared substrate of VSS and PVSS.
     - serious
     - A copy of the top level without wire loads, and 81/53 over PVSS.
     - Not built: the core and its configuration are pending.
   * - R29
     - The CPU budget counted from a low run.
     - serious
     - The budget counts from the highest run, and the block configurations
       run beside the whole-circuit one.
     - The clean-clone CI run of this step, with its CPU and wall time in
       doc/simulation_cost.rst.
   * - R30
     - At fast_cold and full scale the integrator slope nears the carrier
       slope, where a comparator can cross several times a period.
     - minor
     - A project row holds the drawn carrier at 394 kHz or more at
       fast_cold, and fullscale counts the comparator edges a period.
     - carrier_frequency_fast_cold in signoff/rd_carrier.toml, and
       comparator_edges in signoff/ridgedrive.toml at the four corners.
   * - R31
     - The 53 um carrier MIM breaks the kit's capm.6 rule.
     - minor
     - The capacitor is four units of 25.3 um.
     - DRC of rd_carrier; blk_carrier on the schematic before and after the
       split (doc/failures.rst).
