.. ==============================================================================
.. rd_leg_driver_layout.rst: layout of the bridge driver stage
.. ==============================================================================

Layout of rd_leg_driver
=======================

1. Floorplan
------------

rd_leg_driver holds both tapered driver chains and the switch pair of one
bridge half, all on PVDD and PVSS. It is drawn whole by
``layout/rd_leg_driver.py`` (gdstk), which ``make layout`` runs into
``build/layout/rd_leg_driver.gds``, on the drawing units it shares with
rd_integrator (``layout/primitives.py``). The cell is 133.1 um by 29.4 um
(3913 um2, signoff's area figure). Both legs instantiate it, and each leg's
rd_leg_control stays schematic on VDD and VSS.

The parts are placed as follows, from left to right.

=========================== =============================================================
Part                        Drawn as
=========================== =============================================================
PMOS chain (XMpd1 to 3)     left of the PMOS array, its channel on the arrays' channel line
PMOS switch, w = 1460       two rows of 73 fingers of 10 um, mirrored about a shared gate channel
NMOS switch, w = 540        two rows of 27 fingers of 10 um, the same way
NMOS chain (XMnd1 to 3)     right of the NMOS array, the PMOS chain mirrored
=========================== =============================================================

The finger pitch is 0.78 um. Every source and drain strip is 0.63 um wide and
holds two columns of licon at the minimum pitch over the whole 10 um finger
(29 cuts a column), with two columns of mcon and a met1 strip. With one column
the contact resistance alone took the switch path over its 6.0 ohm row at
slow_hot (``doc/failures.rst``, entry 29). The wider strips double the drain
area on OUT against the schematic's estimate (176 um2 against 78 um2 for the
NMOS switch), which adds 0.8 uA to 1.7 uA to the quiescent current.

Each row half is a band of met2, met3 and met4 joined by via2 and via3 arrays
over its whole length: the drain bands lie next to the gate channel and the
source bands on the outer halves. Three met5 plates lie over the bands, OUT in
the middle over the drain bands of both arrays, PVDD above and below the PMOS
array and PVSS above and below the NMOS array. A 6 um met5 strip at the outer
side of each array joins its two source plates and carries the port label.
The via4 arrays from the bands to the plates hold 216 cuts on PVDD, 196 on OUT
(144 over the PMOS array, 52 over the NMOS array) and 78 on PVSS. The arrays of
via2 and above sit 10 nm over their minimum pitch, because Magic's resistance
extraction merges cuts at the minimum spacing into one contact with a single
node.

2. Current path
---------------

The resistance from each port to the farthest finger was counted from the
drawn geometry with the kit's sheet resistances (met2 0.125, met3 and met4
0.047, met5 0.029 ohm a square) and via resistances (via2 and via3 3.41, via4
0.38 ohm a cut). Each plate is counted in parallel with the band under it,
since via4 ties the two at a 1.61 um pitch along the whole row. The count is
lumped: the whole current is taken to the farthest finger.

========================= ============================== ===========
Port to farthest finger   Path                           Resistance
========================= ============================== ===========
PVDD to PMOS source       strip 1.0 square, plate with   0.13 ohm
                          band over 59 um
OUT to PMOS drain         plate with both drain bands    0.09 ohm
                          over 61 um
OUT to NMOS drain         plate with both drain bands    0.04 ohm
                          over 25 um
PVSS to NMOS source       strip 1.0 square, plate with   0.07 ohm
                          band over 23 um
========================= ============================== ===========

The farthest PMOS source lies at the array end nearest OUT, so the worst
single finger sees 0.14 ohm in series through PVDD and OUT, and the worst NMOS
finger 0.08 ohm, both within the 0.2 ohm planned for each switch path. The
vertical stack of each strip (via1 at 0.32 um over the band, two mcon and two
licon columns) carries only that strip's share of the current.

The locked row judges the whole path on Magic's extraction with wire
resistance (``core_leg_driver``): two drawn stages, one with its PMOS on and
the other with its NMOS on, 7 mA forced from one OUT to the other, and the
drop read between the labelled ports. The figures below are from
``signoff run signoff/rd_leg_driver.toml``, beside the same bench on the
schematic (``--schematic``).

=========== ============ ============ ============ =========================
Corner      PMOS (ohm)   NMOS (ohm)   path_ohm     Schematic path (ohm)
=========== ============ ============ ============ =========================
tt          2.727        1.935        4.662        3.648
slow_hot    3.383        2.464        5.847        4.823
slow_cold   3.402        2.121        5.523        4.499
fast_cold   2.327        1.583        3.910        2.903
=========== ============ ============ ============ =========================

The layout adds 1.02 ohm at slow_hot, about 0.2 ohm of it in metal and vias
and the rest in licon contacts (585 ohm a cut on p+ and 185 ohm on n+) and
in the diffusion under them. The row's margin is 0.15 ohm at slow_hot.

3. Efficiency
-------------

The whole-circuit benches simulate the capacitance extraction, so their
efficiency does not include the resistance above. At full scale the receiver
current, 6.84 mA rms, flows through one conducting switch of each leg, so the
drawn path adds 6.84 mA squared times 1.02 ohm, 48 uW, at slow_hot. That takes
the whole-circuit efficiency at slow_hot down by about 0.45 points, of which
the metal straps and vias (0.2 ohm) cost 0.09 points. The efficiency row
(80 % minimum) keeps a margin of more than 14 points.

