.. ==============================================================================
.. failures.rst: design failures met, with cause and fix
.. ==============================================================================

Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
closed it. The runs named are single benches at single corners.

1. Loop integrator offset sigma of 6.0 mV
-----------------------------------------

offset_mc at tt gave a bridge offset sigma of 6.03 mV over 30 samples, so
three sigma alone spent 18 mV of the 25 mV row. The kit's nfet_01v8_lvt
carries both its own and the nfet_01v8 threshold mismatch term (about
6.4 mV um in all), twice what the plan assumed, and the 64 um2 input devices
gave 1.1 mV of input sigma, times the noise gain of 5. The input pair was
grown to 320 um2 a side (4 x w=20 l=4) and the folding sources and sinks to
longer units. offset_mc at tt then gave 2.72 mV.

2. Bridge-leg shoot-through on short command glitches
-----------------------------------------------------

The first bridge leg delayed both edges of each switch gate through the same
RC, so a command glitch shorter than the RC turned both switches on at once
(the gate overlap figure of blk_bridge_leg_edge read 1514 mV at tt). A clear
device across each delay capacitor now blocks the opposite switch at once and
delays only the release. The overlap now reads 166 mV to 236 mV over the four
corners, which is gate kick-back from the switching output, not conduction.

3. Carrier watchdog released by a drifting comparator after bias loss
---------------------------------------------------------------------

At slow_hot, with IBCAR removed, the unbiased window comparators drifted and
gave a false CLK edge about 24 us later, which dropped CLKBAD with the carrier
dead. A bias check (a 1/16 copy of IBCAR against a watchdog reference) now
forces CLKBAD high within 0.2 us of a lost bias current.

4. Carrier amplitude and duty
-----------------------------

The first carrier gave a span of 0.311 VDD (3.7% over) because the high
threshold comparator took about 30 ns. Its loads went to L = 0.5. Its duty was
0.5125 at tt because the discharge mirror ran about 5% strong through Vds
differences along the chain, and the sink was narrowed from 2.0 um to 1.9 um.
The watchdog timeout first spread from 2.9 to 8.7 periods over corners through
a narrow-width threshold shift in a 6.4 um to 0.42 um mirror, and now uses
unit devices (4.2 to 7.4 periods).

5. PWM comparator edge mismatch
-------------------------------

The first comparator's output inverter had a threshold unrelated to the
balance level of its summing node, which gave 10 ns to 12 ns between rising
and falling delays at the slow corners. The inverter was rebuilt from the
mirror unit devices, which brought the mismatch to about 8 ns at the slow
corners and about 2 ns at tt. The rest is a systematic offset near 1 mV at the
slow corners. It sits behind the integrator's gain and shifts both legs alike,
and it is left as it is in the first cut.

6. Common-mode feedback pole from long sinks
--------------------------------------------

Sinks of w=4.4 l=16, drawn long for matching, put 2.7 pF on the CMFB diode
node, a pole near 500 kHz, and cmfb_ac fell to 39 deg at fast_cold. The sinks
went back to w=2.2 l=8, which costs about 0.7 mV of bridge offset sigma in
quadrature, and cmfb_ac returned to 67 deg to 72 deg.

7. Balance search stalled at the slow corners
---------------------------------------------

offset_mc first swept the bridge differential from -100 mV to +100 mV in
0.1 mV steps. Outside a few mV the integrator outputs saturate, and every
point then needed gmin stepping, so a sample took over two minutes at
slow_cold against two seconds at tt. The search is now a bisection of
operating points, 24 of them, which takes under two seconds at every corner
and gives the same balance to 10 uV on the sample tried.

8. Integrator common-mode move at in-phase edges
------------------------------------------------

idle printed 26.2 mV at tt (21 mV to 32 mV over the corners) against the
plan's 5 mV. After an edge the output common mode settles to a plateau of
I/G, where I is the share of the 4.5 uA edge current that flows through Cint
and G is the common-mode transconductance, the sink current times the gm/ID of
the error pair (about 100 uS a side). Each attempt was run with idle at tt.

- The common-mode capacitors went from 25 pF to 50 pF a side, which cut I to
  0.86 uA: 14.5 mV.
