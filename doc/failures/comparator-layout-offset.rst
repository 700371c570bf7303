Comparator offset and speed from its wiring
===========================================

The first drawn comparator (``layout/comp.tcl``, risers at the cell's edge)
had a systematic offset of +15.5 mV at both thresholds at tt, and the layout
that moved its risers over the rows one of +52 mV, against −0.3 mV for the
schematic (``comp_offset`` at tt, no mismatch). Once the offset was down,
``comp_offset`` timed its decisions 5 mV beyond its own threshold at 1.89,
1.81 and 2.41 ns at tt, ss and ff, against 0.80 ns at tt and 1.33 ns at ff
for the schematic and the plan's 2 ns.

Cause of the offset: wiring that differed between the two sides by a
femtofarad or two. Grounding one group of couplings at a time in a copy of
the extraction showed which. The clock's riser had been pushed beside one
side's nets, and the clock's stubs crossed the y track but not the x track,
so the clock edge kicked x and y, which hang on 180 kohm, by different
amounts. Every group's ring was tied at its top left corner, so a VSS stub
ran beside p but not beside q. Stacked twin tracks left q nearer op than p
was to on. The latch is most sensitive at p and q (about 11 mV per fF at
tt), then at op and on (4 mV per fF) and at x and y (3 mV per fF).

Fix of the offset: ``draw_rows`` in ``layout/devices.tcl`` lists each band's
tracks from its row outwards with the clock first, so its stubs cross no
other track, and nests the twin pairs so that each twin has its partner's
neighbours. The clock's riser sits in the middle of the cell and twin risers
at mirror positions, and the groups right of the middle tie their rings on
the right. The bisection in ``comp_offset`` presets the output latch with
``.ic``, because from its metastable operating point the latch resolved in
the first nanoseconds and its step on q1 and q1b reached x and y. The offset
is then +6.2 and +7.3 mV at the two thresholds at tt.

Cause of the slow decision: after the clock rises, op, on, p and q first fall
together, and only then split. The drawn cell carries about 38 fF of wire on
op and on and 20 fF on p and q, so this common discharge through the latch
input pair took about 1.3 ns at ff. Doubling the regeneration devices
(``xml3`` to ``xml6``) changed the ff figure by 0.1 ns only.

Fix of the speed: the latch input pair ``xml1``/``xml2`` went from 3 by 1 um
to 3 by 0.5 um, which doubles its current and halves the gate area that
carries the clock edge onto x and y. ``comp_offset`` then gives 1.47, 1.54
and 1.61 ns at tt, ss and ff, and a systematic offset of +11.7, +14.6 and
+8.2 mV, which the RSD correction absorbs.
