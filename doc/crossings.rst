.. ==============================================================================
.. crossings.rst: range crossings, whole-circuit mismatch and recorded events
.. ==============================================================================

Crossings, mismatch and events
==============================

1. Conditions
-------------

The locked corners move process, supply, temperature and passives together.
The specification's ranges also allow the crossings below, which were run
once outside CI from ``crossings/crossings.toml``. That configuration includes
``signoff/ridgedrive.toml``, so it shares its benches and cells, and adds the
four crossings, the two event testbenches and one mismatch row.

The first runs used the schematic with junction areas, on the cells of commit
77cb8d8 (every res_high_po unit at w = 1.41, and rd_integrator without
estimated wire loads), with rd_integrator still simulated from its schematic.
Commit e4339cd gave rd_integrator a layout key. Its benches were then run
again at the crossings on its extracted layout, at commit 3ce1397, as section
2.1 describes. Sections 3 and 4 come from the schematic.

The crossings are listed in the table below.

================== ======= ======= ======= ============
Crossing           Process VDD (V) T (C)   res, cap
================== ======= ======= ======= ============
slow_cold_low_rc   ss      1.6     0       low
fast_hot_low_vdd   ff      1.6     70      typical
slow_hot_low_rc    ss      1.6     70      low
fast_cold_high_rc  ff      2.0     0       high
================== ======= ======= ======= ============

Slow and cold takes low res and cap. The slow devices then meet the fastest
carrier ramp and the widest loop bandwidth, and high res and cap at this
process, supply and temperature is already the locked slow_cold corner.

2. Block testbenches at the crossings
-------------------------------------

2.1 Runs
~~~~~~~~

Every block bench and the two row benches of the integrator and sense path
ran at the four crossings in one command, three simulations at a time:

.. code-block:: text

   signoff sim crossings/crossings.toml blk_carrier blk_carrier_edge \
     blk_pwm_comparator blk_pwm_comparator_edge blk_bridge_leg \
     blk_bridge_leg_edge blk_integrator blk_sense blk_sense_edge offset_mc \
     sense_ac --corner slow_cold_low_rc,fast_hot_low_vdd,slow_hot_low_rc,fast_cold_high_rc \
     -j 3 --out build/crossings/all

At commit 3ce1397 the mended carrier benches and every bench of
rd_integrator ran again, with rd_integrator taken from its extraction by
Magic. core_cmfb_ac belongs to ``signoff/rd_integrator.toml``, which holds the
locked corners only, so it ran from a scratch configuration
(``build/benchfix/rd_integrator_crossings.toml``, not committed) that includes
that file and adds the four crossings exactly as ``crossings/crossings.toml``
gives them.

.. code-block:: text

   signoff sim crossings/crossings.toml blk_carrier blk_carrier_edge \
     blk_integrator offset_mc cmfb_ac \
     --corner slow_cold_low_rc,fast_hot_low_vdd,slow_hot_low_rc,fast_cold_high_rc \
     -j 3 --out build/benchfix/crossings
   signoff sim build/benchfix/rd_integrator_crossings.toml core_cmfb_ac \
     --corner slow_cold_low_rc,fast_hot_low_vdd,slow_hot_low_rc,fast_cold_high_rc \
     -j 3 --out build/benchfix/core_crossings

The first command ended by listing rd_carrier, rd_bias and rd_pwm_comparator
as the cells simulated from their schematics, and the second reported
extracted netlists only, so rd_integrator is in neither list. Every other
block is simulated from its schematic in every run. The netlist behind each
figure of sections 2.2 and 2.4 is given in the table below.

============================ ======= ========================================== =============
Run (build/)                 Commit  Benches                                    rd_integrator
============================ ======= ========================================== =============
crossings/all                77cb8d8 every bench of the first command           schematic
benchfix/crossings           3ce1397 blk_carrier, blk_carrier_edge,             extracted
                                     blk_integrator, offset_mc, cmfb_ac
benchfix/core_crossings      3ce1397 core_cmfb_ac                               extracted
============================ ======= ========================================== =============

The carrier rows of section 2.2 come from the second run and the other
blocks' rows from the first. Section 2.4 gives rd_integrator on both
netlists.