- The sinks went from 5 uA to 7.5 uA a side with a wider error pair, which
  raised G to about 130 uS: 12.1 mV, at 8 uA more and a bridge offset sigma of
  3.46 mV against 2.87 mV at tt.

tone4k at tt read 0.242% THD at the start, 0.202% after the first step and
0.209% after the second, so the second step was taken back and the design
keeps the 50 pF capacitors with 5 uA sinks. 5 mV needs about 350 uS, or some 15 uA of sink current a side, or the
differential-difference PWM comparators that the plan names as the fallback.
The figure stays on the pending list.

9. Start-up that never settles once the legs part
-------------------------------------------------

idle judged start-up on the one-period means of the bridge difference, within
5 mV of the final offset. The nominal schematic switches both legs at the same
instant, so those means sit at zero and start-up read 4 us. On the extracted
rd_integrator (idle at tt) and in every whole-circuit mismatch sample, the
integrator outputs sit a little apart, the legs' edges part by a few ns, and
the bridge difference carries slivers of up to 2.3 V whose one-period means
scatter by 4 mV to 7 mV. Start-up then read 135 us to 169 us, or failed with
"never settles" in 5 of 14 mismatch samples and on the extracted tt run read
146 us, although the receiver current had settled within a few periods.
Start-up is now judged on the receiver's own voltage (its current times
200 ohm), which sees the slivers only through 2 mH. The same records then give
3.6 us to 16.1 us over the 17 mismatch samples read and 3.8 us on the
extracted tt run. The scatter itself is the in-phase edge interaction that
the pending cm_step figure describes.

10. Carrier bench windows that assumed a fast carrier
-----------------------------------------------------

At the crossing fast_cold_high_rc the carrier runs at 328.7 kHz, and both
carrier benches failed. blk_carrier looked for 9 rising CLK edges between
20 us and 45 us, which needs more than 360 kHz, and printed nothing.
blk_carrier_edge took its period from the first to the fifth rising edge after
8 us, and the fifth fell after the clock was held, so it printed a period of
9.35 us and 1.78 periods to CLKBAD against the true 3.04 us and 5.5 periods.
blk_carrier now counts the rising edges inside its window and takes the
frequency over the periods between the first and the last. blk_carrier_edge
takes its period from the rising edges before the hold. The hold grew from
25 us to 35 us, because the slowest watchdog (7.4 periods at slow_cold) would
take 24.7 us of the 25 us at 300 kHz. Every time measure is bounded to its own phase, so a
missing event voids the run instead of finding an edge of a later phase. The
benches now print 328.7 kHz and 3.04 us at that crossing, and the locked
corners and other crossings read as before within 0.5 kHz.

11. Integrator UGF printed in Hz
--------------------------------

blk_integrator echoed its UGF measure in Hz under the name ugf_khz
(1.2405e+05 at slow_cold_low_rc on the schematic), so every reading had to be
divided by hand. The bench now prints the measure divided by 1000, which
gives 118.34 there on the extraction and 89.939 at tt.

12. Sequencer flip-flops that capture at random in ngspice
----------------------------------------------------------

With the flow's CDL of rd_sequencer in place of the interim gates, idle at tt
read an offset of exactly 0 mV and a pop of 0 mV: BEN never rose, while RST
and MUTE fell together for one period at a time. The reset synchroniser lost
its state at CLK edges with its D input tied high and its reset released, which
no real flip-flop does. The charge on a standard-cell node is below ngspice's
default chgtol of 10 fC, so the step control let a whole carrier edge and the
flip-flops' transitions pass in one 10 ns step, and the trapezoidal solution
landed the latches in either state. The same netlist clocked by a 20 ns PULSE
edge, which sets a breakpoint, counted correctly. A 2 ns step limit, trtol=1
and reltol=1e-4 each still failed in a 52 us whole-circuit run, and Gear
integration in a 25 us one. The kit's cell SPICE also carries no junction areas; with each cell taken
from Magic's extraction of the kit's layout, 1 ns and 4 ns PULSE clocks
counted correctly, but a clock without breakpoints still did not. trtol=1 with
chgtol=1e-17 gives 0 mismatches against Icarus over 30 periods at tt and
slow_cold, at about three to four times the CPU time.

