Sink and cascode headroom from the bias spread
==============================================

With the impact ionisation fixed (``pmos-cascode-impact-ionisation.rst``) the
full-scale gain at ff stayed near 66 dB at an input CM of 0.5 V, and at ff,
105 C and VDDA 3.0 V the PMOS cascode of the 2.0 V output went into triode.
Forcing the bias to 1.0, 1.3 and 1.6 times its tt current showed the gain
falling as the current rose.

Cause: the beta multiplier, with its high_po resistor, gave 19.5 uA at ff
against 10.2 uA at tt, from 1/(mu R^2) with the resistor's 15 percent low
corner and its small temperature coefficient. Every overdrive in the output
branches then grew by the square root of 1.9, and a 1.0 V output leaves
1.0 V for the sink and cascode (or, at VDDA 3.0 V, for the fold source and
cascode).

Fix: the bias core resistor in N diffusion (``res_generic_nd``), with a
positive temperature coefficient and a 10 percent corner, gives 7.1, 10.4 and
15.9 uA at ss, tt and ff (14.7 uA at ff, 105 C, VDDA 3.0 V) into a 2 V load. The NMOS
cascodes are 480 by 3 um, and the PMOS cascode-bias diode is 3.6 by 3 um, so
that the fold sources and cascodes share the 1.0 V below VDDA 3.0 V.
