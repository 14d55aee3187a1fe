.. ==============================================================================
.. comparator_offset.rst: PWM comparator offset, by device and over corners
.. ==============================================================================

PWM comparator offset
=====================

1. Design
---------

rd_pwm_comparator has an nfet_01v8_lvt and a pfet_01v8_lvt input pair in
parallel. Each pair works into diode loads, and the four branch currents are
mirrored 1:2 into one summing node, the minus sides through turnarounds. Two
inverters follow. The enable pop of the model scales with the comparator
offset, so the comparator is sized for matching (the architecture, section 12,
and the design review, finding R20).

An input device adds its threshold mismatch times its pair's share of the
total input gm. A mirror device adds its threshold mismatch times the ratio of
its gm to the input gm, so a mirror gains most from a long gate at a low gm/ID.
The first cut had small devices throughout, and the offset was spread evenly
over its sixteen signal devices. Every signal device was therefore enlarged,
and the current of each branch was doubled to keep the larger nodes fast.

2. Offset by device
-------------------

The kit's continuous models, which signoff runs, draw mismatch as one
threshold shift a device (delvto) with a sigma of coefficient / sqrt(W L), W
and L in um. The coefficients are 5.456 mV um for nfet_01v8_lvt, 10.89 mV um
for pfet_01v8_lvt, 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8.
The testbench ``benches/blocks/pwm_comparator_breakdown.sp`` holds the
operating point of the offset testbench, moves the threshold of one device at a
time by plus and minus its own sigma with every other device nominal, and
reads the offset each time. Half the difference is that device's share at one
sigma. The draws are independent, so the shares add as a root sum of squares.
On the first cut that sum is 8.63 mV at tt against 8.46 mV from 30 mismatch
samples (section 4), so the shares account for the spread. The runs were made
with the commands below, the first on the first cut and the second on the new
sizes.

.. code-block:: text

   signoff sim model/comparator_breakdown.toml cmp_breakdown --corner tt,slow_hot \
     -j 2 --out build/cmphelper/breakdown_old
   signoff sim model/comparator_breakdown.toml cmp_breakdown --corner tt,slow_hot \
     -j 2 --out build/cmphelper/breakdown_new

The share of each device is given in the table below. Matched devices read the
same within 0.1 mV. The bias devices and the inverters add less than 0.11 mV
each, and the last line is the root sum of squares over all 25 devices.

============================ ========== ========== ========== ==========
Device                       First cut  First cut  New        New
                             tt (mV)    slow_hot   tt (mV)    slow_hot
============================ ========== ========== ========== ==========
XMINN_P, XMINN_M             2.75       2.68       1.16       1.17
XMINP_P, XMINP_M             2.38       2.48       1.04       1.06
XMLOADN_P                    2.26       2.29       0.93       0.94
XMLOADN_M                    2.37       2.32       0.94       0.94
XMTURNN_D                    2.57       2.53       1.00       1.02
XMTURNN                      2.50       2.47       0.97       0.96
XMDOWN_M                     1.86       1.83       0.72       0.73
XMDOWN_P                     1.69       1.71       0.68       0.69
XMLOADP_P                    1.81       1.94       0.68       0.74
XMLOADP_M                    1.90       1.98       0.68       0.74
XMTURNP                      1.96       2.05       0.72       0.77
XMTURNP_D                    1.92       1.99       0.68       0.73
XMUP_P                       1.33       1.42       0.50       0.54
XMUP_M                       1.39       1.45       0.49       0.53
Root sum of squares          8.63       8.72       3.46       3.54
============================ ========== ========== ========== ==========

On the first cut at tt the input pairs held 35% of the variance, the NMOS
mirrors 40% and the PMOS mirrors 24%. With the new sizes the shares are 41%,
39% and 20%.

3. Sizes
--------

The sizes are chosen from the gm/ID tables of ``sizing/gmid.py``
(build/sizing/gmid.csv, tt). Matched devices stay single instances with
fingers, so each keeps its own mismatch draw. The first inverter keeps the
mirrors' L and Wp/Wn, so that its threshold still follows the balance level of
the summing node. The table below lists the devices that changed.