Those 30 periods had a PULSE clock, whose edges set breakpoints. With the
clock of a sine through two inverters, which sets none, as in the whole
circuit, the sequencer alone failed at the default step control, where the
OFF state flop fell on a falling CLK edge, and with trtol=1 chgtol=1e-17,
where the second EN synchroniser flop took its input on the same edge as the
first. In both runs BEN never rose. With a 0.1 ns step limit the same run was right, at 851 s of
CPU for 19.5 us (about 109 s a carrier period, against 7.7 s for the whole
circuit at the default step control). The flip-flops are therefore right only
where the step follows their own internal edges, and ngspice has no step limit
for one subcircuit. Fix: the decks' rd_sequencer (flow/cosim.py) keeps the
flow's pin cells on the kit's transistors and runs the flow's gate-level
netlist between them in Icarus through d_cosim; the sequencer bench compares
it with the RTL period by period at every corner. The flow's transistor
netlist stays out of the decks (pending list, doc/sequencer.rst).

13. THD of the model aliased over 8 periods
-------------------------------------------

rdmeas.spectrum.thd resamples its window at 4096 points whatever its length.
Over the 8 ms window of the thd bench this folds a carrier sideband onto HD5,
and slow_cold read 0.187% instead of 0.047%. The model's measurement now asks
for 4096 points a period, and a test fails on the old behaviour. The
whole-circuit benches read one period and are not affected.

14. Model sequencer never reset at time zero
--------------------------------------------

The carrier model raised CLKBAD in the same instant the sequencer's registers
started, so the reset saw no rising edge and RST stayed unknown until EN. CLKBAD
now rises after a zero delay.

15. Enable pop over the stretch row
-----------------------------------

pop reads 21.6 mV to 29.6 mV over the corners with the stated 3-sigma offsets,
against the stretch row's 20 mV, and 0 mV at zero offsets. The PWM
comparators' offset sigma is 8.4 mV to 8.6 mV (doc/comparator_offset.rst),
because their input pairs are small. Started from reset, plus and minus 25.9 mV
parts the legs' duty by about 9% until the integrator catches up, and the peak
comes 2 us after BEN rises. Larger comparator input pairs would cut it. The
stretch row gates nothing and is left as is in this step.

16. Dead-time fault that the thd row did not catch
--------------------------------------------------

A dead-time capacitor of rd_bridge_leg drawn ten times too large raised the
model's THD only to about 0.25%, inside the 1% row, because the loop gain at
1 kHz suppresses the dead-time error. The planted fault draws the capacitor
90 um by 90 um instead of 9 um by 9 um (a hundred times the area), which gives
dead times of 441 ns and 468 ns and 1.8% to 70% THD over the corners.

17. Flow slack and the reset test
---------------------------------

The first flow run read WNS -881 ns, because a max delay to an output port also
subtracts that port's output delay. ON now has no output delay and keeps its
20 ns max delay. Ports without an input delay are no startpoints, so the max
delay from EN, TEST and CLKBAD did nothing until they got an input delay of 0.
The first reset test pulsed CLKBAD after CLK had run, so the case default
resolved the unknown state and a register with no reset passed. The pulse now
comes before any CLK edge.

18. Unknown outputs in Icarus 13
--------------------------------

The sequencer bench counted every step as having unknown outputs, with every
output at 0 or 1. Icarus 13 reads $isunknown of a concatenation of nets as
true. The bench now tests the reduction XOR of the outputs against x.

19. Stock flow stopped under make check
---------------------------------------

seq_flow passed when run by hand and through `signoff sim`, and failed at once
in the clean-clone run of afaf358: the flow stopped with "No rule to make
target 2_1_floorplan.sdc". `make check` starts the sign-off runs from a make
with -j 2, whose jobserver and level reach the flow's own make through the
environment. The flow now starts without MAKEFLAGS, MFLAGS, MAKELEVEL and
MAKEOVERRIDES, and the same call under a parent `make -j 2` then routed with
no violation and printed 0.586 ns and 0.111 ns of slack.

