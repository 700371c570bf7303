Power-down edge with N-diffusion resistors
==========================================

With the bias core's resistors in N diffusion, 1 um wide, ``bias_start``
stopped at the power-down edge (5 us) with "timestep too small" at ff and at
ss, on the nodes of the two resistor strings. At 2 um width it passed at tt,
ss and ff but still failed at the ff_cold crossing, and an extra 20 to 50 fF
on the string tops passed or failed from one value to the next.

Cause: when ``pd`` rises, ``vn`` falls within a nanosecond and couples the
tops of the strings (``ns``, ``ds``) below VSS through the gate capacitance of
the degenerated devices. The resistors' junctions to the substrate then
conduct, and the solver fails on that edge. The run only fails with
``ngbehavior=hsa`` set, as ``signoff`` sets it.

Fix: an NMOS switch on each string top (``xmp8``, ``xmp9``), driven by
``pd``, holds both at VSS in power-down. ``bias_start`` then passes at tt,
ss, ff and all six crossings, with start-up in 0.46 to 0.52 us.
