SHA common mode judged before its loops settled
===============================================

``sha_cm`` read its first hold 0.3 us into each transient. At tt, vicm 2.5 V,
the output CM was -52 mV just before the sample and still drifting, so most of
the 29.7 mV that the bench reported there was the settling of the CM loops and
not their error in operation.

Cause: each input CM point was a separate 805 ns transient that started from
the operating point with the clocks stopped. The CMFB amplifier and the slow CM
trim loop had not reached the state that the switching gives them when the
input was sampled, and only the input hold and two residue holds were read.

Fix: ``sha_cm`` now runs back-to-back conversions in one transient, with the
phases and enables of a conversion. The first conversion (2 us, as long as the
sequencer waits before its first sample) is not judged. The input CM then steps
one level per conversion, 1 us ahead of its sample, and all nine holds of every
conversion are read at the MDAC's sampling edge. A point at either end of the
range adds a jump to the other end and back, as a multiplexed input makes.
``sha_cm_ends`` is the short form (0.5 V and then 2.5 V after the warm-up) that
the detector fault is aimed at.

The loops still move a little after the warm-up. At tt, 0.5 V, the input hold
of the warm-up conversion reads +40.7 mV and that of the first judged one
+48.4 mV (``sha_cm_ends``), and in ``sha_cm`` at the 0.5 V point the input hold
after the jump back from 2.5 V reads 1.6 mV less than before the jump.