20. Test-pin bench after the sequencer entered the decks
--------------------------------------------------------

With the sequencer's logic in Icarus through d_cosim, testpin at tt measured
nothing: its deck ran two transients in one ngspice, one for each sign of the
forced offset, and the second stopped with "This VVP simulation has already
run and can not be reused" and a co-simulator with no ports. Icarus's run
starts once a process. testpin is now a command bench (benches/testpin.py)
that runs the deck once for each sign, each in its own ngspice and folder,
side by side, and fails on that message or any ngspice error in either log.
A first try of it failed on "Cannot read environmental variable ROOT": the pin
file includes the top level through $ROOT, which ngspice reads from the
environment, so the bench now sets it.

21. Sequencer with no schematic at the slow corners
---------------------------------------------------

The clean-clone run of 400d66a failed idle, fullscale and sequencer with
"schematic of rd_sequencer: there is no file cells/rd_sequencer.spice", while
the same benches had passed at tt through `signoff sim`. rd_control's
schematic had gone with it, and the sequencer had only its configured netlist.
A configuration with the sequencer bench alone passed at tt and failed at once
at slow_cold: at a corner with res and cap set, signoff reads each library
cell's schematic even where [[cell]] gives a netlist, and the run still
simulates the netlist (its cells file held no line of a marked schematic). The
flow's transistor netlist is now committed as the sequencer's schematic by
make sequencer-schematic, and signoff's rebuilt check compares it with the one
the build writes; the same configuration then passed at tt and slow_cold.

22. Dead sequencer in a checkout path with capitals
---------------------------------------------------

A copy of the project under /tmp/CapsTest/Ridgedrive ran the sequencer bench
at tt with every logic output held low. ngspice printed
"/tmp/capstest/ridgedrive/build/sequencer/rd_sequencer_cosim.vvp: Unable to
open input file" and "mismatched XSPICE/co-simulator input counts: 4/0", then
ran on. ngspice lowercases each line it reads, and on a d_cosim .model line it
spares the quoted text only where the line holds exactly one quoted string.
The line held two (simulation and sim_args). flow/cosim.py now writes sim_args
alone on the .model line and simulation on a continuation line, and refuses
an image path with a blank, quote, comma, equals sign, bracket or brace, which
ngspice also breaks. The same bench then compared 165 periods with no
mismatch, and idle at tt measured normally from the same copy. The posts of
the whole-circuit decks, testpin, agree and the sequencer comparison now fail
on those two messages.

23. PWM comparator too slow with long mirrors at the first current
------------------------------------------------------------------

The first attempt to cut the comparator offset kept 1.25 uA a branch, doubled
the input pairs' W and L and gave every mirror device L = 4. The breakdown
testbench read 3.09 mV at tt, but the 90 ns command failed: at slow_hot the
valley pulse came out 54 ns short of its 93 ns ideal and the rise delay was
104 ns. The long mirror gates at a low gm put time constants of tens of ns on
the diode nodes. A second attempt with L = 2 mirrors at the same current read
4.17 mV and kept the pulse, but with 36 ns to 48 ns of delay and 9.5 ns of
width error. Doubling the branch current to 2.5 uA, with L = 2 mirrors in
stronger inversion and larger input pairs, gave 3.46 mV and 25 ns to 33 ns of
delay (doc/comparator_offset.rst). The trials were hand runs of
benches/blocks/pwm_comparator_breakdown.sp at tt and
benches/blocks/pwm_comparator_edge.sp at slow_hot and slow_cold on trial copies
of the cell, under the kit header that signoff writes (build/cmphelper/trials).

24. Test-pin filter started at time zero
----------------------------------------

