.. ==============================================================================
.. simulation_cost.rst: CPU of the whole-circuit proof and its savings
.. ==============================================================================

Simulation cost
===============

1. Cost of a carrier period
---------------------------

A whole-circuit run costs its carrier periods times the CPU of one period.
The profile measures the second factor by counts. ``make profile`` runs
``signoff sim profile/profile.toml profile --corner tt,fast_cold``, whose
command bench ``profile/cpu_profile.py`` runs each variant of the idle or
testpin deck twice, to 60 us and to 120 us, three runs side by side. ngspice's
``rusage all`` gives the counts, and /usr/bin/time the CPU. Their difference
over 24 periods gives the cost of a period with the loop running (periods 25
to 48). The counts repeat exactly from run to run. The CPU seconds do not,
since these runs shared the 8 cores with about five other simulations, so
they are given only as seen.

The variants differ in the step settings of the deck. trtol1 is the deck as
CI ran it before this change: ngspice cuts trtol from 7 to 1 for the whole
circuit as soon as it holds an XSPICE instance, and the sequencer's bridges
and its d_cosim are three. xtrtol7 sets the control variable xtrtol to 7, the
default that every block testbench without XSPICE runs with. The _schematic_int
variant swaps the extracted rd_integrator for its schematic, and step20n
raises the step limit from 10 ns to 20 ns. The figures a period at tt, from
``make profile`` before the comparator change, are given in the table below.

====================== ========== ======== ========== =========== ========= =======
Variant, tt            Timepoints Rejected Iterations Equations   CPU (s)   Deck
====================== ========== ======== ========== =========== ========= =======
trtol1                 937.8      210.8    3544       3838        7.40      idle
trtol1_schematic_int   750.7      154.0    2882       3617        4.96      idle
xtrtol7                305.9      20.5     1197       3838        3.54      idle
xtrtol7_step20n        173.5      17.3     796        3838        1.85      idle
testpin_trtol1         1178       289.7    4594       3844        8.92      testpin
testpin_xtrtol7        385.1      47.7     1575       3844        2.00      testpin
====================== ========== ======== ========== =========== ========= =======

The same run at fast_cold is given in the next table.

====================== ========== ======== ========== =========== ========= =======
Variant, fast_cold     Timepoints Rejected Iterations Equations   CPU (s)   Deck
====================== ========== ======== ========== =========== ========= =======
trtol1                 1069       257.2    4655       3838        10.75     idle
trtol1_schematic_int   839.6      185.3    3875       3617        7.00      idle
xtrtol7                324.7      25.1     1557       3838        3.02      idle
xtrtol7_step20n        230.9      34.6     1716       3838        3.16      idle
testpin_trtol1         1294       326.8    6048       3844        11.44     testpin
testpin_xtrtol7        442.0      62.8     2872       3844        4.91      testpin
====================== ========== ======== ========== =========== ========= =======

The accepted timepoints of the 120 us run were sorted by the nearest edge
within 100 ns: a bridge output crossing VDD/2 first, then a comparator output,
then the carrier latch (CLK). The comparator edges come a few ns before their
bridge edges, so they fall almost wholly under the bridge. The table gives the
accepted points a period at tt.

====================== ============ ========== ========= =========
Variant, tt            Bridge edges Comparator CLK edges Elsewhere
====================== ============ ========== ========= =========
trtol1                 461.0        1.4        96.6      168.0
xtrtol7                71.4         0.6        44.0      169.4
xtrtol7_step20n        48.3         0.1        23.1      84.6
====================== ============ ========== ========= =========

With trtol at 1, three quarters of the points and nearly all the rejected
ones sit at the four bridge edges of a period, where OUT passes the rails in
each dead time and the receiver's body-diode current commutates. Between the
edges the 10 ns step limit sets the rest, 168 of the 250 it allows. At trtol 7
the edges take 71 points a period in place of 461.

The devices of each block, flattened, are listed below. The sequencer adds
its nine pin cells on transistors and three XSPICE instances.

================== ========= ================== ==========
Block              MOSFETs   Resistors (kit)    Capacitors
================== ========= ================== ==========
rd_integrator      128       174                1064
rd_carrier         105       93                 127
rd_sense           49        278                286
rd_bridge_leg      36        10                 24
rd_pwm_comparator  30        0                  13
rd_bias            11        0                  11
================== ========= ================== ==========

The capacitors of rd_integrator are its extraction's. They add 221 equations
and about 190 timepoints a period at trtol 1 (trtol1 against
trtol1_schematic_int).

2. Growth since the first landing
---------------------------------

The idle deck of two earlier commits was run the same way, to 60 us and to
120 us at tt, from a worktree of each commit. The counts a period are given
in the table below.

