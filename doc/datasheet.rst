.. ==============================================================================
.. datasheet.rst: ridgedrive receiver driver datasheet
.. ==============================================================================

ridgedrive receiver driver
==========================

1. Description
--------------

ridgedrive drives the receiver of a hearing aid from a 1.6 V to 2.0 V supply
on SKY130. It is a closed-loop class-D bridge with naturally sampled
three-level (BD) PWM at 400 kHz and a gain of 4. Feedback from both bridge
outputs into a fully differential integrator places the comparator, carrier,
driver and dead-time errors behind the integrator's DC gain, so the untrimmed
bridge offset stays within 25 mV at three sigma. At idle both legs switch in
phase and the receiver sees no differential carrier.

A test mode mutes the input and brings the bridge offset out, filtered and
multiplied by 8, on a pin referred to its own reference, where a production
tester reads it with a DC voltmeter.

2. Block diagram
----------------

The integrator sums the audio sources and both bridge outputs at two summing
nodes. Each integrator output is compared with one shared triangle carrier,
and each comparator drives one half of the H-bridge.

.. code-block:: text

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

The blocks are listed below.

================== ==========================================================================
Block              Contents
================== ==========================================================================
rd_integrator      res_high_po input, feedback and test replica resistors, mute switches,
                   folded-cascode OTA with CMFB, 12.5 pF MIM integrating capacitors
rd_carrier         triangle carrier from a current-steered integrator and window comparator,
                   clock watchdog
rd_pwm_comparator  continuous comparator, one a leg
rd_leg_control     command gate, non-overlap logic and dead-time delays, one a leg
rd_leg_driver      tapered drivers, 2 ohm NMOS and 3 ohm PMOS switches, one a leg
rd_sense           two-pole filter and gain-8 difference buffer
rd_bias            IBIAS reference and mirror bank gated by ON
rd_sequencer       enable, mute and reset sequencing on the carrier clock
================== ==========================================================================

3. Pins
-------

The pins are listed below.

============ ======== ==================================================== =============================
Pin          Type     Function                                             Condition of the figures
============ ======== ==================================================== =============================
VDD, VSS     supply   analog and logic supply                              1 ohm, 1 uF at the pin
PVDD, PVSS   supply   bridge supply, at the VDD voltage                    1 ohm, 1 uF at the pin
INP, INN     input    audio input                                          10 kohm source, at VDD/2
OUTP, OUTN   output   bridge outputs                                       200 ohm in series with 2 mH
EN           input    enable request, active high                          20 ns edges
TEST         input    test mode, mutes the input and enables the sense     20 ns edges
                      path
VTEST        output   sense output, VREF + 8 (OUTP - OUTN), filtered       10 Mohm and 100 pF to VREF
VREF         input    tester reference                                     VDD/2 through 1 kohm
IBIAS        input    bias current                                         5 uA into the pin
============ ======== ==================================================== =============================

Gain and full scale are defined against the source voltages behind the
10 kohm resistors. In band V(OUTP) - V(OUTN) = 4 (VSP - VSN), and full scale
is VSP - VSN = 0.35 V peak.

4. Operating conditions
-----------------------

The device operates over the conditions below.

============================== =============== ===============
Condition                      Min             Max
============================== =============== ===============
VDD = PVDD                     1.6 V           2.0 V
Temperature                    0 C             70 C
IBIAS                          5 uA            5 uA
Input common mode              VDD/2           VDD/2
Input, differential peak                       0.35 V
Source resistance, each input  10 kohm         10 kohm
Receiver                       200 ohm + 2 mH  200 ohm + 2 mH
============================== =============== ===============

5. Electrical characteristics
-----------------------------

The limits are the specification's. The figures are the least and the
greatest over the four corners below (and over 30 fixed-seed mismatch samples
where a sigma is given), with the tt figure where the results give it. They
come from the clean-clone CI run named in the README (ridgedrive, section 4,
Results). "Extracted" means the capacitance extractions of the drawn
rd_integrator and rd_leg_driver with every other block on its schematic, and
"schematic" means every block on its schematic.

=========== ======= ======= ======= =====================================
Corner      Process VDD (V) T (C)   res, cap
=========== ======= ======= ======= =====================================
tt          tt      1.8     27      typical
slow_hot    ss      1.6     70      high
slow_cold   ss      1.6     0       high
fast_cold   ff      2.0     0       low
=========== ======= ======= ======= =====================================