4. Gate buses
-------------

Each final stage drives a met2 trunk over the met1 bar of its gate channel at
the middle of the trunk, through a met3 feeder of 0.4 um. The gate ports
NSW_GATE and PSW_GATE are labelled at the far ends of the trunks, so the
dead-time sense in rd_leg_control sees the latest finger. The delay from the
final stage to the farthest finger is counted as the feeder's resistance
times the whole gate load, plus the Elmore delay of half the trunk, of the
gate licon and of one 10 um poly finger fed from the channel (48.2 ohm a
square). A finger's gate capacitance is taken as 18 fF (8.5 fF/um2 over
1.5 um2 and 0.26 fF/um of overlap at each edge).

============ ============ =============== ============ ============ =========
Bus          Feeder       Half trunk      Gate licon   Poly finger  Total
============ ============ =============== ============ ============ =========
PSW_GATE     4.1 ohm,     5.0 ohm,        152 ohm,     3.2 kohm,    45 ps
             2.6 pF:      1.3 pF:         18 fF:       18 fF:
             11 ps        3 ps            3 ps         29 ps
NSW_GATE     1.9 ohm,     1.9 ohm,        3 ps         29 ps        35 ps
             1.0 pF:      0.5 pF:
             2 ps         0.5 ps
============ ============ =============== ============ ============ =========

Both lie well within 0.3 ns. One transient of the extraction with wire
resistance at tt, run by hand, put the farthest finger's gate 50 ps after the
final stage's output.

5. Electromigration
-------------------

The kit states its electromigration limits at a junction temperature of 90 C
only (technology LEF of sky130_fd_sc_hd). A wire that meets them at 90 C also
meets them at 70 C, since the allowed density rises as the temperature falls,
so the 90 C limits are applied at 70 C as they are. Each strap is checked at
its narrowest section with the whole switch current in it, 6.7 mA average and
6.84 mA rms, which overstates the plates and bands that share it.

================== ============ ================ ================== ===============
Strap              Metal        Narrowest width  Average, rms       Limit, avg/rms
================== ============ ================ ================== ===============
OUT plate          met5         9.38 um          0.71, 0.73 mA/um   10.17, 22.34
PVDD, PVSS strips  met5         6.0 um           1.12, 1.14 mA/um   10.17, 22.34
PVDD, PVSS plates  met5         8.41 um          0.80, 0.81 mA/um   10.17, 22.34
Bands (each row)   met2 to 4    4.7 um, half     0.71, 0.73 mA/um   2.8, 6.1 (met2)
                                the current
via4 (PVSS)        78 cuts      one cut          0.09 mA a cut      2.49 mA a cut
Drain strips       met1         0.59 um, one of  0.15 mA/um         2.8
                                74
================== ============ ================ ================== ===============

The bands are counted as if one metal carried half the switch current. The
kit states no peak limit, and the 7 mA peak in OUT and the rails lies within
the average limits above.

6. Guard rings and the dead time
--------------------------------

OUT passes the rails in every dead time, when the load current forward-biases
a body diode: below PVSS when a leg that sources the current opens its PMOS,
and above PVDD when a leg that sinks it opens its NMOS. The bench
``benches/blocks/bridge_leg.sp`` reads both at full scale on the extraction.

=========== ================== ==================
Corner      OUT below PVSS     OUT above PVDD
=========== ================== ==================
tt          650 mV             691 mV
slow_hot    648 mV             666 mV
slow_cold   663 mV             746 mV
fast_cold   650 mV             673 mV
=========== ================== ==================

Below PVSS the NMOS drains inject electrons into the substrate. The inner
p-tap ring (PVSS) round the NMOS array holds the local substrate, and the
outer n-tap ring (PVDD, in its own n-well) collects the electrons before they
reach other wells. Above PVDD the PMOS drains inject holes into their n-well,
which the inner n-tap ring (PVDD) holds; holes that reach the substrate as
the collector of the parasitic p-n-p are collected by the outer p-tap ring
(PVSS). Every diffusion of the cell lies within about 11 um of a tap. No
deck of signoff checks latch-up spacing.

7. Checks
---------

``signoff run signoff/rd_leg_driver.toml`` runs Magic's full DRC and the
kit's KLayout deck, netgen LVS against ``cells/rd_leg_driver.spice``, the
extraction with wire resistance and the row at the four locked corners. Its
planted fault contacts the switch fingers with one licon column: LVS passes,
and the row fails at slow_hot and slow_cold (6.39 ohm and 6.07 ohm).

In ``signoff/ridgedrive.toml`` the cell has its layout key, and every bench
simulates a reduced capacitance extraction (``rdpex.reduce``, run by ``make
layout``): the fingers of each device that share all four nets are one
instance with their nf and their summed width, junction areas and perimeters,
and all 29 extracted capacitors are kept. It carries 14 devices a leg where
Magic's netlist carries 285. signoff requires it to match the schematic and
to hold at least half of Magic's capacitance.
