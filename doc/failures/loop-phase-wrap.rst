CM loop margins read a turn too high
====================================

``mdac_loop`` printed CM margins of 419 to 443 degrees at the CMFB-output
break, at tt and an OTA input CM of 0.5 V, and with a resized core at both
breaks, so the row's minimum could pass on a meaningless figure.

Cause: below unity gain, between about 10 and 100 kHz, the CM loop gain turns
through a whole extra turn of phase, and ``measure/loop.py`` unwrapped the
phase from the lowest frequency of the sweep. The phase at the unity-gain
crossing came out 360 degrees above its true value.

Fix: the phase at unity gain is read modulo 360 degrees, so a margin lies in
(-180, 180]. ``mdac_loop`` at tt and 0.5 V on the landed core then reads
67.34 degrees at the CMFB break and 63.41 degrees at the output break, where
the row's figure, the lower of the two, is unchanged. A test turns a two-pole
loop through a whole turn below unity gain in either direction and reads the
same margin.