The wall time per run decides the shortest bench of each block, as given
below, with rd_integrator on its extraction. offset_mc is 30 samples of about
9 s, against about 4 s on the schematic. blk_carrier_edge has run for 105 us
since it was mended (section 2.3).

================== ============================= =========================== ==========
Block              Shortest bench (s)            Longer benches (s)          Rows
================== ============================= =========================== ==========
rd_carrier         blk_carrier (31)              blk_carrier_edge (68)
rd_pwm_comparator  blk_pwm_comparator_edge (13)  blk_pwm_comparator (23)
rd_bridge_leg      blk_bridge_leg_edge (6)       blk_bridge_leg (22)
rd_integrator      blk_integrator (1.8)          cmfb_ac (2.3),              offset_mc,
                                                 core_cmfb_ac (1)            cmfb_ac,
                                                                             core_cmfb_ac
rd_sense           sense_ac (1.1)                blk_sense_edge (1.5),       sense_ac
                                                 blk_sense (67)
================== ============================= =========================== ==========

``make crossings`` runs the shortest bench of each block together with
offset_mc, blk_sense_edge and sense_ac at every crossing. rd_bias and
rd_control (the interim control gates of those runs, since replaced by
rd_sequencer) have no bench of their own and take part in every run above.

2.2 Figures
~~~~~~~~~~~

The table gives the main figure of each short bench at each crossing. The
comparator width error is the output pulse minus the ideal crossing width for
a 20 mV overdrive near the bottom and the top of the carrier. The leg pulses
are 90 ns commands, and the BEN figure is the delay from BEN falling to OUT
low.

================== ======================= ================== ===================================== ==================
Block              Bench                   Crossing           Figure                                Verdict
================== ======================= ================== ===================================== ==================
rd_carrier         blk_carrier             slow_cold_low_rc   479.5 kHz, 0.347 to 0.654 VDD         works
rd_carrier         blk_carrier             fast_hot_low_vdd   445.4 kHz, 0.347 to 0.653 VDD         works
rd_carrier         blk_carrier             slow_hot_low_rc    483.9 kHz, 0.347 to 0.654 VDD         works
rd_carrier         blk_carrier             fast_cold_high_rc  328.7 kHz, 0.348 to 0.652 VDD         works
rd_pwm_comparator  blk_pwm_comparator_edge slow_cold_low_rc   -7.2 ns low, +8.1 ns high             works
rd_pwm_comparator  blk_pwm_comparator_edge fast_hot_low_vdd   +7.5 ns low, -5.3 ns high             works
rd_pwm_comparator  blk_pwm_comparator_edge slow_hot_low_rc    -7.3 ns low, +8.3 ns high             works
rd_pwm_comparator  blk_pwm_comparator_edge fast_cold_high_rc  +5.3 ns low, -3.2 ns high             works
rd_bridge_leg      blk_bridge_leg_edge     slow_cold_low_rc   90.3 / 89.2 ns out, BEN 7.5 ns        works
rd_bridge_leg      blk_bridge_leg_edge     fast_hot_low_vdd   88.3 / 90.5 ns out, BEN 7.6 ns        works
rd_bridge_leg      blk_bridge_leg_edge     slow_hot_low_rc    90.0 / 90.1 ns out, BEN 7.3 ns        works
rd_bridge_leg      blk_bridge_leg_edge     fast_cold_high_rc  91.0 / 89.5 ns out, BEN 9.6 ns        works
rd_sense           blk_sense_edge          slow_cold_low_rc   PM 94.5 deg, offset 0.053 mV          works
rd_sense           blk_sense_edge          fast_hot_low_vdd   PM 104.4 deg, offset 0.130 mV         works
rd_sense           blk_sense_edge          slow_hot_low_rc    PM 90.8 deg, offset 0.187 mV          works
rd_sense           blk_sense_edge          fast_cold_high_rc  PM 122.3 deg, offset 0.128 mV         works
rd_sense           sense_ac                slow_cold_low_rc   PM 94.6 deg                           met
rd_sense           sense_ac                fast_hot_low_vdd   PM 104.7 deg                          met
rd_sense           sense_ac                slow_hot_low_rc    PM 91.0 deg                           met
rd_sense           sense_ac                fast_cold_high_rc  PM 123.6 deg                          met
================== ======================= ================== ===================================== ==================