The characteristics are given below.

======================================= ================= ========= ============ ========= ========= ==============================
Parameter                               Limit             Min       Typical      Max       Netlist   Bench
======================================= ================= ========= ============ ========= ========= ==============================
Bridge offset, inputs shorted, mean     within 25 mV      -0.080 mV -0.080 mV    0.030 mV  extracted idle
Bridge offset, sigma                    8.333 mV max      2.71 mV   2.755 mV     2.80 mV   extracted offset_mc, 30 samples
Bridge offset, abs(mean) + 3 sigma      25 mV max         8.13 mV   8.34 mV      8.39 mV   extracted idle, offset_mc
Test-pin reading / 8 less offset, mean  within 5 mV       0.033 mV  0.111 mV     0.213 mV  extracted testpin
Test-pin reading / 8 less offset, sigma 1.667 mV max      0.60 mV   0.62 mV      0.64 mV   schematic testpin_mc, 30 samples
Test-pin error, abs(mean) + 3 sigma     5 mV max                                 2.14 mV   both      testpin, testpin_mc
THD, 1 kHz, 70% of full scale           1% max            0.040%    0.058%       0.067%    model     thd
THD, 1 kHz, 70% of full scale, stretch  0.1% max          0.040%    0.058%       0.067%    model     thd
Enable pop across the receiver, stretch 20 mV max         9.82 mV   11.45 mV     13.34 mV  model     pop
Efficiency, full scale, slow_hot        80% min                     94.97%                 extracted fullscale
Quiescent supply current, tt            250 uA max                  138.7 uA               extracted idle
Loop phase margin                       45 deg min        73.2 deg  75.7 deg     78.0 deg  extracted loop_ac
Gain, steady input                      3.8 to 4.2 V/V    3.899     3.966        4.013     extracted fullscale
Gain at 4 kHz, 70% of full scale, tt    11.79 to 12.29 dB           11.959 dB              extracted tone4k
Model gain less transistor gain, 4 kHz  within 0.3 dB     -0.018 dB -0.006 dB    -0.000 dB model     agree
CMFB phase margin                       45 deg min        69.1 deg  70.8 deg     73.5 deg  extracted cmfb_ac
CMFB phase margin, drawn block alone    45 deg min        69.1 deg               73.5 deg  extracted core_cmfb_ac
Switch path of two drawn stages, 7 mA   6.0 ohm max       3.91 ohm  4.66 ohm     5.85 ohm  with R    core_leg_driver
Sense buffer phase margin               45 deg min        101.7 deg 106.7 deg    113.7 deg schematic sense_ac
Start-up, EN to a settled receiver      200 us max        53.4 us   56.1 us      58.4 us   extracted idle
Sequencer bench failures of 87 checks   0                           0                      RTL       seq_bench
Sequencer outputs unknown after reset   0                           0                      RTL       seq_reset
Sequencer routing violations            0                           0                      flow      seq_flow
Sequencer slack, slow and fast Liberty  0 ns min          0.111 ns               0.586 ns  flow      seq_flow
Sequencer outputs unlike the RTL's      0 (project row)   0                      0         pins+gate sequencer, 165 periods
======================================= ================= ========= ============ ========= ========= ==============================

The switch path row is simulated on the extraction of rd_leg_driver with
wire resistance ("with R"); the other extracted rows use capacitance only.
The offset sigma of 30 samples is known to about 13%. The efficiency and
quiescent rows are judged at one corner each, slow_hot and tt, and the typical
column holds that figure. The bridge offset row is judged on the worst mean
and the worst sigma together, which fall at different corners and give
8.47 mV.

The transistor figures above were simulated with the sequencer in every
whole-circuit bench: its pin cells on the kit's transistors and the flow's
gate-level netlist between them in Icarus ("pins+gate" above), so the start-up
row includes the sequencer's wait of section 6. The model rows come from the
same run; each bench takes the model's parameters from block benches of the
transistors at its corner, and agree simulates the whole circuit on the
extracted integrator at the same corner. The pop figures use 3-sigma
comparator offsets of opposite sign (10.2 mV) and an OTA offset of 1.68 mV
from recorded mismatch runs; at zero offsets the pop is 0 mV. The comparators
were sized for matching (comparator offset document), and the pop now meets
its stretch limit at every corner. The sequencer bench,
reset and flow rows come from the same run.

