SHA hold error read against the sampled input
=============================================

The first ``sha_hold`` bench compared the held output at the MDAC's sampling
edge with the sampled input, and read 1.53 mV at tt at an input CM of 2.5 V
against its 1 mV row (0.08 mV at 0.5 V).

Cause: the difference is the OTA's finite gain with a full-scale output on
its PMOS pair, not settling. Run again with a 140 ns hold ending at the same
edge, the held output sits 0.10 mV from where the 90 ns hold leaves it, and
the long hold is 1.63 mV from the input. The same static error stands in the
converter's benches with the schematic network (1.18 to 1.29 mV at tt in
``sha_cm`` at 2.5 V) and in the datasheet's limitation on the full-scale gain
at ff. The model takes it as the SHA's gain, which the model bench fits at
every corner.

Fix: the row ``sha_hold_error`` reads the settling part that the budget gives
the SHA, the held output at the MDAC's sampling edge with 45% duty against the
same hold run to 140 ns. ``sha_hold.py`` still prints the held output against
the sampled input beside it.
