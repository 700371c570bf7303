Level joins on metal4
=====================

The first draw of the SHA level gave 50 metal4 spacing errors in Magic's DRC,
and the first MDAC level did not match its schematic: LVS found ``outn``
shorted to ``oan``, and after that fix one piece of ``outn`` left open.

Cause: the network's tracks join the wire column beside the core on metal4,
and so do the core's own port runs. Two joined tracks one 0.7 um track pitch
apart leave 0.28 um between their 0.42 um via pads, under the 0.3 um rule. In
the MDAC the ``outn`` track of the middle channel lay at 31.8 um, 0.3 um from
the core's ``oan`` run at 32.1 um, and both runs reach the ``outn`` column.
With the order changed, the ``outn`` track met its column 1.7 um below the
column's foot, where its via stood alone on 0.16 um2 of metal3.

Fix: the tracks that join the column alternate with tracks that do not, so
joined runs lie 1.4 um or more apart. ``draw_level`` refuses any joined run
that lies within 0.75 um of a core run reaching past its column, and each
column runs over every join of its net as well as over its two core ports.
