.. ==============================================================================
.. sequencer.rst: rd_sequencer function, flow and verification
.. ==============================================================================

rd_sequencer
============

1. Function
-----------

rd_sequencer orders the enable and shutdown of the driver so that the bridge
never runs with the loop open. It runs on CLK, the carrier latch output, which
rises at each carrier valley. CLKBAD from the carrier's watchdog is its
asynchronous reset, and its release passes a two-flop synchroniser. EN and TEST
pass two-flop synchronisers of their own. Every output except ON comes straight
from a flip-flop, and the reset state of every output is the safe state.

The ports are listed below.

====== ===== ================================================================
Port   Dir   Function
====== ===== ================================================================
EN     in    enable request, asynchronous
TEST   in    test mode request, asynchronous
CLK    in    carrier clock, rising at the valley
CLKBAD in    watchdog, high at power-up and after 4 to 8 missing periods
             (4.1 to 7.4 over the locked corners, Block testbenches,
             section 2), longest at 1.6 V
ON     out   EN or busy, powers bias, OTA, carrier and comparators
BEN    out   bridge enable, legs low when 0
RST    out   shorts Cint when 1
MUTE   out   mutes the input when 1
SEN    out   sense buffer enable, synchronised TEST while busy
VDD    power logic supply (VPWR, VPB of the cells)
VSS    power logic ground (VGND, VNB of the cells)
====== ===== ================================================================

The states and their outputs are given in the next table. A count of 8
carrier periods ends each of START, the muted start of RUN, and STOP.

===== ======================================= ===== ===== ============ =====
State Left when                               BEN   RST   MUTE         busy
===== ======================================= ===== ===== ============ =====
OFF   EN synchronised high                    0     1     1            0
START 8 periods, or EN low (back to OFF)      0     1     1            1
RUN   EN low (to STOP)                        1     0     1, then TEST 1
STOP  8 periods, then OFF                     1     0     1            1
===== ======================================= ===== ===== ============ =====

BEN rises and RST falls on one valley, and MUTE is released 8 periods later
unless TEST holds it. With the synchronisers MUTE falls 19 carrier periods
after EN once CLK runs. When EN falls the input is muted first, and BEN falls
and RST rises on one valley 8 periods later. STOP always runs to its end, so
an EN that returns during it restarts through START. ON is EN or busy on the
raw EN, because CLK runs only while ON is high. Once busy clears, the carrier
stops and the watchdog raises CLKBAD, which finds the block already safe. A
loss of CLK at any time resets the block at once: legs low, Cint shorted,
input muted.

2. Implementation
-----------------

The RTL is rtl/rd_sequencer.sv. The stock OpenROAD flow of the kit runs it on
sky130hd with the settings in flow/config.mk and flow/constraint.sdc. The
results of the flow run are listed below (seq_flow, and flow/cdl.py for the
cell count).

=============================== ==============================================
Quantity                        Value
=============================== ==============================================
Cells after synthesis           60, of which 19 flip-flops, 741 um2
Cells in the final netlist      73 (27 tap cells left out of the SPICE)
Transistors                     951
Die                             55 um x 55 um
Clock constraint                1 us on CLK (460 kHz is 2.17 us)
Liberty corners                 ss_100C_1v60 (slow), ff_n40C_1v95 (fast)
Derate                          5% early and late
Routing violations              0 (router and KLayout DRC)
Worst slack, slow               0.586 ns (hold), setup 17.14 ns
Worst slack, fast               0.111 ns (hold), setup 19.15 ns
Flow wall time                  about 2 min, 2 min 40 s with DRC
=============================== ==============================================

The asynchronous inputs carry a 20 ns max delay and no hold check, because
their synchronisers take them. flow/cdl.py writes
build/sequencer/rd_sequencer.spice from the flow's own CDL (write_cdl against
the platform's masters): the top cell with VPWR and VPB on VDD and VGND and VNB
on VSS, followed by the kit's SPICE of each cell used, whose port order equals
the masters' for every cell used. This netlist is the sequencer's schematic
in the library: make sequencer-schematic copies it to cells/rd_sequencer.spice,
which is committed, and signoff's rebuilt check compares the two on every run.

3. Verification
---------------

The tests are listed below. The figures come from the commands named.

================================ ============================================= ==========================
Test                             What it shows                                 Result
================================ ============================================= ==========================
seq_reset (Icarus)               every output known after CLKBAD pulses from   unknown_outputs = 0
                                 unknown registers, for EN and TEST at 0 and 1
