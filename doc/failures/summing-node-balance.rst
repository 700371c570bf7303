Unequal wiring on the OTA inputs
================================

With the drawn core, ``sha_cm_ends`` at ff gave a hold error of 8.7 to 9.9 mV
at an input CM of 0.5 V, against 0.9 mV on the schematic.

Cause: the OTA inputs carried 7 to 16 fF more wiring on one side than the
other. The input CM at the OTA moves by about a volt between sampling and
hold, and a capacitor of C on one input takes C times that step from the
0.5 pF sampling capacitor, so each femtofarad of imbalance is about 2 mV of
held differential error. The imbalance came from three places: tracks of
different length and neighbours (``ps`` and ``ns`` beside one input only),
gate stubs running to tracks at different heights, and the end fingers of
the detector pairs, which sat next to ``vsw`` and ``dns`` on one input only.

Fix: the two input tracks and spine columns are shielded by ``vss`` on both
sides, span the same length in every channel, and every input stub runs to
the height of the lower of the two tracks. The detector pairs are ordered so
that each input has the same neighbours (``vsw A B vsw vsw B A vsw`` and
dummies inside the NMOS detector). The inputs now carry 113.1 fF each, and the
hold error at ff is 1.0 and 2.0 mV at the two input CM ends.