================================= ========== ======== ========== =========
Netlist                           Timepoints Rejected Iterations Equations
================================= ========== ======== ========== =========
d5d5f77, first landing            300.2      18.8     1168       3225
e4339cd, rd_integrator extracted  315.8      24.0     1230       3506
trtol1, sequencer in Icarus       937.8      210.8    3544       3838
xtrtol7, this change              305.9      20.5     1197       3838
================================= ========== ======== ========== =========

The timepoints a period barely grew from the first landing to the extracted
integrator. They tripled when the sequencer entered the decks through XSPICE,
because ngspice then cut trtol to 1, and at trtol 1 the extraction costs about
190 timepoints a period more than the schematic (section 1). The equations grew
by 19% from the first landing, and with them the CPU of an iteration.

3. Savings
----------

The changes below were chosen from these counts.

- The whole-circuit decks idle, fullscale and tone4k, and agree's transistor
  run, which reads the tone4k deck, set xtrtol to 7 before the transient. That takes the timepoints a period from 938 to 306 at tt and from
  1069 to 325 at fast_cold, and the iterations by a factor of 2.9.
- With larger steps, d_cosim's way of showing an output to the analog side
  broke. It cut the analog step back to the output's time, and where ngspice
  then rejected that step the logic stood ahead of the circuit, since Icarus
  cannot step back (ngspice printed "time reversal in Icarus Shim VPI").
  flow/cosim.py now gives d_cosim a delay of 20 ns, above the 10 ns step
  limit, so every output is scheduled directly. The sequencer's outputs move
  19 ns later against the carrier edge that clocks them, far below any
  window or delay that a row reads.
- Every run ends within 5 carrier periods of its last window: idle and
  fullscale at 218 us (from 250 us), less 35 us a volt above 1.8 V because
  the window ends earlier on the faster carrier at 2.0 V, and tone4k and
  agree at 362 us (from 400 us). idle, fullscale and tone4k print
  run_tail_periods.
- testpin runs one forced case a corner, its sign taken from the corner's
  name, with the sense filter held at the forced value until shortly after
  BEN rises, and its window 60 us after BEN in place of 150 us. Its run is
  160 us in place of two runs of 300 us. It keeps trtol at 1 (section 4).
- The 10 ns step limit stays. At 20 ns the idle deck took 173 timepoints a
  period at tt but 231 at fast_cold with more iterations than at 10 ns, and
  the budget is met without it. Gear integration took more timepoints (455 a
  period at tt with trtol 7, in a first profile run with d_cosim's default
  delay).

A running period now costs about a third of its earlier iterations, so the
whole-circuit CPU of CI falls by more than the number of periods does.

4. Acceptance of the step settings
----------------------------------

A step or tolerance setting is kept only where the whole-circuit benches at
tt agree with the runs at the earlier settings within 0.2 mV of offset, 0.1
point of efficiency, 0.01 dB of gain and 0.1 mV of test-pin error. The
earlier runs (before) are ``signoff sim signoff/ridgedrive.toml idle
fullscale tone4k --corner tt`` on a worktree of 6109c70, at trtol 1 with
d_cosim's 1 ns delay and the full run lengths. The later runs (after) are the
same command with xtrtol at 7, the 20 ns delay and the shorter runs, on the
same cells. Both tone4k records were measured with the carrier-averaged gain
(doc/failures.rst, entry 26), which read the earlier run's 11.985 dB as
11.959 dB. The table compares them.

====================== =========== =========== ========== ===========
Figure at tt           Before      After       Change     Allowed
====================== =========== =========== ========== ===========
idle offset            0.0031 mV   -0.0504 mV  0.054 mV   0.2 mV
idle supply current    117.90 uA   116.65 uA   -1.25 uA   (none)
fullscale efficiency   95.423 %    95.402 %    0.021      0.1 point
fullscale gain         3.9666      3.9664      0.0004 dB  0.01 dB
tone4k gain            11.9592 dB  11.9589 dB  0.0003 dB  0.01 dB
tone4k THD             0.2212 %    0.2205 %    0.0007     (none)
carrier in the decks   409.1 kHz   406.8 kHz   -0.56 %    (none)
====================== =========== =========== ========== ===========

The settings sit in the whole-circuit decks alone, and no block testbench
holds an XSPICE instance, so the model's block parameters (dead times,
comparator delays, carrier frequency) come from unchanged runs. The idle
current falls by 1.1% because the switching charge of the edges is
integrated with fewer points.

testpin is compared in the table below. The old bench is the two-case bench
on 6109c70, and the new one the one-case bench with its held filter on the
comparator sized for matching, both at trtol 1 and run with ``signoff sim
signoff/ridgedrive.toml testpin --corner tt``. The comparator change lies
between them, so the comparison covers both. Only the case of the same sign
(+25 mV) is compared.

