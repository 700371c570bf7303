CM feed-forward error from the detector's drawn sizes
=====================================================

Two sizing changes for matching moved the hold-phase CM error far more than
mismatch did.

The detector's pairs and switch at four times the area, with W and L both
doubled, moved the error at an OTA input CM of 1.3 V by +17 mV on the
schematic at tt. Twice the width at 1 um moved it by -40 mV. The error is
taken relative to an input CM of 1.5 V, just above the switch voltage, so it
follows the shape of the replica's handover between its pairs, which must
match the input stage's. Pairs of 15 by 2 um (W/L 7.5 against 6) and a switch
of 30 by 2 um left the handover within a few millivolts of the former one,
with five times the area.

The low-CM copies ``xmtp1``/``xmtp2``, drawn in 2.875 um fingers against a
diode in 6 um fingers, raised the error at tt from a predicted 10 mV to
19.6 mV on the extracted core. The extraction keeps each finger's width, and
the model's narrow-width effect changed the mirror's ratio. The copies and
their diode are now drawn in one group of 2.25 um fingers, 8 against 22, so
that the ratio is set by finger count.
