Slow high-CM copy mirror
========================

With the high-CM detector diode at 16 by 8 um and its copies at 6 by 8 um,
drawn for matching, ``sha_cm`` at tt and an ADC input CM of 2.25 V read
33.8 mV, while the DC figure of ``ota_cm_dc`` there was about 7 mV.

Cause: the SHA's first hold starts with the input CM jump, and the
feed-forward must follow it through the detector's mirrors. At a fixed
current a mirror's current mismatch falls only with its length, while its
pole falls with length times the square root of its gate area, so the 8 um
mirror was four times slower than the 4 um one. With the former 8 by 4 and
3 by 4 um devices ``sha_cm`` read 20.2 mV, but two of the 20 mismatch samples
of ``ota_cm_dc`` left 24 mV (24.5 mV at tt, 28.2 mV at ss). Narrower devices
at 6 um (4 by 6 and 1.5 by 6 um) read 30.1 mV, because their narrow-width
ratio moved the DC error.

Fix: 8 by 6 and 3 by 6 um, 28.6 mV in ``sha_cm`` at tt and 2.25 V, and 7.3 to
20.4 mV over the samples at ss. The low-CM mirror stays at 4 um.
