Converter run time set by the order of the netlist
==================================================

With the reference pins moved onto ``benches/refsource.inc``, ``adc_dc`` at tt
took 13.9 CPU-minutes against 7.6 before, although its codes did not change.
A 3 us copy of the ``adc_dc`` deck at tt (vicm 1.5 V) took 109,119 Newton
iterations for 4363 timepoints, 25 a timepoint, where the deck of commit
80dc92d took 18,692 for 3168. Moving two source lines of the old deck up by
four lines, with no other change, took that deck to 364,311 iterations and
13 CPU-minutes.

Cause: some nodes are reached only through off transistors (in power-down,
and the keeper stacks of the reference decoder, which coupling drives 0.33 V
beyond the rails). Whether Newton converges in a few iterations on such a
node depends on the pivot order, which follows the order of the lines.

Fix: ``.option rshunt=1e12`` in ``benches/adc9_harness.inc`` gives every node
1 Tohm to ground, about 3 pA per node. The reordered old deck then took 17,820
iterations, and the new one 20,887 for 3725 timepoints. The SHA benches, which
have no power-down and no sequencer, did not show the effect, and
``sha_harness.inc`` is unchanged.