========================================== ================= ================= ==========
Devices                                    First cut         New               gm/ID, new
========================================== ================= ================= ==========
XMINN_P, XMINN_M                           w 3, l 0.5        w 8, l 1, nf 2    21
XMINP_P, XMINP_M                           w 5, l 0.5        w 14, l 1, nf 2   14
XMLOADP_P, XMLOADP_M, XMTURNP, XMTURNP_D   w 3, l 1          w 4, l 2          8
XMUP_P, XMUP_M                             w 6, l 1          w 8, l 2, nf 2    8
XMLOADN_P, XMLOADN_M, XMTURNN_D, XMTURNN   w 0.8, l 1        w 1.6, l 2        12
XMDOWN_M, XMDOWN_P                         w 1.6, l 1        w 3.2, l 2, nf 2  12
XMINV1N, XMINV1P                           w 0.42/1.58, l 1  w 0.42/1.05, l 2
XMPTAIL, XMNTAIL                           2.5 uA            5 uA
XMNFEED, XMNBIAS                           1.25 uA           2.5 uA
Each input and mirror branch               1.25 uA           2.5 uA
========================================== ================= ================= ==========

The estimated wire loads were raised by about half (3 fF on the inner nodes,
8 fF on the summing node, IBCMP and the power-down line), since the matched
devices about double the width of the block.

4. Mismatch runs
----------------

``model/mismatch.toml`` runs ``benches/blocks/pwm_comparator_offset.sp``,
which holds INM at VDD/2, sweeps INP across it in DC and reads the offset where
OUT passes VDD/2, in 30 mismatch samples a corner. The first cut was run with
the commands below.

.. code-block:: text

   signoff sim model/mismatch.toml cmp_offset --corner tt --samples 30 -j 2 \
     --out build/modelhelper/cmpoff_mc
   signoff sim model/mismatch.toml cmp_offset --corner slow_hot,slow_cold,fast_cold \
     --samples 30 -j 2 --out build/modelhelper/cmpoff_mc_corners

The new sizes were run with the command below.

.. code-block:: text

   signoff sim model/mismatch.toml cmp_offset --corner tt,slow_hot,slow_cold,fast_cold \
     --samples 30 -j 2 --out build/cmphelper/cmpoff_mc

The spread at each locked corner is given in the table below.

=========== ============ ========================== ============ ==========================
Corner      First cut    First cut, range of 30     New sigma    New, range of 30
            sigma (mV)   samples (mV)               (mV)         samples (mV)
=========== ============ ========================== ============ ==========================
tt          8.46         -12.7 to +24.7             3.30         -4.4 to +9.7
slow_hot    8.63         -11.8 to +26.2             3.37         -4.1 to +10.3
slow_cold   8.47         -11.6 to +25.8             3.40         -4.1 to +10.3
fast_cold   8.40         -13.9 to +23.3             3.25         -4.7 to +9.2
=========== ============ ========================== ============ ==========================

The nominal offset without mismatch is -0.10 mV at tt and 0.31 mV at slow_hot
(the breakdown runs of section 2). The mean of the 30 new samples is +1.0 mV
to +1.9 mV, within about three standard errors of zero, and the same draws
gave the first cut its positive skew.

5. Speed, current and loads
---------------------------

The 90 ns command at 20 mV overdrive (the architecture, section 6.4) was
rerun on the new sizes with the command below.

.. code-block:: text

   signoff sim signoff/ridgedrive.toml blk_pwm_comparator blk_pwm_comparator_edge \
     blk_bridge_leg_edge --corner tt,slow_hot,slow_cold -j 2 --out build/cmphelper/blocks

The figures of blk_pwm_comparator are given in the table below. The delays
are those of the tip near the top of the range, and the width errors are given
for that tip and for the valley near the bottom. The current is the mean over one
carrier period with the input at VDD/2 (middle_supply_current_ua). The first
cut's figures come from the same run decks with the first cut's cell, run by
hand in copies of the run folders (build/cmphelper/first_cut_blocks), and agree
with doc/block_benches.rst.

=========== ============= ============= ============== ============== ========= =========
Corner      Rise / fall   Rise / fall   Width error,   Width error,   I, first  I, new
            delay, first  delay, new    first cut      new (ns)       cut (uA)  (uA)
            cut (ns)      (ns)          (ns)
=========== ============= ============= ============== ============== ========= =========
tt          19.5 / 16.7   28.1 / 25.9   +2.8 / -1.3    +2.2 / -1.8    16.4      26.5
slow_hot    24.1 / 15.9   31.9 / 27.6   +8.2 / -7.3    +4.3 / -4.6    16.1      26.0
slow_cold   23.5 / 15.4   33.0 / 28.9   +8.1 / -7.2    +4.0 / -4.5    15.2      24.3
=========== ============= ============= ============== ============== ========= =========

