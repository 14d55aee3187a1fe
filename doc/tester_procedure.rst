.. ==============================================================================
.. tester_procedure.rst: production test of ridgedrive
.. ==============================================================================

Production test procedure
=========================

1. Principle
------------

The defining figure of ridgedrive is its untrimmed bridge offset, which must
stay within 25 mV. The bridge output is a PWM waveform, so it is not read
directly. In test mode the input is muted, the bridge difference passes a
two-pole RC filter and the sense buffer brings it out on VTEST at a gain of 8,
referred to VREF. A DC voltmeter between VTEST and VREF then reads eight times
the bridge offset.

The same set-up also gives the quiescent current, the shutdown current and
the gain at 1 kHz.

Every simulated figure below names its run. Figures marked 0169de0 come from
the clean-clone run of commit 0169de0 whose results table is in ridgedrive,
section 4 (Results), and figures marked 0880e3a from the earlier clean-clone
run of commit 0880e3a. In both runs rd_integrator was simulated from its
capacitance extraction and every other block from its schematic. Block
figures come from the block testbenches at the four locked corners (Block
testbenches), on schematics except rd_integrator, which is extracted.

2. Set-up
---------

The pins are connected as listed below. The conditions are those of the
whole-circuit testbenches, so the simulated figures apply to the tester.

============ =================================================================
Pin          Tester condition
============ =================================================================
VDD, PVDD    1.8 V, or the test's chosen point within 1.6 V to 2.0 V, both at
             the same voltage, 1 uF at each pin on the load board
VSS, PVSS    tester ground, 1 uF to each supply pin
IBIAS        5 uA into the pin from a current source
VREF         VDD/2 within 10 mV, from a source of 1 kohm or less
INP, INN     each through a 10 kohm, 0.1% resistor to VDD/2, from one source
             for both inputs in the DC steps
OUTP, OUTN   the receiver, or a dummy load of 200 ohm in series with 2 mH
EN, TEST     logic drive at VDD and VSS, edges of 20 ns or slower
VTEST        DC voltmeter to VREF, input resistance of 10 Mohm or more and
             input capacitance, leads included, of 100 pF or less
============ =================================================================

The voltmeter's limits are the tester load of the benches. The sense buffer
keeps 101.7 deg of phase margin or more with 10 Mohm and 100 pF on VTEST
(sense_phase_margin, fast_cold, schematic, 0880e3a), and a larger capacitance
has not been simulated.

VREF is held at the bridge common mode because a difference between the two
reaches the reading through the mismatch of the sense resistors. The tester's
10 kohm source resistors are part of the gain. The closed-loop gain is
Rfb / (Rin + Rs) with Rin + Rs = 100 kohm, so a 0.1% error in Rs moves the
gain by 0.01%.

3. Test mode
------------

EN is raised first and TEST after it. ON powers the bias, OTA, carrier and
comparators at once. The sequencer synchronises EN and TEST to the carrier
clock through two flip-flops each, waits 8 carrier periods, and then enables
both bridge legs and releases the integrator reset on one carrier valley.
MUTE is released 8 periods later only while TEST is low. With TEST high, MUTE
stays asserted. The mute switches then open the input resistors at the
summing nodes and join each summing node through a 100 kohm replica of
Rin + Rs to a common node, so the OTA offset sees the same noise gain of 5
as in use and the input pins have no effect. TEST also raises SEN, which
powers the sense buffer.

The figures of 0169de0 were simulated with the sequencer in every
whole-circuit bench (its pin cells on transistors, its gate-level netlist in
Icarus). In idle at tt of that commit, with TEST low, BEN rose 33.2 us after
EN, at the 14th carrier clock edge, and MUTE fell 52.7 us after EN. The
figures of 0880e3a were simulated with interim control gates in place of the
sequencer. These gave BEN = EN and not CLKBAD and MUTE = TEST or not BEN,
so MUTE was held by TEST in the same way, but the bridge started when CLKBAD
fell, 2.76 us after EN at tt (blk_carrier, Block testbenches, section 2).

4. Bridge offset
----------------

4.1 Settling time
~~~~~~~~~~~~~~~~~

The first reading is taken 250 us after TEST rises, with EN already high. The
wait is made up as follows.

============================ ========== =======================================================
Part                         Time       Source
============================ ========== =======================================================
Sequencer to the bridge      61 us      20 carrier periods at 328.7 kHz, the slowest carrier
                                        of the specification's ranges (Crossings, mismatch and
                                        events, section 2.2, schematic)
Loop settling                4.0 us     EN to a settled bridge with the bridge enabled 2.76 us
                                        after EN, worst over corners, slow_cold (idle, 0880e3a)
