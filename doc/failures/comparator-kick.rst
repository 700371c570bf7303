Comparator kick on the SHA output
=================================

The comparators' latch edge moved the SHA output CM by 1.9, 1.8 and 2.7 mV at
tt, ss and ff between the CLK rise and the MDAC's sampling edge
(``latch_edge`` on the comparator of commit fe2655d).

Cause: when CLK rises, the latch tail pulls the sources of the latch input
devices from about 1.6 V to ground. Their gate capacitance drags both preamp
outputs down, and the input devices' gate-drain capacitance carries that
step onto the SHA outputs. Both comparators do this in the same direction, so
it lands on the output CM. A run of the same bench with the comparators fed
through ideal copies of the SHA outputs, made once at ff to find the source and
not kept, showed that about 1.6 mV of the step came from the comparators.

Fix: the latch input devices went from 8 by 1 um to 3 by 1 um, and the preamp
input and reference devices from 8 by 1 um to 4 by 1 um. ``latch_edge`` at
commit 4249799 gives 0.69, 0.74 and 0.85 mV at tt, ss and ff, and 0.64 to 0.91 mV
at the six crossings, where the comparators of commit fe2655d gave 2.06 mV at
ff_hot_low and 2.65 mV at ff_cold. ``comp_check`` decides within 1.2 ns at
every corner with no error at 2.5 mV from either threshold. Latch input
devices of 2 by 1 um gave less kick, but the whole converter's operating point
at tt then failed to converge. Latch inputs of 4 by 1 um converged but gave
1.48 mV at ff_hot_low.

The kick that the review of the landed specification read at ff (10 to 16 mV)
was not reproduced: ``latch_edge`` reads the step from 0.1 ns before the CLK
rise until p2e leaves its level by 0.2% of VDDA, and larger excursions in the
SHA output CM come after that, when the MDAC's and the SHA's own phase-2
switches open.