"met" is judged against the specification's row (sense_phase_margin), and
"works" against the first-cut figures of the same bench at the locked
corners. The longer benches agree with the table.
blk_bridge_leg gives a dead time of 4.7 ns to 6.7 ns (plan 3 ns to 10 ns) and
an efficiency of 97.0% to 97.9%, and its idle leg current rises to 12.8 uA at
fast_hot_low_vdd from leakage. blk_pwm_comparator repeats the width errors
above. blk_sense reads within 0.19 mV with at most 0.40 mV of ripple.
blk_carrier_edge measures a period of 2.06 us to 3.04 us before the hold. It
raises CLKBAD 0.16 us to 0.17 us after IBCAR is removed, and after 11.6 us to
16.6 us (5.5 to 6.3 periods) of a held clock.

2.3 Carrier at fast_cold_high_rc
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 2.0 V, 0 C with high res and cap the carrier runs at 328.7 kHz with a
span of 0.348 VDD to 0.652 VDD and a duty of 0.504. The block works. The
frequency follows I / (C VDD), so the high MIM corner and the top of the
supply range together take it 18% below 400 kHz, against 484 kHz at
slow_hot_low_rc.

In the first run both carrier benches failed at this crossing because their
windows assumed a faster carrier. blk_carrier looked for 9 clock edges between
20 us and 45 us (more than 360 kHz) and printed nothing. blk_carrier_edge took
its period from the first to the fifth edge after 8 us, but the fifth edge
fell after the clock was held, so it printed a period of 9.35 us and 1.78
periods to CLKBAD. The same figures were then read by hand from the run deck
of blk_carrier with the triangle and clock written out (build/scratch/car).

Both benches were mended to hold from 300 kHz to 500 kHz (doc/failures.rst,
entry 10). blk_carrier counts the rising edges inside its window and takes the
frequency over the whole periods between the first and the last.
blk_carrier_edge takes its period from the rising edges between 8 us and the
hold, and holds the clock for 35 us (10 periods at 300 kHz) instead of 25 us.
Every time measure of both decks is bounded to its own phase, so a missing
event voids the run instead of finding an edge of a later phase. At this
crossing they now print 328.7 kHz and a period of 3.04 us, with CLKBAD rising
after 16.6 us, or 5.5 periods.

2.4 rd_integrator on its extracted layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the integrator's benches on the schematic (first run) and
on the extraction (second run). blk_integrator's UGF is the unity crossing of
the averaged loop, and PM is 180 deg plus its phase there. cmfb_ac and
core_cmfb_ac were not run at the crossings on the schematic.

============== ================== ========= ================ ================ ================ =================
Bench          Figure             Netlist   slow_cold_low_rc fast_hot_low_vdd slow_hot_low_rc  fast_cold_high_rc
============== ================== ========= ================ ================ ================ =================
blk_integrator UGF (kHz)          schematic 124.1            90.6             118.4            75.7
blk_integrator UGF (kHz)          extracted 118.3            86.8             112.8            72.8
blk_integrator PM (deg)           schematic 74.2             76.5             73.3             79.4
blk_integrator PM (deg)           extracted 74.0             76.3             73.2             79.1
blk_integrator loop at 1 kHz (dB) schematic 40.1             38.3             39.6             37.2
blk_integrator loop at 1 kHz (dB) extracted 39.8             38.0             39.3             36.9
offset_mc      sigma (mV)         schematic 2.50             2.52             2.50             2.53
offset_mc      sigma (mV)         extracted 2.71             2.77             2.73             2.77
offset_mc      mean (mV)          schematic 0.04             0.02             0.03             0.02
offset_mc      mean (mV)          extracted 0.55             0.56             0.56             0.56
cmfb_ac        PM (deg)           extracted 69.8             72.3             69.7             72.6
core_cmfb_ac   PM (deg)           extracted 69.9             72.4             69.8             72.6
============== ================== ========= ================ ================ ================ =================

offset_mc meets bridge_offset_sigma (8.333 mV at most), cmfb_ac meets
cmfb_phase_margin and core_cmfb_ac meets cmfb_phase_margin_drawn (45 deg at
least) at every crossing. blk_integrator works against its figures at the
locked corners (doc/block_benches.rst, section 6). The extraction lowers the
UGF by 4% to 5% and the loop gain at 1 kHz by 0.3 dB, and moves the phase
margin by at most 0.3 deg. cmfb_ac, with rd_bias and both comparators in
place, and core_cmfb_ac, with bench elements around the block alone, agree
within 0.1 deg.