6. Sequencing
-------------

The sequencer runs on CLK, the carrier's clock, and synchronises EN and TEST
through two flip-flops each. ON, which powers the bias, OTA, carrier and
comparators, is EN or a busy state of the sequencer, so the carrier keeps
running through the shutdown steps.

After EN rises and CLK runs, the sequencer waits 8 carrier periods for the
bias, the CMFB and the carrier. It then enables both legs (BEN) and releases
the integrator reset (RST) on the same carrier valley, so the bridge never
runs with the loop open. MUTE is released 8 periods later unless TEST holds
it. When EN falls, MUTE is asserted, and 8 periods later BEN falls and RST
rises on one valley.

The watchdog raises CLKBAD when no CLK edge has come for 4 to 8 periods (4.1
to 7.4 over the locked corners, Block testbenches, section 2), longest at
1.6 V, and at power-up before the carrier runs. CLKBAD resets the sequencer,
which takes the legs low, shorts Cint and mutes at once. The reset state of every output
is the safe state. With CLKBAD already low and the clock running, the
synchronisers included, MUTE falls 19 carrier periods after EN (sequencer
bench). In the whole circuit, where the carrier starts with EN, idle at tt on
commit 0169de0 raised BEN 33.2 us after EN, at the 14th CLK rising edge, and
released MUTE 8 periods later, 52.7 us after EN at the 22nd edge. The sequencer's states, its flow results and its tests are given in the
sequencer document. In the whole-circuit benches the flow's pin cells of the
sequencer are transistors and its gate-level netlist runs between them in
Icarus (sequencer document, section 4); the flow's transistor netlist does not
stand in them.

7. Test mode
------------

With TEST high MUTE stays asserted. The mute switches open the input
resistors at the summing nodes and join each summing node through a 100 kohm
replica of Rin + Rs to a common node, so the OTA offset sees its noise gain
of 5 in use. TEST also powers the sense buffer. The bridge difference passes
a filter with poles near 22 kHz and 9.7 kHz and comes out on VTEST as
VREF + 8 (OUTP - OUTN). The production test of the offset, the supply
currents and the gain is described in the production test procedure.

8. Typical characteristics
--------------------------

Each curve names its runs in its caption. The curves are made by
``doc/plots/datasheet.py`` from whole-circuit and mismatch runs on the
extracted rd_integrator with the other blocks on their schematics: the
efficiency and offset curves from runs of commit 01b189c, which ran interim
control gates in place of the sequencer, and the enable sequence from a run
of commit 0169de0 with the sequencer.

8.1 Efficiency
~~~~~~~~~~~~~~

fullscale was run with a steady input at five levels. The output power is the
mean of the receiver current squared times 200 ohm, and the efficiency is
output power over supply power, both over the 40 carrier periods that
fullscale measures. The figures are given below.

============== ================= ================ ================= ================
VSP - VSN (V)  slow_hot (mW)     slow_hot (%)     tt (mW)           tt (%)
============== ================= ================ ================= ================
0.05           0.201             51.41            0.197             47.34
0.1            0.804             79.03            0.786             76.67
0.2            3.213             91.70            3.143             91.31
0.3            7.228             94.47            7.068             94.71
0.35           9.844             95.24            9.620             95.40
============== ================= ================ ================= ================

At low power the bias and the switching of the bridge dominate, about
0.19 mW at slow_hot and 0.22 mW at tt. The full-scale figure at slow_hot
repeats the 95.24% of the results of 0880e3a.

.. figure:: plots/efficiency.png

   Efficiency against output power with a steady input, slow_hot and tt.

8.2 Bridge offset
~~~~~~~~~~~~~~~~~

offset_mc was run with 30 fixed-seed samples at tt and at slow_hot, the same
seeds at both. The sigmas are 2.755 mV and 2.796 mV, as in the results of
0880e3a. The bench's own mean of 0.56 mV lies within the standard error of
30 samples (0.5 mV). The mean of the bridge offset row comes from the whole
circuit (idle), 0.015 mV at tt.

.. figure:: plots/offset_histogram.png

   Bridge offset of the mismatch samples, offset_mc at tt and slow_hot.

8.3 Enable sequence
~~~~~~~~~~~~~~~~~~~

