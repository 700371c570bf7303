Whole-converter runs twice as slow as the SHA bench
===================================================

An ``adc_dc`` run of 3 us at tt took 9255 accepted and 2810 rejected
timepoints and 41288 iterations, about twice the timepoints per simulated
microsecond of ``sha_cm``. At tt one ``adc_dc`` run took 6.7 CPU-minutes, a
``wake`` run 9.0 and a ``power`` run 5.3.

Cause: ngspice cuts the truncation tolerance trtol from 7 to 1 as soon as a
deck holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices" in
the log), and the d_cosim sequencer and its bridges are such devices. Between
clock edges the step was also held at the 1 ns print step, which is the
default maximum step of ``tran``.

Fix: ``benches/adc9_harness.inc`` sets ``.option xtrtol=7 klu``, and the
transient benches print at 5 ns. The same runs take 2.2, 3.0 and 1.8
CPU-minutes. Codes at tt were unchanged and the SHA's held outputs moved by at
most 0.2 mV referred to the input (``doc/simulation_cost.rst``).