To run testpin with one forced case a corner and less settling, the sense
filter was first started by an .ic at time zero at the values of the forced
offset. At tt the reading was still 3.4 mV off the bridge offset 41 us after
BEN, little better than a cold start. The bridge outputs sit at PVSS until
BEN rises and drain the 30 pF filter nodes, and the buffer's enable, about
19 us before BEN, kicks VTEST by about 0.3 V, which the 12 Mohm and 1.37 pF
arm restores with a 16 us time constant. Holding the filter nodes and the
VTEST arm capacitor through switches until BEN left 0.5 mV from the bridge's
start-up edges, and values made from VDD/2 instead of the bridge's own mean
(0.857 V at tt) left a common-mode error that relaxes with about 35 us. The
deck now holds both filter nodes and the arm capacitor at the values of the
corner's bridge mean and offset until about 7 us after BEN, and the bench
fails when its run's mean or offset strays from its table. The trials were
hand runs of the testpin deck to 110 us at tt (build/tphelper/ic).

25. Logic ahead of the circuit at trtol 7
-----------------------------------------

The first whole-circuit runs with xtrtol at 7 (idle, fullscale and tone4k at
tt) failed in signoff on "Error: time reversal in Icarus Shim VPI!", printed
two to five times a run near BEN rising and MUTE falling, after "XSPICE time is
behind vtime". d_cosim runs Icarus only on accepted steps. When an output came
more than its 1 ns delay before the step's end, d_cosim cut the analog step
back to it, and where ngspice then rejected the shortened step it went on
from a time before the one Icarus had reached, which Icarus cannot undo. At
trtol 1 the steps near those edges were small enough that this did not happen.
flow/cosim.py now gives d_cosim a delay of 20 ns, above the 10 ns step limit,
so an output is always scheduled directly and the step is never cut back. The
same three benches then ran with no such line, and the sequencer's outputs
come 19 ns later against the carrier edge that clocks them.

26. Tone gain read through the carrier
--------------------------------------

The acceptance runs of the step settings read the tone4k gain at tt as
11.985 dB at trtol 1 and 11.968, 11.952, 11.882 and 11.892 dB at xtrtol 7, 2,
3 and 4, and the same run moved by up to 0.18 dB when its window started 2 us
later. The gain was the fundamental of the bridge difference over one 4 kHz
period, resampled on 4096 points. That grid of 61 ns aliases the PWM pulses,
and even integrated on the simulator's own points the one-period window leaks
the carrier at 102.3 times the tone into the fundamental by about 0.01 dB. The
receiver current, which the 2 mH filters, gave 11.690 dB in all five runs
within 0.0005 dB. rdmeas.spectrum.gain now averages both the input and the
bridge difference over one carrier period before the Fourier sum, which nulls
the carrier and its harmonics and leaves the ratio at 4 kHz exact. The five
runs then read 11.9588 dB to 11.9593 dB, and shifting the window moved none
of them by more than 0.0002 dB.

27. Test-pin reading moved by the step settings
-----------------------------------------------

The one-case testpin deck with xtrtol at 7 stopped at tt, where the bridge
mean read 0.8463 V against the 0.8564 V that its held filter is set from, and
at the other corners its reading error moved by up to 0.4 mV from the runs at
trtol 1 (0.518 mV against 0.120 mV at slow_hot). The bridge's common mode is
not inside the loop, so it follows the edge timing that the step control
sets, and the reading error of a few tenths of a mV moves with it. testpin
keeps trtol at 1, which its budget allows, and the other whole-circuit decks
keep xtrtol at 7, where every row figure stayed within its resolution.

28. Whole-circuit runs too long at 2.0 V
----------------------------------------

The first clean-clone run with the shorter decks (f66425a) printed
run_tail_periods of 7.46 for idle and 7.35 for fullscale at fast_cold, against
at most 5. Both decks stopped at 218 us, sized at tt, but at 2.0 V the carrier
runs faster and the sequencer's 21 periods and the 40-period window end about
7 us sooner. The stop is now a .csparam of the supply, 218 us less 35 us a
volt above 1.8 V, which gave 4.43 and 4.38 at fast_cold with every figure
unchanged, and 0.85 to 3.16 at the other corners (CI run of fbd198e).

29. Switch path over its row on the first drawn stage
-----------------------------------------------------

