.. ==============================================================================
.. comparator_offset.rst: PWM comparator offset spread for the model
.. ==============================================================================

PWM comparator offset
=====================

1. Run
------

The enable pop of the model takes the comparator offsets from a mismatch run
of rd_pwm_comparator alone. The testbench
``benches/blocks/pwm_comparator_offset.sp`` holds INM at VDD/2, sweeps INP
across it in DC and reads the offset where OUT passes VDD/2. The
configuration ``model/mismatch.toml`` includes ``signoff/ridgedrive.toml``
and adds the testbench and one row of 30 samples. It was run outside CI on the
schematic of rd_pwm_comparator with the command below.

.. code-block:: text

   signoff sim model/mismatch.toml cmp_offset --corner tt --samples 30 -j 2 \
     --out build/modelhelper/cmpoff_mc
   signoff sim model/mismatch.toml cmp_offset --corner slow_hot,slow_cold,fast_cold \
     --samples 30 -j 2 --out build/modelhelper/cmpoff_mc_corners

2. Results
----------

The spread at each locked corner is given in the table below. The nominal
offset at tt, without mismatch, is -0.075 mV.

=========== ============ ========================
Corner      sigma (mV)   range of 30 samples (mV)
=========== ============ ========================
tt          8.46         -12.7 to +24.7
slow_hot    8.63         -11.8 to +26.2
slow_cold   8.47         -11.6 to +25.8
fast_cold   8.40         -13.9 to +23.3
=========== ============ ========================

The pop testbench of the model uses 3 sigma of the worst corner, 25.9 mV, on
the two comparators with opposite signs. The input pairs are small (nfet w = 3,
l = 0.5 and pfet w = 5, l = 0.5), which sets this spread.
