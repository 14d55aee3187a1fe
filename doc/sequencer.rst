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
CLKBAD in    watchdog, high at power-up and after about 4 missing periods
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
the masters' for every cell used.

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
================================ ============================================= ==========================

The full 165-period ngspice comparison with those options was not completed:
it exceeded 30 minutes at both corners. With ngspice's default step control
it read 152 mismatches in 165 periods, for the reason given in the failures
document (entry 12).

4. In the whole circuit
-----------------------

The flow's netlist does not yet replace the interim transistor gates
(cells/rd_control.spice) in the whole-circuit benches. At the default step
control its flip-flops capture at random in ngspice, and the step control
that makes them count costs three to four times the CPU time of a
whole-circuit run, whose budget is already exceeded (the cpu_per_period row of
the pending list). The item stays on the pending list as rd_sequencer_in_decks.
One whole-circuit idle run at tt with the flow's netlist and trtol=1
chgtol=1e-17 was made outside CI (`signoff sim` with a scratch configuration
that swaps the gates for the netlist, on commit 5f243cc). It took over two
hours of CPU, against 20.5 minutes at the default step control. MUTE fell
54.9 us after EN (about 22 carrier periods), the measurement window of 40
periods started at 109.9 us and fitted the run, and idle printed a bridge
offset of 0.000 mV, 117.84 uA of quiescent current, a start-up of 55.6 us and
a pop of 0.043 mV across the receiver.
