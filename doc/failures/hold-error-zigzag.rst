Hold error read from a numerical zigzag
=======================================

With the 5 ns print step, ``sha_cm`` at tt, vicm 1.5 V reported hold errors of
2.0 to 2.4 mV at most points, while the held output stayed within 0.7 mV of the
input.

Cause: while the input switch is closed, the trapezoidal rule left a
step-to-step zigzag of up to 2.3 mV on the 100 ohm input pins, and the input
was read at one instant 3 ns ahead of the sampling edge, between two points of
opposite sign.

Fix: ``measure/holds.py`` averages the input differential over the 10 ns that
end 3 ns ahead of the edge. The same record then gives 0.04 to 0.64 mV, close to
the 0.1 to 0.6 mV that the earlier bench read at 1 ns steps. ``adc_dc`` showed
no such zigzag on its pins (within 0.01 mV of the 1 ns run).
