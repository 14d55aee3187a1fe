.. ==============================================================================
.. distortion.rst: real-number model and what sets the distortion
.. ==============================================================================

Distortion and the real-number model
====================================

1. Model
--------

The real-number model in ``model/`` is SystemVerilog with real-valued signals,
one module a block. It runs in Verilator (``--binary --timing``) or Icarus
(``-g2012``), and its sequencer is the unchanged RTL of ``rtl/rd_sequencer.sv``.

The model advances on a fixed step of 10 ns. Each step ends with four phases,
1 ps apart. The bridge legs close the time-weighted mean of their outputs over
the step, the integrator and the receiver advance with those means, the
comparators look for crossings inside the step just taken, and the carrier
lays out the triangle of the next step, with its CLK edges at their exact
times. A comparator edge is scheduled at its interpolated crossing plus its
delay. Because the comparator and leg delays together exceed one step, every
edge lies in the future when it is scheduled, so edge times are exact to 1 ps
whatever the step. Halving the step to 5 ns moves THD at 4 kHz by 0.001
percentage points (section 4).

The blocks are modelled as listed below.

================== ===========================================================
Module             Equations
================== ===========================================================
rd_integrator      differential and common-mode halves of the summing nodes,
_model             each a backward-Euler step of Rs + Rin (with the mute
                   switch), Rfb, Cint, the common-mode capacitors and the
                   output load; OTA current Imax tanh(Gm v / Imax) with output
                   conductance; CMFB current Gcm through one pole; output
                   limits; reset switches and test replica
rd_carrier_model   triangle between its measured thresholds at its measured
                   frequency; CLK high on the rising ramp; CLKBAD high until
                   the first CLK rise and after 4.5 periods without one;
                   CLKSTOP holds the triangle
rd_pwm_comparator  crossing of its input plus offset with the triangle, and a
_model             rising or falling delay interpolated over the level of the
                   crossing between the bottom, middle and top figures
rd_bridge_leg      switch pair with on-resistances, each edge split into the
_model             turn-off, the dead time and the turn-on; in dead time the
                   output slews with the receiver current on its strap until
                   a body diode clamps it; BEN low forces the leg low
rd_receiver_model  200 ohm and 2 mH, solved exactly over each step
================== ===========================================================

10 ms of a 1 kHz tone take 3.6 s in Verilator after a 25 s build (the model
log of the thd testbench at tt), and 110 s in Icarus, timed on the same
parameters with the commands below. Both give 0.059% THD.

