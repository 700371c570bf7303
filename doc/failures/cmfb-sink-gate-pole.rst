Sink gates on the CMFB's slowest node
=====================================

With sinks of 250 by 4 um and a 100 by 4 um reference diode, drawn for the
offset and the ff gain, the CM loop kept only 20 degrees in reset at tt
(``sha_loop`` at an OTA input CM of 1.0 V, scratch run).

Cause: the sinks' gates load the node that the CMFB drives. Their 2,000 um2
of gate put the pole of the reference diode at the CM loop's crossover.

Fix: sinks of 150 by 2.5 um (375 um2, still 2.30 mV of offset sigma at an input
CM of 0.5 V) and a reference diode of two thirds of a sink, driven by a PMOS
mirror of 6.7 times the sense current, so the diode's transconductance is
larger against the same gate load. The CM margins are now 55 degrees or more
at every corner with one sweep point per ``at`` value.