Sense filter                 126 us     7.7 time constants of the 16.4 us pole
Total                        191 us
Wait used                    250 us
============================ ========== =======================================================

With the sequencer, idle's start-up (EN to a settled bridge after the mute
release, which TEST holds off here) is 52.4 us to 57.3 us over the locked
corners (0169de0), inside the first two lines of the table.

The sense filter has poles near 22 kHz (7.2 us) and 9.7 kHz (16.4 us). The
buffer output can start from either rail, about 1 V from its final value. A
settling error of 0.8 mV at VTEST (0.1 mV of bridge offset) then takes
ln(1 V / 0.8 mV) plus ln(16.4 / (16.4 - 7.2)) time constants of the slower
pole, or 7.7 of them.

The 250 us is the tester's own wait. The testbench testpin starts the sense
filter at the value of its forced offset, holding the filter nodes through
switches until shortly after the bridge is enabled, so that its 20-period
window can begin 60 us after BEN rises. A tester has no such start and needs
the full settling of the table. A run of the fast_cold case twice as long
read the same error within 0.005 mV in its last window, 235 us after BEN
(doc/simulation_cost.rst, section 5), so the test-pin error of section 4.3
holds for readings taken that late.

4.2 Readings
~~~~~~~~~~~~

Two readings are taken, each integrated over one power-line cycle (20 ms at
50 Hz, 16.7 ms at 60 Hz), and averaged. Integration over whole line cycles
rejects line pickup. The carrier ripple left at VTEST is 0.42 mV or less at
400 kHz (blk_sense, schematic, Block testbenches, section 5), and one line
cycle spans more than 5000 carrier periods, so the ripple leaves no error the
voltmeter can resolve. Two readings that differ by more than 0.4 mV show
pickup or a poor contact, and the step is repeated.

The bridge offset is the averaged reading divided by 8:

.. code-block:: text

   offset = (V(VTEST) - V(VREF)) / 8

4.3 Pass limit
~~~~~~~~~~~~~~

The specification's limit on the bridge offset is 25 mV. The reading divided
by 8 differs from the true offset by the test-pin error, and the voltmeter
adds its own error, so the tester's limit is tightened by both. The figures
used are given below.

=============================================== ============ ========================================================
Term                                            Value        Source
=============================================== ============ ========================================================
Test-pin error, mean, worst corner              -0.79 mV     slow_cold, testpin, extracted integrator, 0880e3a
Test-pin error, sigma, worst corner             0.64 mV      fast_cold, testpin_mc, 30 samples, schematic, 0880e3a
Test-pin error, abs(mean) + 3 sigma             2.71 mV      goal test_pin_3sigma_mv, 0880e3a
Voltmeter error at 200 mV, divided by 8         0.10 mV      required of the voltmeter (0.8 mV at VTEST)
Guard band                                      2.81 mV      2.71 mV + 0.10 mV
=============================================== ============ ========================================================

The run of 0169de0, in which the sequencer acts and each sign of the forced
offset runs in its own ngspice, gave a smaller error: a worst mean of
0.254 mV (fast_cold), a worst sigma of 0.64 mV (fast_cold) and 2.18 mV at
abs(mean) + 3 sigma (goal test_pin_3sigma_mv). The cause of the change in the
mean, from -0.79 mV to 0.015 mV at slow_cold, has not been traced, so the
guard band keeps the larger figure of 0880e3a.

The tester's limit is therefore 25 mV - 2.81 mV = 22.19 mV, rounded down:

.. code-block:: text

   abs(V(VTEST) - V(VREF)) / 8  <=  22.1 mV
   abs(V(VTEST) - V(VREF))      <=  176.8 mV

The mean and the sigma are taken at their own worst corners, so the guard
band holds at every corner. The simulated bridge offset is 8.39 mV at
abs(mean) + 3 sigma (goal bridge_offset_3sigma_mv, idle and offset_mc,
extracted integrator, 0169de0). With the worst mean of 0.003 mV and the worst
sigma of 2.80 mV, the 22.1 mV limit lies 7.9 sigma out and costs no
measurable yield.

A dead sense path leaves VTEST at VREF and reads as a perfect part. The
reading alone cannot show this, so the supply current step of section 5.3
checks that the buffer is powered.

5. Supply currents
------------------

5.1 Quiescent current
~~~~~~~~~~~~~~~~~~~~~

With the inputs shorted, EN high and TEST low, the sum of the VDD and PVDD
currents is read 1 ms after EN rises, over one line cycle. The bridge is
settled 57.3 us after EN at worst (startup, slow_cold, idle, 0169de0), and
the 1 ms covers that and the recharge of the pin capacitors. The bridge
legs switch in phase at idle, so the current carries carrier-rate pulses that
the integrating meter averages.