.. code-block:: text

   iverilog -g2012 -s ridgedrive_model_tb -o model.vvp model/*.sv rtl/rd_sequencer.sv
   time vvp -n model.vvp +params=PARAMS +stop=10e-3 +amplitude=0.245 \
     +frequency=1e3 +sample=100e-9 +out=thd.dat

2. Parameters
-------------

The package ``rdmodel`` runs short transistor testbenches at one corner
through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. These are blk_carrier,
blk_pwm_comparator and blk_bridge_leg as they stand, a DC and AC testbench of
rd_integrator with its outputs held (resistors, OTA sweeps, CMFB sweep and
the pole at the gate of the CMFB sinks), a DC testbench of the bridge switches
and their body diodes, and AC and DC runs of single capacitor and switch units
taken from the cells. rd_integrator is simulated from its extraction. The
parameter step takes 100 s of one core. The values at tt are given in the
table below.

========================== ============== ====================================
Parameter                  tt             Source
========================== ============== ====================================
Rs + Rin + mute switch     101.0 kohm     rd_integrator DC, Rs of the bench
Rfb                        402.6 kohm     rd_integrator DC
Reset switch               4.0 kohm       unit DC
Cint                       12.58 pF       4 MIM units, AC
Common-mode capacitor      44.96 pF       12 MOS units at VDD/2, AC
OTA Gm                     76.0 uS        differential current a side per
                                          volt at the summing nodes
OTA Imax                   5.23 uA        same sweep, full unbalance
OTA output conductance     0.53 uS        a side, outputs swept
OTA output limits          0.13 V, 1.67 V pushing current halved
CMFB Gcm                   52.7 uS        a side, outputs swept together
CMFB pole                  1.92 MHz       gate of the CMFB sinks, AC
Integrator output load     0.2 pF         estimate, not measured
Carrier frequency          395.1 kHz      blk_carrier
Triangle                   0.347 VDD to   blk_carrier
                           0.653 VDD
VCM                        0.5002 VDD     blk_carrier
Comparator rise delay      19.0 / 19.1 /  blk_pwm_comparator, bottom /
                           19.5 ns        middle / top
Comparator fall delay      17.7 / 17.0 /  blk_pwm_comparator, bottom /
                           16.7 ns        middle / top
Leg delay, rise / fall     5.9 / 6.8 ns   blk_bridge_leg
Dead time, rise / fall     5.0 / 5.5 ns   blk_bridge_leg
Switch resistance, P / N   2.23 / 1.41    switch DC at 5 mA
                           ohm
Body diode                 0.60 V         switch devices at 5 mA
Output strap               0.5 pF         top-level wire load
========================== ============== ====================================

The OTA transconductance has no pole of its own in the parameter step. A pole
of 20 ns raises THD at 4 kHz and 70% from 0.220% to 0.248% and leaves it at
10% unchanged (section 4).

3. Agreement with the transistors
---------------------------------

The model was compared with the whole circuit at tt on tone4k, 4 kHz, with
rd_integrator extracted. Both records are read by the tone measurement of
``rdmeas.post``, over one signal period from MUTE falling plus 50 us. The
figures are given in the table below.

============ ======= =========== ======== ======== ======== ======== ========
Record       Input   Gain (dB)   THD (%)  HD3 (%)  HD5 (%)  HD7 (%)  HD9 (%)
============ ======= =========== ======== ======== ======== ======== ========
transistors  70%     11.943      0.210    0.176    0.108    0.017    0.016
model        70%     11.962      0.227    0.195    0.075    0.029    0.042
transistors  10%     12.010      0.379    0.105    0.258    0.143    0.150
model        10%     12.014      0.200    0.170    0.073    0.017    0.008
============ ======= =========== ======== ======== ======== ======== ========

The transistor record at 70% is tone4k at tt
(``signoff sim signoff/ridgedrive.toml tone4k --corner tt``), taken before the
sequencer netlist replaced the transistor control gates. The record at 10% is
a copy of tone4k with ``sig_amp={0.1*0.35}``, run with
``signoff sim build/modelhelper/scratch.toml tone4k_10 --corner tt`` on a
configuration that includes ``signoff/ridgedrive.toml``. The model rows come
from ``python3 -m rdmodel.study PARAMS FOLDER``, with the parameters of the
thd testbench at tt.

The model's THD is 1.08 times the transistors' at 70% and 0.53 times at 10%,
inside the factor of 2 that the model must meet before it judges the thd
rows. The gain agrees within 0.02 dB at both levels. At 70% the model's HD3
is 11% above the transistors' and its HD5 31% below. At 10% the transistors
carry HD5, HD7 and HD9 of 0.14% to 0.26% that the model does not reproduce
(section 6).

4. What sets the distortion
---------------------------

The model was run with its mechanisms switched off one at a time, and with
two of them alone beside the ripple. Switching the ripple feedback off would
change the loop itself, so its share is read with the four other mechanisms
off. Off means: no common-mode path (the output common mode held at VCM),
dead times of zero, every comparator delay and both leg delays at their means,
and a linear OTA without output limits. The figures are over three periods of
4 kHz from MUTE falling plus 400 us, and were printed by
``python3 -m rdmodel.study build/modelhelper/thd2_tt/spec/thd/tt/model.params
build/modelhelper/study2``. They are given in the table below.

======================================= ====== ======= ======= ======= ======= =======
Variant                                 Input  THD (%) HD3 (%) HD5 (%) HD7 (%) HD9 (%)
======================================= ====== ======= ======= ======= ======= =======
model as measured                       70%    0.220   0.186   0.094   0.056   0.045
no common-mode step                     70%    0.329   0.288   0.136   0.067   0.045
no dead time                            70%    0.254   0.227   0.102   0.044   0.027
no comparator or leg edge mismatch      70%    0.220   0.186   0.095   0.055   0.043
no OTA limits                           70%    0.218   0.184   0.094   0.054   0.044
ripple alone (all four off)             70%    0.363   0.328   0.143   0.055   0.026
ripple and common-mode step             70%    0.252   0.225   0.102   0.044   0.028
ripple and dead time                    70%    0.327   0.287   0.135   0.065   0.043
model as measured                       10%    0.153   0.129   0.076   0.030   0.015
no common-mode step                     10%    0.199   0.159   0.105   0.050   0.024
no dead time                            10%    0.109   0.106   0.022   0.006   0.007
no comparator or leg edge mismatch      10%    0.142   0.118   0.067   0.039   0.013
no OTA limits                           10%    0.153   0.127   0.077   0.034   0.009
ripple alone (all four off)             10%    0.073   0.011   0.051   0.047   0.020
ripple and common-mode step             10%    0.106   0.103   0.023   0.001   0.003
ripple and dead time                    10%    0.202   0.164   0.108   0.042   0.021
======================================= ====== ======= ======= ======= ======= =======

At 70% of full scale HD3 and HD5 are set by the ripple feedback. The ripple
of the integrator output adds to the signal at the comparator, so the
crossing moves by an amount that depends on the duty cycle. The ripple alone
gives 0.33% HD3 and 0.14% HD5. The common-mode step takes about 0.1
percentage points off HD3, and the dead time about 0.04. HD7 and HD9 come
from the common-mode step and the dead time together: the dead time alone
raises HD9 from 0.026% to 0.043%, and halving the common-mode capacitors
raises HD7 and HD9 to 0.075% and 0.064% (section 5).

At 10% of full scale the ripple is small and the dead time leads. The output
error of a dead time follows the sign of the receiver current, so it changes
abruptly at each zero crossing of the current. With the common-mode path
removed, the dead time gives 0.16% HD3 and 0.11% HD5, and with the dead time
removed HD5 falls from 0.076% to 0.022% and HD7 from 0.030% to 0.006%. The
common-mode step sets most of the remaining HD3 (0.10% with the ripple alone
beside it). The comparator and leg edge mismatch and the OTA limits move no
harmonic by more than 0.012 percentage points at either level. The OTA
outputs stay within 0.18 V of VCM at 70%, far from the limits.

The same run checks the model itself. Halving the step to 5 ns gives 0.221%
and 0.153%, against 0.220% and 0.153% at 10 ns. An OTA pole of 20 ns, which the
parameter step does not measure, gives 0.248% and 0.154%.

5. The common-mode step
-----------------------

At each in-phase bridge edge at idle, the model's integrator output common
mode moves by 14.8 mV at tt, measured as the idle testbench does
(``rdmeas.post.common_mode_step``) on a model record at idle. The plan's
transistor figure is 11 mV to 18 mV, and the average common-mode response
around the edges of the 10% record (17 mV model, 18 mV transistors, 400 ns
after an edge) agrees with it. The measured consequence of the step on THD at
4 kHz is given in the table below, from the same study run.

====================================== =========== ============= =============
Common-mode path                       Step (mV)   THD 70% (%)   THD 10% (%)
====================================== =========== ============= =============
none (output common mode held)         0           0.329         0.199
capacitors doubled, 90 pF              7.7         0.133         0.174
as drawn, 45 pF                        14.8        0.220         0.153
capacitors halved, 22 pF               27.1        0.219         0.177
====================================== =========== ============= =============

The step does not simply add distortion. It moves the second leg's crossing
after the first leg has switched, which partly cancels the ripple's HD3 at
70% and part of the dead time's HD5 at 10%. A smaller step (doubled
capacitors) lowers THD at 70% to 0.13% but raises it at 10%, and a larger one
raises HD7 and HD9 at 70%. Over steps from 7.7 mV to 27.1 mV, THD at 4 kHz
stays between 0.13% and 0.22% at both levels, against 0.33% at 70% without
the path.

6. Limits of the model
----------------------

At 10% of full scale the transistors show HD5, HD7 and HD9 of 0.14% to 0.26%
over three different one-period windows, while the model gives 0.07% at most.
The error of the transistor record is concentrated at the zero crossings of
the signal, where the two legs switch within a few tens of ns of each other.
The model reproduces the common-mode response there, so that does not
explain the difference. Effects the model
leaves out are the supply and ground bounce of the 1 ohm pins at the edges,
the coupling of the bridge edges into the summing nodes and integrator
outputs in the extracted layout (the schematic integrator read 0.29% at 10%,
the extracted one 0.38%), and the comparator's delay against overdrive slope.

7. THD and enable pop at the locked corners
-------------------------------------------

The thd testbench (``benches/model/thd.py``) runs the parameter step, builds
the model and simulates 10 ms of 1 kHz at 70% of full scale. It reads THD over
the 8 whole periods from MUTE falling plus 1 ms, resampled at 4096 points a
period. Both testbenches were run with the commands below, on a
configuration that includes ``signoff/ridgedrive.toml`` and adds them.

.. code-block:: text

   signoff sim build/modelhelper/scratch.toml thd --corner CORNER \
     --out build/modelhelper/thd2_CORNER
   signoff sim build/modelhelper/scratch.toml pop --corner CORNER \
     --out build/modelhelper/pop_CORNER

The THD figures printed at each corner are given in the table below.

=========== ========= ========= ========= ========= =========
Corner      THD (%)   HD3 (%)   HD5 (%)   HD7 (%)   HD9 (%)
=========== ========= ========= ========= ========= =========
tt          0.059     0.053     0.024     0.010     0.008
slow_hot    0.038     0.030     0.018     0.010     0.012
slow_cold   0.047     0.039     0.021     0.009     0.011
fast_cold   0.066     0.060     0.024     0.011     0.007
=========== ========= ========= ========= ========= =========

The pop testbench (``benches/model/pop.py``) enables the model at 5 us and
reads the peak receiver voltage from EN rising to MUTE falling plus 50 us. It
takes 3 sigma of the PWM comparator offset, 25.9 mV, on the two comparators
with opposite signs, and 3 sigma of the OTA offset, 1.68 mV (the bridge offset
sigma of 2.80 mV over the noise gain of 5), and reports the worst of the four
sign combinations. The figures at each corner are given in the table below,
against the 20 mV of the enable_pop stretch row.

=========== ======================== ====================
Corner      pop, 3-sigma offsets     pop, zero offsets
=========== ======================== ====================
tt          25.7 mV                  0.0 mV
slow_hot    29.6 mV                  0.0 mV
slow_cold   29.1 mV                  0.0 mV
fast_cold   21.6 mV                  0.0 mV
=========== ======================== ====================

The peak comes 2 us after the valley where BEN rises and RST falls. From the
reset state the comparator offsets part the legs' duty cycles by about 9%
until the integrator has moved its outputs to take them up, and the
receiver's 10 us time constant turns that transient into the pop. The voltage then settles to
an offset of about 10 mV, from the OTA offset and from the comparator offsets
that the OTA's finite gain leaves. The model is symmetric, so without offsets
the legs switch exactly together and the receiver sees nothing.
