DC gain at ff with a full-scale output
======================================

At ff (1.8 times the tt bias current, 105 C) and an OTA input CM of 0.5 V the
redesigned OTA's DC gain was 72 dB with both outputs at 1.5 V but only 56 dB
with the outputs at 1.0 and 2.0 V, from two DC points 10 mV apart in unity
feedback (the method of ``benches/ota_gain.sp``).

Cause: the output at 1.0 V leaves 1.0 V for the sink (540 uA, vdsat 0.38 V) and
the NMOS cascode (270 uA, vdsat 0.27 V). The cascode bias gave the sink 0.3 V
of margin and the cascode almost none.

Fix: a wider cascode-bias diode (1.6 by 3 um) moves about 0.1 V from the sink
to the cascode. ``signoff sim signoff/ota.toml ota_gain`` on the schematic of
the working tree after commit f3b698d gives 62.6 dB with a full-scale output at
ff and an input CM of 0.5 V, 69.9 to 71.4 dB at 1.5 and 2.5 V, and 73.9 dB or
more at tt and ss; at rest the gain is 72.9 dB or more at every corner.
The 63 dB case is the SHA's hold of an input whose CM is 2.5 V. A cascode bias
that tracks the sink's overdrive, or gain boosting, would be needed for 69 dB
there.

The row was met later without either. PMOS cascodes of 600 by 3 um, which the
kit's model gives no impact-ionisation current at the low output, NMOS
cascodes of 480 by 3 um and a cascode-bias diode of 2.1 by 3 um give 69.5 dB
at ff (attempt 7 of ``ota_dc_gain_full_scale`` in ``doc/attempts.rst``).
