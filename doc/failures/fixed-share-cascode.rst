Fixed CMFB share out of saturation at ss
========================================

With the full-scale gain changes (at first on a bias core in N diffusion) the
PMOS cascode-bias diode ``xmpbc`` became
3.6 by 3 um, which raises ``vbpc``. ``sha_loop`` at ss then found the SHA's CM
loop gain, broken at the CMFB output, below unity at its lowest frequency for
every OTA input CM from 1.25 to 1.5 V, and at tt one DC point of the
differential loop failed the same way. ``sha_cm`` at ss held the output CM about
15 mV high in every reset phase and read 22 to 26 mV at the 2.0 V point.

Cause: the fixed share of the CMFB tail (``xmpfix``, 39 uA) has its own cascode
``xmpfixc`` on ``vbpc``. At 6 by 1 um its Vsg no longer matched the 3 um
cascodes that the diode now copies, so the source it protects was left almost
no Vsd at ss and carried less than its share. The slow trim loop made up the
difference until it ran out of range: the DC operating point of the loop bench
put its integrator ``vt`` at 0.55 V at ss, against 1.38 V with the previous
core, and the fast loop lost its gain there.

Fix: ``xmpfixc`` at the cascodes' length, 60 by 3 um in 10 um fingers. The same
operating point puts ``vt`` at 1.48, 1.44 and 1.56 V at tt, ss and ff on the
extracted core, and ``sha_cm`` at ss reads 7.9 mV at worst.