On the extraction offset_mc spreads 8% to 10% more, with a mean of 0.55 mV.
Neither is a measurable change. The sigma of 30 samples is known to about
13%, and the mean's standard error is 0.5 mV. The two netlists also draw
different mismatch for the same seed, because the extracted netlist holds its
devices in another order and under other names (sample 4 at slow_cold_low_rc
reads -1.70 mV on the schematic and +5.55 mV on the extraction). The four crossings share their seeds, so their
spreads move together and do not count as four draws.

3. Whole-circuit mismatch
-------------------------

idle ran with 8 fixed-seed mismatch samples at tt and at slow_cold through
the row idle_offset_spread of the crossings configuration, which turns on the
kit's mismatch for every device of every block. offset_mc ran its own 30
samples at the same corners. The commands were:

.. code-block:: text

   signoff sim crossings/crossings.toml idle --corner tt --samples 8 -j 1 \
     --out build/crossings/idle_mc_tt
   signoff sim crossings/crossings.toml idle --corner slow_cold --samples 4 -j 1 \
     --out build/crossings/idle_mc_slow_cold_a
   signoff sim crossings/crossings.toml idle --corner slow_cold --samples 4 --seed 1 -j 1 \
     --out build/crossings/idle_mc_slow_cold_b
   signoff sim crossings/crossings.toml offset_mc --corner tt,slow_cold -j 1 \
     --out build/crossings/offset_mc

The slow_cold set is seeds 1 to 4 and 10001 to 10004, split so that the two
halves ran side by side. An idle sample takes 8 min to 12 min of CPU.

idle's post fails on 5 of the 14 samples that it read with "the record never settles
within tolerance" (tt seeds 1 and 6, slow_cold seeds 1, 3 and 10003), so
signoff gives the row no figure. The bridge offset of those samples was taken from the saved
records with rdmeas' own settled window (40 carrier periods from MUTE falling
plus 50 us), which is the window idle uses. The results are listed below.

=========== ========================== ================= =================== ===================
Corner      Bench                      Samples           Mean (mV)           Sigma (mV)
=========== ========================== ================= =================== ===================
tt          idle, vout_offset_mv       7 of 8            0.02                3.09
tt          offset_mc                  30                0.03                2.52
slow_cold   idle, vout_offset_mv       8                 1.52                1.47
slow_cold   offset_mc                  30                0.04                2.57
=========== ========================== ================= =================== ===================

Seed 7 at tt was stopped unfinished, and the post of seed 8 did not run, so
its offset was also taken from its record. The whole circuit spreads 23% more
than offset_mc at tt and 43% less at slow_cold. With 7 or 8 samples a sigma
is known to about 27%, so neither differs measurably from offset_mc, and no
block beyond the integrator is shown to add spread.
The nominal runs give 0.0003 mV (tt) and 0.0004 mV (slow_cold).

Mismatch brings two effects that the nominal circuit does not show. The
mean of the 15 samples is +0.8 mV, 12 of them lying above zero, against
0.03 mV for offset_mc. That is within two standard errors, so more samples
are needed before it counts as a systematic shift. The one-period means of the bridge difference also scatter by 4.2 mV to 7.4 mV
(standard deviation over the 40-period window), against zero in the nominal run.
Each sample holds its integrator outputs 0.5 mV to 18.7 mV apart, which is
the comparator and carrier offset that the loop absorbs. Those offsets
separate the two legs' edges, so the scatter points at the PWM comparators,
but no run isolated them yet. The scatter is what defeats idle's start-up
figure, which asks every period mean to stay within 5 mV of the final offset.
The samples that did give a figure read 135 us to 169 us against 4 us
nominal, close to the 200 us of the startup row. The worst mean plus three
times the worst sigma is 1.5 mV + 3 x 3.09 mV = 10.8 mV, within the 25 mV
row.

idle now judges start-up on the receiver's own voltage (its current times
200 ohm) instead of the bridge difference. Its post, rerun on the same saved
records at commit 3ce1397, reads start-up on every one of the 17 records
(the 15 samples and the two nominal runs): 3.6 us to 16.1 us.

