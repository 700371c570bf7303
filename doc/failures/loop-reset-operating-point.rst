Loop benches lost the reset operating point
===========================================

With both levels drawn, ``sha_loop`` at tt gave no value at input CMs of 2.0
and 2.5 V, and ``mdac_loop`` none at 0.5 V. ngspice ended with "Transient op
failed, timestep too small" in each ac run of the reset configuration, after
every hold point of the sweep had run.

Cause: the hold configuration leaves the core's CM sense node on 1 Gohm
resistors and its trim integrator on a high-gain loop, so its operating point
is ill-conditioned, and each ac run starts from the last solution. After the
hold sweep, gmin and source stepping failed on the reset state (singular
matrix in the core's trim devices in ``sha_loop``, in the bias generator in
``mdac_loop``), and so did ngspice's transient operating point. The schematic
network had converged from the same starting points, and the drawn levels
differ from it in DC only by their switches' junction areas, so the
convergence was marginal rather than the circuit wrong. A ``reset`` before the
reset configuration, with or without a fresh ``op`` of the hold configuration,
failed at other points instead (every point of ``sha_loop`` at tt), and
``.option rshunt=1e15`` converged but took 2.5 times the CPU time.

Fix: both loop benches raise gmin from 1e-12 to 1e-10 S. Every point then
converges, and at an input CM of 0.5 V in ``sha_loop`` at tt the margins move
by at most 0.06 degree (differential 79.30 to 79.36, CM through the CMFB output
75.09 to 75.12, CM at the output and in reset 69.11 to 69.12 degrees) and the
differential loop gain at 10 kHz by 0.24 dB.
