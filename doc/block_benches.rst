.. ==============================================================================
.. block_benches.rst: block testbench figures at the locked corners
.. ==============================================================================

Block testbenches
=================

1. Runs
-------

Each block has its own testbenches in ``benches/blocks/``, run outside CI with
``signoff sim signoff/ridgedrive.toml BENCH --corner CORNER``. The figures
below were printed by those runs at the four locked corners, and they are
first-cut figures. rd_carrier, rd_pwm_comparator, rd_bridge_leg and rd_sense
are simulated from their schematics. rd_integrator is drawn, so its bench
simulates the extraction. The crossings of the specification's ranges are in
doc/crossings.rst.

The carrier and integrator benches were mended and run again at commit
3ce1397 with the command below.

.. code-block:: text

   signoff sim signoff/ridgedrive.toml blk_carrier blk_carrier_edge blk_integrator \
     --corner tt,slow_hot,slow_cold,fast_cold -j 3 --out build/benchfix/locked

2. rd_carrier
-------------

blk_carrier starts the carrier from ON and measures it in steady state, over
the whole periods between the first and the last rising CLK edge from 20 us to
45 us. blk_carrier_edge takes the period from the rising edges between 8 us
and 20 us, then holds the clock from 20 us to 55 us and removes IBCAR from
65 us to 80 us to show the watchdog. Both windows hold from 300 kHz to
500 kHz, which covers the 329 kHz to 484 kHz of the specification's ranges.
The figures are given in the table below.

=========== ========= ========== ========== ========= ============= ==========
Corner      f (kHz)   min / VDD  max / VDD  CLK duty  CLKBAD falls  I (uA)
=========== ========= ========== ========== ========= ============= ==========
tt          395.1     0.347      0.653      0.499     2.76 us       27.6
slow_cold   384.5     0.347      0.653      0.493     2.83 us       25.0
slow_hot    388.1     0.347      0.653      0.494     2.79 us       25.2
fast_cold   410.7     0.348      0.652      0.504     2.67 us       30.6
=========== ========= ========== ========== ========= ============= ==========

With the clock held, CLKBAD rises after 4.1 to 7.4 periods (10.1 us to
19.3 us), and with IBCAR removed it rises within 0.19 us. With ON low the
block draws 0.02 uA to 0.03 uA.

These figures were taken with TRI loaded by a fixed 170 fF. Both carrier
testbenches now load it with two rd_pwm_comparator instances, and with the
comparators sized for matching the carrier runs at 401.0 kHz at tt, 393.4 kHz
at slow_hot, 389.6 kHz at slow_cold and 417.8 kHz at fast_cold
(doc/comparator_offset.rst). The other columns were not rerun.

3. rd_pwm_comparator
--------------------

blk_pwm_comparator passes a triangle tip 20 mV beyond a DC input near the top
and near the bottom of the carrier range, which gives an output pulse of about
90 ns. The width error is the output pulse against the ideal crossing width.

=========== =============== =============== ================ ==========
Corner      rise delay (ns) fall delay (ns) width error (ns) I (uA)
=========== =============== =============== ================ ==========
tt          19.4            16.7            +2.7 / -1.3      15.5
slow_cold   23.6            15.5            +8.1 / -7.2      14.1
slow_hot    24.2            15.9            +8.2 / -7.3      15.0
fast_cold   14.9            18.1            -3.2 / +5.3      16.2
=========== =============== =============== ================ ==========

The rising and falling delays differ by up to 9 ns at the slow corners. The
cause is a systematic input offset of about 1 mV that moves with the corner.
It sits behind the integrator's gain and acts on both legs alike.

The table belongs to the first comparator. The comparator sized for matching
takes 26.5 uA at tt, with delays of 25.4 ns to 28.1 ns at tt and width errors
of +4.3 / -4.6 ns at slow_hot and +4.0 / -4.5 ns at slow_cold
(doc/comparator_offset.rst). fast_cold was not rerun.

4. rd_bridge_leg
----------------

blk_bridge_leg runs two legs with the receiver between them, in phase at idle
and in anti-phase at 95% and 5% duty. Dead time is measured between the two
switch gates at 0.4 V from their source rails.

