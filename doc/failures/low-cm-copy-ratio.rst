Low-CM feed-forward share after the full-scale gain changes
===========================================================

The OTA's full-scale gain was raised with PMOS cascodes of 600 by 3 um, NMOS
cascodes of 480 by 3 um and, at first, the bias core in N diffusion (attempt 5
of ``ota_dc_gain_full_scale`` in ``doc/attempts.rst``). With the detector left as
it was, ``signoff sim signoff/ota.toml ota_cm_dc`` on the extracted core read a
feed-forward error of 23.0 mV at ff (14.1 mV before), and ``sha_cm`` at ff read
33.9 mV at an ADC input CM of 0.5 V, over the specification's 30 mV.

Cause: the low-CM copies (``xmtp1``, ``xmtp2``), which add a share of the low-CM
detector current to the CMFB tail, supplied too much with the new core. At ff
the hold-phase error was -23.0 mV at an OTA input CM of 0.79 V and +14.5 mV at
2.0 V, relative to the trim loop's null at 1.5 V. Which of the gain changes
moved the tail current that the sinks need was not isolated.

The error is steep in the copies' width. At ff on the N-diffusion bias core,
with the diode at 24 um, copies
of 7.5, 8.25, 9 and 10.5 um gave +16.7, 5.9, -23.0 and -58.2 mV. At 8.25 um
``sha_cm`` then read 16.6 mV at ff but 26.2 mV at ss (ADC input CM 2.0 V, the
input hold), and at 8.5 um 22.4 and 22.3 mV. The ss figure came mostly from the
fixed CMFB share's cascode (``doc/failures/fixed-share-cascode.rst``), which
ran the trim loop to its rail at ss.

Fix: copies of 8.25 um, 0.344 of the diode in place of 0.375, with the fixed
share's cascode mended and the bias core back in res_high_po. ``ota_cm_dc``
gives 7.1, 6.5 and 8.2 mV at tt, ss and ff, and ``sha_cm`` 17.4, 7.9 and
14.1 mV at worst (figures in ``doc/attempts.rst``).