The first layout of rd_leg_driver contacted each source and drain strip with
one licon column and joined the rows to met5 combs. Its path read 6.59 ohm at
slow_hot on the extraction with wire resistance, against 6.0 ohm, while the
schematic reads 4.82 ohm. Most of the 1.8 ohm sat in the licon contacts (585
ohm a cut on p+ and 185 ohm on n+). Met5 plates over met2 to met4 bands and a
second licon column in 0.63 um strips brought it to 6.10 ohm. The rest came
from Magic's resistance extraction, which reads an array of via2 or via3 at the
minimum spacing as one contact with one node at its centre and sends a band's
whole current across the band to it. Pitching those arrays 10 nm over the
minimum keeps every cut apart, and the path reads 5.85 ohm at slow_hot
(``doc/rd_leg_driver_layout.rst``). With one licon column on the final
structure it reads 6.39 ohm, which is now the planted layout fault.

30. Ideal wire loads refused by LVS
-----------------------------------

The split left rd_leg_driver with the estimated wire loads of the old leg as
ideal capacitors, and signoff's LVS refused its schematic for holding ideal
elements. The loads left the schematic with the layout. The sense route from
the far bus ends back to rd_leg_control stays estimated at the level above
(5 fF on each gate net in ``cells/rd_bridge_leg.spice``).

31. Model benches lost the leg after the split
----------------------------------------------

After the split the block benches of the leg include ``cells/rd_bridge_leg.spice``
through $ROOT. signoff sets it for plain decks, but thd, pop and agree build
their block decks in rdmodel, and ngspice stopped with "Cannot read
environmental variable ROOT". ``rdmodel.blocks.block_deck`` now spells out the
project root, and a test checks that no $ROOT is left in the leg's deck.

32. Drawn carrier 10% slow on its first cut
-------------------------------------------

The first drawn carrier ran at 363 kHz at tt and 354 kHz at slow_cold. Magic
found about 257 fF from TRI to VSS beside the MIM devices, mostly met4 over
met3 across the capacitor area, and the window comparators' slow outputs
(1.5 uA to 2 uA into 15 fF to 35 fF of wiring) let TRI overshoot both
thresholds (0.341 VDD to 0.659 VDD against 0.347 VDD to 0.653 VDD). Each
comparator's gain stage and first inverter moved into the analog rows, which
shortened those outputs, and the four integrating MIM units went from
26.42 um (equal to the 53 um plate) to 25.3 um a side. The drawn carrier
then ran 389.8 kHz to 415.5 kHz over the corners. The schematic without its
wire loads now runs fast (437.8 kHz at tt, 457.6 kHz at fast_cold), which no
bench simulates once the cell has its layout key.

33. Comparator wells too close
------------------------------

The first drawn rd_pwm_comparator failed nwell.2a in both decks: the n-well
of the PMOS pair, tied to ptail, stood 1.1 um from the VDD well against
1.27 um. The gap is now 1.4 um.

34. A decimal slip is no LVS-clean dead-time fault
--------------------------------------------------