==================== ============ ============ ========== ========
Figure at tt         Old bench    New bench    Change     Allowed
==================== ============ ============ ========== ========
bridge offset        25.038 mV    25.036 mV    -0.002 mV  0.2 mV
reading error        0.119 mV     0.106 mV     -0.013 mV  0.1 mV
timepoints           129243 x 2   63299
iterations           502706 x 2   245288
==================== ============ ============ ========== ========

The new testpin deck was also run with xtrtol at 7 at the four corners
(build/accept/testpin4). Its reading error moved from 0.120, 0.029 and 0.214 mV
to 0.518, 0.224 and 0.040 mV at slow_hot, slow_cold and fast_cold, and at tt
the bridge mean moved by 10 mV, past the 5 mV that the held filter allows, so
the run stopped. The reading error of this bench is the one figure that the
step settings move beyond its resolution, so testpin keeps trtol at 1. It
costs about 1180 timepoints a running period at tt against 306 for the other
decks, and 64 periods a corner.

5. Settling
-----------

Every window still counts its carrier periods from its own event: MUTE
falling plus 50 us for idle, fullscale and tone4k, BEN rising plus 60 us for
testpin. Settling before each window was shown once, outside CI, by a run
twice as long at the row's worst corner, whose later window agrees with the
bench's own window (``make settling``, and the testpin deck at fast_cold with
its stop doubled, run by hand with ngspice from its signoff run folder). The
idle, fullscale and tone4k runs used the comparator sized for matching. The runs and their figures are given in the table below.

=================== ========== ======================= =========== =========== ==========
Bench               Corner     Figure                  Window      Later       Change
=================== ========== ======================= =========== =========== ==========
idle                slow_cold  offset (mV)             0.0295      0.1316      0.102
idle                slow_cold  supply current (uA)     126.34      126.16      -0.18
fullscale           slow_hot   efficiency (%)          95.002      95.047      0.045
fullscale           slow_hot   gain                    4.0119      4.0130      0.0024 dB
tone4k              tt         gain (dB)               11.960      11.959      -0.0012
tone4k              tt         THD (%)                 0.2413      0.2224      -0.019
testpin             fast_cold  reading error (mV)      0.2140      0.2188      0.005
=================== ========== ======================= =========== =========== ==========

Each change lies within the row's resolution. THD over one 4 kHz period has
no transistor row of its own; agree's ratio of the model's THD to it, held
between 0.5 and 2, is not moved by a change of this size.

6. Cost in CI
-------------

``.ci/run`` ran on a clean clone of cfc9fd8, with both driver stages drawn,
with an empty HOME and CI=true, alone on the 8 cores, under /usr/bin/time.
It passed its 299 tests and ended SIGNOFF PASS for the three configurations.
Its figures against the budgets of the drawn driver stage are given in the
table below, beside the run of fbd198e on the schematic leg. CPU seconds vary
by about 7% from run to run (two clean-clone runs of the same circuit, f66425a
and fbd198e, gave 119.6 min and 128.5 min).

=========================================== ============ ============ ==========
Figure                                      fbd198e      cfc9fd8      Budget
=========================================== ============ ============ ==========
CPU of .ci/run (user and system)            128.5 min    153.5 min    200 min
Wall time on 8 cores                        23.3 min     26.0 min     30 min
Whole-circuit CPU, summed over run folders  96.9 min     115.4 min    140 min
Longest whole-circuit run                   10.2 min     12.0 min     25 min
=========================================== ============ ============ ==========

The whole-circuit CPU is the sum of the ngspice_cpu_seconds lines that each
whole-circuit deck prints from benches/common/cpu_seconds.sh, since ngspice's
``rusage`` reports wall time only. The whole-circuit benches simulated the
same periods as before (idle and fullscale 87 a corner, 84 at 2.0 V, testpin
64, agree 145, and tone4k 145 at tt alone). The costliest benches of the run
of cfc9fd8, summed over their corners, are given below.

=========== ========== ================================= ===============
Bench       CPU (min)  Runs                              Longest run
=========== ========== ================================= ===============
testpin     39.7       four corners, trtol 1             12.0 (fast_cold)
agree       34.3       four transistor runs, and model   10.2 (fast_cold)
fullscale   17.8       four corners                      5.2 (fast_cold)
idle        15.8       four corners                      4.5 (fast_cold)
tone4k      7.8        tt                                7.8
=========== ========== ================================= ===============