4. Power-up and bias loss
-------------------------

Two whole-circuit testbenches in ``benches/events/`` record the events that
the design review asked for (R7, R8). Their figures come from
``python3 -m crossings.events``:

- powerup.sp ramps VDD and PVDD from 0 V to 1.6 V in 20 us from 1 us, with
  EN following the supply, and runs to 120 us.
- bias_loss.sp enables at 5 us, removes IBIAS at 80 us for 50 us with 100 ns
  edges, and runs to 230 us.

The bridge counts as safe while both legs are below 0.1 VDD or BEN is high,
which releases the loop. During the bias gap only low legs count. The
receiver current is the mean over the last 20 us (whole carrier periods where
the clock runs). The instantaneous difference holds full-supply slivers of a
few ns wherever the two legs switch apart, which is normal class-D operation,
so the peak is also given as the largest mean over one 2.5 us carrier period.
The required figures are 10 us at most to safe and no DC current.

=============================== ================ ================ ================
Figure                          powerup          powerup          bias_loss
                                slow_cold, 1.6 V fast_cold, 1.6 V tt
=============================== ================ ================ ================
peak difference, instant (mV)   0.053            2047.7           0.503
peak difference, 2.5 us (mV)    0.000            1.032            0.002
peak receiver current (uA)      0.001            1.170            0.003
receiver current after (uA)     0.000            0.050            0.001
receiver current in gap (uA)                                      0.000
safe after the event (us)       0.00             0.00             0.17
safe after IBIAS returns (us)                                     0.00
BEN rise after ramp end (us)    -6.64            -8.37
verdict                         met              met              met
=============================== ================ ================ ================

The 2047.7 mV instant peak at fast_cold is one sliver at 82.9 us, with the
loop running, where OUTP undershoots to -0.45 V at its edge while OUTN is
high. The supply ramp never leaves the bridge unsafe, from the start of the
ramp either, and BEN rises while VDD is still ramping, with the loop closed.
With IBIAS removed the watchdog's bias check raises CLKBAD, BEN falls 0.16 us
later and both legs stay low through the gap. The clock restarts and BEN
rises about 0.2 us after IBIAS returns. The commands were:

.. code-block:: text

   signoff sim crossings/crossings.toml powerup --corner slow_cold,fast_cold --at vdd=1.6 \
     -j 2 --out build/crossings/powerup
   signoff sim crossings/crossings.toml bias_loss --corner tt -j 1 --out build/crossings/bias_loss

The first signoff runs printed the instant peak, the current after the event
and the safe times. The 2.5 us peak and the peak current were added to the
post afterwards. bias_loss was then run again with the full post on commit
cc2628b (``signoff sim crossings/crossings.toml bias_loss --corner tt
--schematic -j 1 --out build/crossings/bias_loss_2``, the cells being
unchanged since 77cb8d8) and printed the figures of the table exactly. The
new powerup figures were computed by the same post on the saved records, with
``SIGNOFF_DIR`` and ``SIGNOFF_VDD`` set by hand. powerup took 6 min and 15
min of CPU, bias_loss 6 min to 10 min.

5. Open points
--------------

Nothing stopped working at a crossing and no row was missed, so no cell was
changed. These cases are proposed as rows of the project's own
configuration:

- blk_carrier frequency at fast_cold_high_rc and slow_hot_low_rc, the two
  ends of 329 kHz to 484 kHz, now that the carrier benches count the edges
  inside their windows.
- powerup at fast_cold with VDD at 1.6 V and bias_loss at tt, on
  safe_after_ramp_us, safe_after_loss_us (10 us at most) and
  receiver_current_ua, as the transistor record of R7 and R8.
- idle with mismatch samples at slow_cold, now that its start-up figure
  reads settling from the receiver current.

None of them is a row yet. Each would add whole-circuit runs of 15 minutes to
30 minutes of CPU to CI, which already exceeds its 30-minute aim.

Not run: the whole circuit (idle, fullscale, tone4k) at the crossings, loop_ac
at the crossings, ``make crossings`` as a whole since the benches were mended,
and the mismatch and event runs of sections 3 and 4 on the extracted
rd_integrator.
