False code after VDDA returns
=============================

In the CI run of commit 1312155, ``wake`` gave one false code at ss: in its
second case, where VDDA is removed during power-down and ramped back 1 us
after the release, the first code after VDDA returned was 260 for an input
that reads 333. The same case passed at tt and ff, and at ss before the OTA
and the bias flag changed.

Cause
-----

While VDDA is absent every node of the OTAs discharges, the trim integrator
``vt`` on its 1.5 pF among them. When VDDA and then the bias return, the CM
loops make a large excursion before they settle. A copy of the ``wake`` deck
at ss that also recorded the SHA and MDAC outputs and both ``vt`` nodes
showed the SHA output CM at 1.15 V when VDDA came back (6.8 us), rising
through 1.57 V at 7.7 us, and then at 2.77 to 2.95 V from 8.0 to 8.2 us,
back to 1.49 V only at 8.4 us, while the SHA's ``vt`` swung from 1.35 V to
0.45 V. BIASOK rose at 7.16 us. The sequencer started a conversion when
BIASOK had been high for two periods, and the input was sampled at 7.9 us,
inside the excursion. At tt the same excursion ended at about 7.8 us, before
the sample. The lower BIASOK trip moved the start one period earlier than
before, and the resized OTA's excursion ends later than the former one's.

Fix
---

The sequencer starts converting only once the synchronised BIASOK has been
high for six consecutive periods, and a fall of BIASOK restarts that count.
After a PD release with VDDA up the eight-period count from the release still
decides the start, because BIASOK rises within 0.65 us of the release, so the
first code still comes 4.05 us after the release. After VDDA returns, the
first sample comes about 1.5 us after BIASOK rises. The same deck with the
changed sequencer gave 333 for the first code after VDDA returned, at
10.65 us, at tt and ss, and at 10.45 us at ff (``signoff sim signoff/adc.toml
wake --corner tt,ss,ff``). Six is the largest count that leaves the start
after a PD release unchanged: with seven, a copy of the deck at ss gave the
first code one period later, at 4.25 us after the release.