The curve shows idle at tt on commit 0169de0, with the sequencer's pin cells
on transistors and its gate-level netlist in Icarus. EN rises at 5.0 us and
the carrier starts with it; BEN rises and RST falls at 38.2 us, and MUTE
falls at 57.7 us. The receiver voltage stays within 0.0001 mV up to BEN and
within 0.011 mV from BEN to the mute release.
From the mute release the two legs' edges part by a few nanoseconds at times,
and each such part moves the receiver voltage by up to about 0.18 mV (pop_mv
of idle, 0.178 mV), which decays with the receiver's L/R of 10 us.

.. figure:: plots/enable_sequence.png

   Enable sequence with the inputs shorted, idle at tt.

8.4 Model curves
~~~~~~~~~~~~~~~~

The real-number model was run at tt on the parameters that the thd bench
measured (doc/plots/model_curves.py on build/lead/check, commit 5f243cc). THD
is taken over 4 whole periods at 1 kHz and 8 at 4 kHz after 1 ms of settling.
The transistor points are tone4k at tt on the extracted integrator and a copy
of it at 10% of full scale. The model reproduces the transistors at 70% of full
scale within 8% and reads 0.53 of them at 10%, where the transistors' HD5 to
HD9 are not all carried by the model (distortion document, section 3).

.. figure:: plots/thd_amplitude.png

   THD against amplitude, model at 1 kHz and 4 kHz, transistors at 4 kHz.

The gain is the fundamental of the bridge difference over the source
difference at 70% of full scale. It falls from 11.96 dB at 1 kHz to 11.81 dB
at 20 kHz.

.. figure:: plots/gain_frequency.png

   Gain against frequency, model at tt.

9. Layout
---------

rd_integrator is drawn whole by a gdstk script, 194 um by 519.5 um. The OTA half
sits above a channel of met3 tracks and the passive half (resistor arrays,
Cint, common-mode capacitors) below it, both mirrored about one vertical axis.
The OTA input pair is two rows of ABBA over BAAB, and the resistor strings
are mirrored about the axis with a dummy unit at each row end. The block
passes Magic's DRC and the kit's KLayout deck with no error and matches its
schematic in netgen.

.. figure:: rd_integrator_layout.png

   Layout of rd_integrator.

rd_leg_driver, the driver stage of each bridge half, is drawn whole by a
second gdstk script, 133.1 um by 29.4 um. The PMOS and NMOS switches are each
two rows of 10 um fingers mirrored about a shared gate channel, with met5
plates for OUT, PVDD and PVSS over them and a double guard ring round each
array. The series resistance of the full-scale path through two drawn stages,
from PVDD to PVSS with straps, vias and contacts, is 3.91 ohm to 5.85 ohm over
the four corners (6.0 ohm maximum), and the gate buses reach their farthest
finger within 50 ps. The wire resistance of the path is not in the
whole-circuit benches, which simulate the capacitance extraction, and lowers
the full-scale efficiency by about 0.45 points at slow_hot.

.. figure:: rd_leg_driver_layout.png

   Layout of rd_leg_driver.

The modulator blocks are drawn by their own scripts, and each layout script
also writes the block's LEF abstract. The table gives their sizes and the row
that judges each drawn block alone.

==================== =============== ============================================================
Cell                 Size (um)       Row on the drawn block alone
==================== =============== ============================================================
rd_pwm_comparator    31.9 x 88.8     pulse width error of a 90 ns command, 10 ns at most
rd_carrier           163.8 x 219.5   steady frequency, 370 kHz to 440 kHz
rd_leg_control       27.8 x 65.8     both dead times, 3 ns to 10 ns
rd_bias              76.2 x 16.0     each output within 5% of IBIAS
==================== =============== ============================================================

The comparator's input pairs are four units a side in common centroid, the
carrier's threshold ladder is one row with its taps symmetric about the
middle, the two dead-time RC strings of rd_leg_control are mirror copies, and
the bias mirrors and their reference diode share one common-centroid row.
rd_sense is not drawn yet.

.. figure:: rd_pwm_comparator_layout.png

   Layout of rd_pwm_comparator.

.. figure:: rd_carrier_layout.png

   Layout of rd_carrier.

.. figure:: rd_leg_control_layout.png

   Layout of rd_leg_control.

.. figure:: rd_bias_layout.png

   Layout of rd_bias.