=========== ============== ============= ================ ============
Corner      dead time (ns) delay (ns)    idle I, a leg    efficiency
=========== ============== ============= ================ ============
tt          5.9 / 6.1      6.4 / 7.1     3.9 uA           97.5%
slow_hot    8.4 / 8.0      9.3 / 9.4     3.4 uA           96.9%
slow_cold   8.2 / 8.8      9.2 / 10.4    3.3 uA           97.0%
fast_cold   4.1 / 4.5      4.3 / 5.4     5.1 uA           98.0%
=========== ============== ============= ================ ============

blk_bridge_leg_edge passes 90 ns high and low pulses within 1.3 ns of their
width at every corner, and takes OUT low within 12.2 ns of BEN falling.

rd_bridge_leg is now the level above rd_leg_control and rd_leg_driver, and
both benches include it. The table above is of the first-cut leg. With
rd_leg_driver drawn and its reduced capacitance extraction simulated,
blk_bridge_leg gives the figures below (``signoff sim signoff/ridgedrive.toml
blk_bridge_leg --corner tt,slow_hot,slow_cold,fast_cold``, on 307c66d). OUT
passing the rails in the dead time is read at full scale.

=========== ============== ============= ================ ============ =============== ===============
Corner      dead time (ns) delay (ns)    idle I, a leg    efficiency   OUT below PVSS  OUT above PVDD
=========== ============== ============= ================ ============ =============== ===============
tt          5.3 / 5.6      6.3 / 7.4     5.1 uA           97.5%        650 mV          691 mV
slow_hot    7.2 / 7.2      8.6 / 8.8     4.5 uA           96.9%        648 mV          666 mV
slow_cold   7.8 / 7.2      9.2 / 9.5     4.4 uA           96.9%        663 mV          746 mV
fast_cold   3.9 / 4.1      4.4 / 5.3     6.4 uA           97.9%        650 mV          673 mV
=========== ============== ============= ================ ============ =============== ===============

On the same netlists blk_bridge_leg_edge passes the 90 ns pulses within
1.2 ns of their width at every corner and takes OUT low within 11.3 ns of BEN
falling (slow_cold). The smaller of the two switches' gate drives never
exceeds 171 mV (fast_cold), far below their thresholds, so the switches never
conduct together.

5. rd_sense
-----------

blk_sense drives SP and SN with in-phase 400 kHz squares whose averages
differ by +25 mV and -25 mV, and reads VTEST over the last 20 periods after
350 us. blk_sense_edge measures the buffer's loop gain with the tester's load.

=========== ================== ============= ========== ============== ===========
Corner      reading error (mV) ripple (mV)   PM (deg)   I, SEN high    I, SEN low
=========== ================== ============= ========== ============== ===========
tt          0.13               0.12 / 0.33   106.2      21.1 uA        0.005 uA
slow_cold   0.02               0.10 / 0.27   113.7      20.4 uA        0.003 uA
slow_hot    0.07               0.11 / 0.26   108.9      20.6 uA        0.005 uA
fast_cold   0.22               0.14 / 0.42   100.8      21.6 uA        0.024 uA
=========== ================== ============= ========== ============== ===========

With SEN low the block draws 1.2 uA to 2.0 uA from the bridge outputs at idle
(mean of the magnitude), through the 1.2 Mohm first resistors.

6. rd_integrator
----------------

blk_integrator closes the loop through the averaged bridge model and prints
the OTA bias and the averaged loop gain. PM is 180 deg plus the loop phase at
the UGF. The figures on the extracted layout are given in the table below.

=========== ============ ========= ============= ============== ==========
Corner      UGF (kHz)    PM (deg)  loop at 1 kHz fold node (V)  I (uA)
=========== ============ ========= ============= ============== ==========
tt          89.9         76.6      38.3 dB       1.45           40.3
slow_cold   73.6         78.9      36.9 dB       1.29           40.0
slow_hot    70.4         78.3      36.5 dB       1.24           40.3
fast_cold   117.1        74.2      40.0 dB       1.66           40.4
=========== ============ ========= ============= ============== ==========

The schematic gave 94.0 kHz and 38.6 dB at tt, and 76.8 kHz and 37.2 dB at
slow_cold, so the extraction lowers the UGF by about 4%. The bench printed
ugf_khz in Hz until it was mended (doc/failures.rst, entry 11).