agree's figure holds its transistor runs only. Everything else in CI (the
tests, the build with both layouts and the reduced extraction, the stock
flow, the extractions, DRC and LVS of both drawn cells, the model, the DC
mismatch and AC benches, and the faults) took the remaining 38.1 min of CPU.
The faults check took 138 s of wall time for ridgedrive's three faults, 12 s
for rd_integrator's layout fault and 107 s for rd_leg_driver's. The profile
of section 7 puts the drawn stages' cost a period at 7.5% to 9% over the
schematic's by counts on the idle deck and unchanged on testpin. A second
clean-clone run, of cde244f, whose commits after cfc9fd8 change documents
only, gave every row figure identical in 20.8 min of wall time and 122.5 min
of CPU, with 88.0 min in whole-circuit runs (testpin 29.2, agree 25.5,
fullscale 14.5, idle 12.8, tone4k 6.0) and a longest run of 8.4 min (testpin
at fast_cold). A third, of 3d94f88, whose change moves the spelling of $ROOT
in the command benches into one function, gave them identical again in
21.6 min and 127.9 min of CPU (whole-circuit 93.2 min, longest run 9.0 min).
The CPU seconds of two runs of the same netlists thus differ
by a quarter, and the first run's figures are the ones held against the
budgets. testpin and agree, summed over
their corners, exceed 25 min, but no single run of either takes more than
12.0 min, and a single run is what sets the tail of CI on any number of
cores. A rehearsal on two cores was not run. At 153.5 min of CPU it would
need about 77 min of wall time at full use of both cores.

7. The drawn driver stage
-------------------------

Magic's capacitance extraction of rd_leg_driver holds 285 MOSFETs a leg, one
a gate finger, against 14 in the schematic. The whole-circuit benches
simulate it reduced by ``rdpex.reduce``, in which the fingers of each device
that share all four nets are one instance, so the device count stays at 14 a
leg and the equations at 3838. The extra cost comes from the extracted
capacitances, which are larger than the schematic's estimates, and from the
wider drain strips on OUT.

``make profile`` at tt was run twice, on the split schematic (commit c04dea0,
in a worktree) and on both stages drawn (307c66d, whose netlists cfc9fd8
keeps). Each ran beside other
simulations, so the CPU seconds are given only as seen. The counts a period
are given in the table below.

=================== ============ ============ ========== ========== ========
Variant, tt         Netlist      Timepoints   Rejected   Iterations CPU (s)
=================== ============ ============ ========== ========== ========
xtrtol7 (idle)      schematic    310.0        21.5       1215       2.43
xtrtol7 (idle)      drawn        333.2        31.8       1324       2.76
testpin_trtol1      schematic    1185         292.4      4620       9.51
testpin_trtol1      drawn        1192         288.9      4593       11.12
=================== ============ ============ ========== ========== ========

The idle deck, as CI runs it, takes 7.5% more timepoints and 9.0% more
iterations a period with the drawn stages, and testpin at trtol 1 is
unchanged within 0.6%, both within the 15% allowed. Magic's netlist without
the reduction took 63 s to 67 s of transient time for ten periods of the
driver cell alone, against 2.7 s to 4.3 s for the reduced netlist.

8. The drawn modulator blocks
-----------------------------

rd_pwm_comparator, rd_carrier, rd_leg_control and rd_bias are simulated from
their capacitance extractions in every whole-circuit bench, those of the
comparator, the carrier and the bias bank with the fingers of each device
merged by ``rdpex.reduce`` (65 to 32 MOSFETs a comparator, 119 to 94 in the
carrier, 19 to 12 in the bias bank). Without the reduction the idle deck took
4324 equations against 3862, and 9.3% more timepoints and 8.8% more
iterations a period than on the blocks' schematics. ``make profile`` at tt
(variants xtrtol7 and testpin_trtol1, each also with the four blocks taken
from their schematics, ``_schematic_mod``) was then run on commit 91b3ae2
with the overload clamps in rd_integrator, beside other simulations, so the
CPU seconds are given only as seen. The counts a period are given in the
table below. The schematics are those of the drawn blocks, without their old
estimated wire loads.

======================== ============ ========== ========== ========== ========
Variant, tt              Netlist      Timepoints Rejected   Iterations CPU (s)
======================== ============ ========== ========== ========== ========
xtrtol7 (idle)           schematic    322.8      26.7       1270       2.21
xtrtol7 (idle)           drawn        332.9      28.8       1308       2.62
testpin_trtol1           schematic    1228       295.0      4866       8.28
testpin_trtol1           drawn        1260       318.7      4982       9.65
======================== ============ ========== ========== ========== ========

The idle deck takes 3.1% more timepoints and 3.0% more iterations a period
with the four blocks drawn, and testpin 2.6% and 2.4%, within the 5% allowed.
The equations are 3978 against 4006. The CPU seconds a period, as seen, rose
by 15% to 19%, since the extractions carry about 1200 capacitors more than
the schematics; the clean-clone CI run in the README gives the cost as CI
sees it.