The specification's limit is 250 uA at the typical corner. The whole circuit
draws 117.9 uA (idle, tt, extracted integrator, 0169de0). That figure
includes the 5 uA of IBIAS, which the bench draws from the VDD pin. On the
tester IBIAS has its own source, so its 5 uA is counted against the limit,
and a meter error of 2 uA is allowed. The limit at test, at 1.8 V and room
temperature, is:

.. code-block:: text

   I(VDD) + I(PVDD)  <=  250 uA - 5 uA - 2 uA  =  243 uA

5.2 Shutdown current
~~~~~~~~~~~~~~~~~~~~

With EN low and TEST low, the sum of the VDD and PVDD currents is read over
one line cycle, 5 ms after the supplies are up. The specification has no
shutdown row, and no whole-circuit testbench holds EN low for its whole
record. The figures below are the mean supply current from 1 us to 0.5 us
before EN rises, in whole-circuit runs made for the datasheet curves
(build/datasheet, extracted integrator), with IBIAS left out: idle_tt of
commit 0169de0 with the sequencer, and the fullscale runs of commit 01b189c
with the interim control gates.

=========== ============== ================================================
Corner      Current        Run
=========== ============== ================================================
tt          0.39 uA        idle_tt, VDD and PVDD currents
tt          0.35 uA        fullscale_tt_0p05, supply power over VDD
slow_hot    0.21 uA        fullscale_slow_hot_0p05, supply power over VDD
=========== ============== ================================================

The limit at test is 5 uA, more than ten times the typical figures, and it
fails a bias mirror left on, which draws tens of microamperes. A part of the
fast process fails it, because the off leakage of the two PMOS bridge
switches rises steeply there, so the limit holds for typical and slow parts
only. The limit belongs to this procedure, not to the specification.

5.3 Test-mode current
~~~~~~~~~~~~~~~~~~~~~

With TEST high the sense buffer draws 20.4 uA to 21.6 uA more than with TEST
low (blk_sense over the four locked corners, schematic, Block testbenches,
section 5). A run of blk_sense at tt for this procedure (build/datasheet,
commit 01b189c, schematic) gave 21.09 uA with SEN high and 0.005 uA with SEN
low. The step between the current of section 5.1 and the current read
during the bridge-offset readings must lie between 10 uA and 40 uA. A buffer
without bias draws under 0.1 uA and fails.

6. Gain at 1 kHz
----------------

A 1 kHz sine of 0.245 V peak differential (70% of full scale) is applied
behind the 10 kohm source resistors, split in anti-phase about VDD/2 on the
two sources, with EN high and TEST low. After 5 ms the differential source
voltage and the receiver voltage are read as rms values over 20 periods of
the tone.

The receiver voltage is a PWM waveform, so it is read through a differential
probe followed by a low-pass filter of at least second order with its corner
between 20 kHz and 40 kHz. The filter's loss at 1 kHz is calibrated out.
An rms reading of the unfiltered outputs would include the carrier and is not
used.

The gain is the receiver rms over the source rms. The limits are those of
main_gain, 3.8 V/V to 4.2 V/V, less 0.25% for the ratio error of the two
readings:

.. code-block:: text

   3.81 V/V  <=  V(receiver) / V(source)  <=  4.19 V/V

The transistors give 3.900 V/V to 4.013 V/V with a steady input (main_gain,
fullscale, lowest at fast_cold, extracted integrator, 0169de0), and 11.985 dB
(3.97 V/V) at 4 kHz at tt (tone4k, extracted integrator, 0169de0). The averaged
loop gain at 1 kHz is 36.5 dB to 40.0 dB over the corners and lies near -90 deg
(blk_integrator, extracted, Block testbenches, section 6), so the 1 kHz gain
differs from the steady-input gain by about 0.01%.

7. Test sequence
----------------

The steps run in the order below. The times are for a 50 Hz line. At 60 Hz
every line-cycle reading takes 16.7 ms.

==== =================================== ================================== ========== ========= =========
Step Pins                                Measurement                        Wait       Reading   Step time
==== =================================== ================================== ========== ========= =========
1    supplies up, EN low, TEST low       shutdown current (5.2)             5 ms       20 ms     25 ms
2    EN high                             quiescent current (5.1)            1 ms       20 ms     21 ms
3    TEST high                           bridge offset (4), test-mode       0.25 ms    40 ms     40.25 ms
                                         current (5.3)
4    TEST low, 1 kHz source on           gain at 1 kHz (6)                  5 ms       20 ms     25 ms
5    source off, EN low, supplies down                                      1 ms                 1 ms
==== =================================== ================================== ========== ========= =========

The whole sequence takes about 112 ms. The bridge offset is read while the
quiescent conditions of step 2 still hold, so steps 2 and 3 need no new set-up.