seq_bench (Icarus, model)        power-up, enable, TEST at four carrier         87 checks, 0 failures
                                 phases, EN glitches across and between
                                 valleys, disable, EN dropped while starting,
                                 EN back during STOP, clock loss and return,
                                 and at every model step: BEN never high with
                                 RST high, never unmuted with BEN low, no
                                 unknown output
6_final.v against the RTL        gate-level netlist with the kit's Verilog     same outputs in all 165
(Icarus)                         models on the 165-period stimulus of          periods
                                 benches/blocks/sequencer.sp
Netlist in ngspice against       benches/blocks/sequencer.sp, first 30         0 mismatches at tt and
Icarus, period by period         periods, trtol=1 chgtol=1e-17                  slow_cold, 9.1 CPU min each
Decks' sequencer against the     sequencer bench: benches/blocks/sequencer.sp  0 mismatches in 165
RTL, period by period            on the flow/cosim.py netlist, then            periods at tt, MUTE 19
                                 sequencer_compare.py                          periods after EN
================================ ============================================= ==========================

The full 165-period ngspice comparison with those options was not completed:
it exceeded 30 minutes at both corners. With ngspice's default step control
it read 152 mismatches in 165 periods, for the reason given in the failures
document (entry 12).

4. In the whole circuit
-----------------------

The whole-circuit benches take rd_sequencer from
build/sequencer/rd_sequencer_cosim.spice, which flow/cosim.py writes from the
flow's results (`make sequencer`, part of `make build`). The flow's pin cells
stand there on the kit's transistor SPICE, as in the transistor netlist: the
input buffers on EN, TEST and CLKBAD, the clock tree's root buffer on CLK and
the output buffers on ON, BEN, RST, MUTE and SEN. So the carrier sees the
sequencer's real clock load, and the legs, the integrator switches and the
bias see its real drivers. Between them the flow's gate-level netlist
(6_final.v, with the kit's functional cell models and a unit delay a cell)
runs in Icarus through ngspice's d_cosim; it also holds a functional copy of
the pin cells, which adds a few nanoseconds to each path. XSPICE bridges join
the two at half the supply, the outputs with 200 ps edges into the output
buffers. flow/rd_sequencer_cosim.sv puts the netlist's ports on one input and
one output vector for d_cosim.

The sequencer bench runs benches/blocks/sequencer.sp on this subcircuit at
every corner and compares it with the Icarus run of the RTL period by period
(project row sequencer_mismatches). At tt it read 0 mismatches in 165 periods
and MUTE fell 19 periods after EN, in 7 s of wall time. With EN and TEST
swapped on the input vector, a scratch copy of the same run read 375
mismatches.

idle at tt on this subcircuit, before commit (signoff sim idle --corner tt,
14 min of CPU, as with the interim gates), printed a bridge offset of
0.0031 mV, 117.9 uA of quiescent current, a start-up of 55.15 us after EN, a
pop of 0.178 mV across the receiver and a 40-period window from 108.99 us,
inside the 250 us run; fullscale at tt printed a gain of 3.9666 and an
efficiency of 95.42%. In the clean-clone CI run of commit 0169de0 the sequencer
bench printed no mismatch in 165 periods at each of the four locked corners,
idle printed a start-up of 52.4 us to 57.3 us and a bridge offset of
-0.0005 mV to 0.0031 mV, and every measurement window fitted its run
(README, section 4).

The flow's transistor netlist (build/sequencer/rd_sequencer.spice) is not in
the decks, and stands on the pending list as rd_sequencer_cdl_in_decks. Its
flip-flops capture at random at ngspice's default step control, and are right
only where the step follows their own edges (failures document, entry 12). The
attempts recorded there are: trtol, reltol, chgtol, Gear and a 2 ns step limit
in whole-circuit runs; the cells from Magic's extraction of the kit's layout;
and, on the sequencer alone with a clock that sets no breakpoints,
trtol=1 chgtol=1e-17 (wrong) against a 0.1 ns step limit (right, about 109 s
of CPU a carrier period, fourteen times the whole circuit's 7.7 s). ngspice
has no step limit for one subcircuit, so the whole circuit would run at the
sequencer's step.

One whole-circuit idle run at tt with the transistor netlist and trtol=1
chgtol=1e-17 was made outside CI (`signoff sim` with a scratch configuration
that swapped the interim gates for the netlist, on commit 5f243cc). It took
over two hours of CPU, against 20.5 minutes at the default step control. MUTE
fell 54.9 us after EN (about 22 carrier periods), the measurement window of
40 periods started at 109.9 us and fitted the run, and idle printed a bridge
offset of 0.000 mV, 117.84 uA of quiescent current, a start-up of 55.6 us and
a pop of 0.043 mV across the receiver.
