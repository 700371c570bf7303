Reference selects racing the residue sample
===========================================

The MDAC's reference selects changed within 0.10 to 0.17 ns of the SHA's
residue sampling edge (p1e falling) in every amplify phase, at tt, ss and ff
(``latch_edge`` on the decoder of commit fe2655d).

Cause: the comparators reset when CLK falls, and the decoder read their live
outputs. Their reset state (h = l = 0) decodes as d = -1, so while amp was
still high the decoder dropped selp and raised seln about 0.8 and 1.5 ns after
the CLK fall, beside p1e at 1.0 ns. Only the delays of two unrelated gate
chains kept the sampled residue right.

Fix: the decoder holds each comparator level in a latch that is transparent
only while amp is low, and decodes the held levels. The decision is held from
the comparators' latch edge until amp falls, and the selects then fall with
amp about 2.3 ns after the sampling edge. ``latch_edge`` at commit 4249799 gives a
select margin of 2.34, 2.48 and 2.32 ns at tt, ss and ff (1.69 ns at ff_cold, the least of the six crossings) against the row's
1 ns, and the planted fault ``tests/faults/refdec_live_decode.patch`` brings
it back to 0.09, 0.14 and 0.06 ns.