A dead-time resistor unit drawn 413.5 um long in place of 41.35 um was to
become the layout fault of rd_leg_control. LVS merges series resistors and
compares their total length, and refused it (L = 1654 against 165.4 um). A
MOS decoupling array with every terminal strapped to the delayed node is
dropped by LVS and loads the RC, and is now the fault (161 ns to 291 ns of
dead time over the corners). One 20 um by 20 um device alone added 19 ns and
broke the latch-up rule LU.2, so the fault draws 12 a side between tap
strips. Without the fault the drawn control reads 9.71 ns at slow_cold
against 10 ns, of which about 1.2 ns is extracted wiring (10 fF on nsw_rc,
mostly the MIM's own edge).

35. Comparator edges counted across the pulses
----------------------------------------------

fullscale first counted comparator edges between rising CLK edges. At full
scale every comparator pulse is centred on a carrier vertex, where CLK
switches, so a period boundary split pulses and some periods read 0 or 1
edge while the comparators switched as they should. The periods now start
where the carrier passes its middle, halfway between a rising CLK edge and
the next falling one, and a test with pulses centred on the vertices reads
two edges a period.

36. One leg idle at full scale at slow_hot
------------------------------------------

With the periods counted from the carrier's middle, the N leg's comparator
makes no edge in any period of the full-scale window at slow_hot, on the
drawn integrator without the overload clamps as with them, while the P leg
makes two. At 1.6 V the full-scale output needs a differential duty of about
0.9, so the N leg's pulses are about 5% of a period, 24 mV of carrier from
its valley. The integrator outputs' common mode sits about 16 mV (tt) below
the carrier's middle, from the bridge's in-phase edges through the CMFB, so at
slow_hot the N output stays below the valley and the loop runs on the P leg
alone. The output, gain and efficiency are unaffected, but the project row
comparator_edges is unmet at slow_hot and stands on the pending list. At
slow_cold the N leg makes no edge in most periods and pulses in the others,
and at fast_cold single pulses of either leg drop or merge, so there too the
row is missed and the one-period mean of the full-scale output wanders by 33 mV
(slow_cold) and 49 mV (fast_cold) from its window mean, against 11 mV to
13 mV at tt and slow_hot (fullscale at the four corners on the drawn blocks
with the repeatable layouts of entry 38).

37. Integrator wound up in overload
-----------------------------------

With the input at 1.5 times full scale the bridge clips, the loop opens and
the integrator outputs ran towards the rails (INTP 1.68 V at tt after 10
periods), so that after the input came back the output stayed at its rail for
more than the 20 us that fullscale records (a recovery of 18.7 us or more at
tt on the drawn blocks). A clamp at each output made of a diode-like device
alone was rejected on paper: its exponential knee needs about 170 mV between
the current that holds the overload and the leakage that full scale allows,
while at 1.6 V full scale runs within 24 mV of the carrier's tip. Each output
now has a comparator against a tap of the carrier's ladder just outside the
carrier (0.675 VDD and 0.325 VDD) that switches a 2.5 uA bias unit into its
summing node, so the OTA stays in its loop and the output holds at the tap.
Recovery then reads 2.5 us at tt, 1.1 us at slow_hot and 2.1 us at fast_cold,
with the full-scale gain, efficiency and quiescent current within 0.001,
0.02 points and 0.4 uA of the runs without it. At slow_cold it reads 16.8 us,
a lower bound: the one-period mean of the full-scale output already wanders
up to 60 mV from its mean before the step (entry 36), so it cannot stay within
28 mV. The first experiment, on the schematic carrier without its wire loads,
showed an extra CLK edge and a dropped pulse some 8 us after the release; the
drawn carrier shows neither.


38. Layout scripts that drew a different cell each run
------------------------------------------------------

layout/rd_bias.py took its nets from a set, and layout/rd_carrier.py ordered
trunks of equal rank and equal terminal count as a set gave them, so the
order of Python's string hashing, new in every process, moved trunks and
port pins between runs (IBIAS and ON swapped places; five carrier trunks
moved by 0.8 um). Each passed DRC and LVS in whatever order it drew, so no
check saw it. Both now sort their nets by name after their own keys, and
tests/test_layout_repeat.py draws every cell under two hash seeds and
compares every shape and label. Sorting by name alone put bias_ok in the
trunk slot nearer the axis and high_out1, the high window comparator's slow
output, beside it, and the drawn carrier then ran at 498.8 kHz at fast_cold
(core_carrier) against 415.5 kHz with the two the other way round, which is
the order of the draw that the earlier runs had. The carrier's script now
takes nets of equal rank in reverse name order, which gives that
arrangement; why the swap moves the frequency so far was not found.

39. First cuts of the drawn modulator blocks
--------------------------------------------

Each drawn block failed DRC or LVS once before it passed. In rd_carrier each
resistor unit drew its own rpm and left 0.08 um gaps (rpm.2), so one rpm now
covers each row; the TRI block sat 1 um too far right over the strap column
and its met4 joins ran in the gaps between the four top plates without
touching them, which LVS read as open plates; and the TRI label sat in a gap
instead of on a plate. The kit's capm.10 rule keeps poly, li, met1, tap,
diffusion and n-well edges from under a MIM, so the carrier's MIMs have a
column of their own. rd_bias failed nsdm.1 with 0.35 um between the implants
of its fingers, now one n+ implant over the row, and rd_leg_control failed
diff/tap.10 where its VDD tap strip ran to the well edge, now 0.3 um in.
