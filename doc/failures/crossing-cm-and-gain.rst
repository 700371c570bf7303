CM error and gain at the crossings
==================================

``make crossings`` at commit 53c873e, the first with the drawn core, missed
three rows outside the three corners: the SHA's output CM after the jump to an
input CM of 2.5 V read 43.7 mV at ff, -40 C and VDDA 3.6 V, the OTA's CM
feed-forward error read 32.8 mV at ff, 105 C with high passives, and the OTA's
DC gain at rest read 68.88 dB at ff, 105 C and VDDA 3.0 V.

Cause: the sense node's 88 fF of wiring took a third of the sense capacitors'
signal, so the CMFB amplifier's transconductance in hold was too low for the
feed-forward's miss of about 11 uA at a low OTA input CM. The gain miss came
with the PMOS cascode bias, which a narrow diode sets: a narrower diode
(0.8 um) lowered the gain at that crossing to 67.31 dB, and a wider one raised
it. Drawing the CM detector in wider fingers changed neither CM figure.

Fix: sense capacitors of 0.2 pF, CMFB degeneration of 11 kohm in place of
15 kohm, and a cascode bias diode 1.1 um wide in place of 0.9 um. Single runs
at the crossings gave 27.3 mV, 23.6 mV and 70.38 dB (``doc/attempts.rst``).
