Trim path inside the fast CM loop
=================================

When the slow trim loop moved from the CMFB pair's reference gate to a pair
of its own, the reset-phase CM margin at ff fell from 60 to 53 degrees.

Cause: the new trim pair was not degenerated, so at the fast loop's crossover
(about 20 MHz) the integrating path still carried about an eighth of the fast
path's gain, with 90 degrees more lag.

Fix: 40 kohm between the trim pair's sources. The margin came back to 59 to
66 degrees, and the trim range stays 30 uA per sink because the tails, not the
resistor, set it.

The trim moved in the first place because the CM transconductance now
differs between reset and hold. A correction applied through the CMFB pair's
reference gate turns into different currents in the two phases, so one trim
voltage could not null both, and the hold-phase error would have been about
0.4 times the untrimmed miss over the reset transconductance.