The delays grew by 8 ns to 13 ns and became more alike, so the 90 ns pulse is
kept with a smaller width error than before. blk_bridge_leg_edge, which does
not contain the comparator, passes its 90 ns pulses within 1.5 ns of their
width at slow_hot and slow_cold in the same run.

Each comparator takes 10.1 uA more at tt. From the whole circuit's 117.9 uA of
quiescent current at tt, the two comparators bring it to an estimated
117.9 - 2 x 16.4 + 2 x 26.5 = 138.1 uA, within the 150 uA that the
architecture, section 12, allows. The whole circuit, run with the command
below, measured 136.8 uA (idd_ua), with a bridge offset of -0.08 mV and
start-up in 56.1 us.

.. code-block:: text

   signoff sim signoff/ridgedrive.toml idle --corner tt -j 1 --out build/cmphelper/idle_tt

The input capacitance at VDD/2 rises from about 10 fF to about 47 fF an input
(AC at 400 kHz, a hand run of the cell at tt). The carrier benches now load
TRI with two real comparators in place of a fixed 170 fF, each with INP at
VDD/2 and 5 uA of IBCMP gated as IBCAR is. The model takes its carrier
frequency from ``benches/blocks/carrier.sp``, so it sees the same load. The
table below gives the carrier frequency.

=========== ============= ==============
Corner      170 fF (kHz)  Two comparators
                          (kHz)
=========== ============= ==============
tt          395.1         401.0
slow_hot    388.1         393.4
slow_cold   384.5         389.6
fast_cold   410.7         417.8
=========== ============= ==============

The 170 fF figures at tt and slow_cold come from the run decks of the command
below with the comparators replaced by the capacitor, run by hand in copies of
the run folders (build/cmphelper/first_cut_carrier), and the others from
doc/block_benches.rst. The figures with
comparators at tt and slow_cold come from the command below, and those at
slow_hot and fast_cold from the pop run of section 6, whose carrier bench is
the same deck.

.. code-block:: text

   signoff sim signoff/ridgedrive.toml blk_carrier blk_carrier_edge \
     --corner tt,slow_cold -j 2 --out build/cmphelper/carrier

The loop and the integrator's common-mode loop were rerun with the new
comparators as their loads. loop_ac reads 73.2 deg to 78.0 deg of phase margin
(73.6 deg worst on the first cut) with a modulator delay of 26.7 ns to
32.9 ns, and cmfb_ac reads 69.1 deg to 73.5 deg, both against 45 deg.

.. code-block:: text

   signoff sim signoff/ridgedrive.toml loop_ac --corner tt,slow_hot,slow_cold,fast_cold \
     -j 2 --out build/cmphelper/loop_ac
   signoff sim signoff/ridgedrive.toml cmfb_ac --corner tt,slow_hot,slow_cold,fast_cold \
     -j 1 --out build/cmphelper/cmfb_ac

6. Enable pop
-------------

The pop testbench of the model uses 3 sigma of the worst corner, now
3 x 3.40 mV = 10.2 mV, on the two comparators with opposite signs, and the
OTA's stated offset. On the first cut, with 25.9 mV, it read 21.6 mV to
29.6 mV over the corners (25.7 mV at tt and 29.6 mV at slow_hot, in the
clean-clone CI run of 0169de0). The new sizes were run with the command below,
and the figures are given in the table that follows.

.. code-block:: text

   signoff sim signoff/ridgedrive.toml pop --corner tt,slow_hot,slow_cold,fast_cold \
     -j 2 --out build/cmphelper/pop

=========== ========== ==================
Corner      pop (mV)   pop at zero offsets
                       (mV)
=========== ========== ==================
tt          11.7       0
slow_hot    13.1       0
slow_cold   13.0       0
fast_cold   9.6        0
=========== ========== ==================

The stretch row enable_pop (20 mV) is met at every corner. The model's THD
at 1 kHz, which takes the new comparator delays and carrier frequency, reads
0.038% to 0.066% over the four corners (thd_pct, against the 0.1% stretch
row), with the command below.

.. code-block:: text

   signoff sim signoff/ridgedrive.toml thd --corner tt,slow_hot,slow_cold,fast_cold \
     -j 1 --out build/cmphelper/thd
