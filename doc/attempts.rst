Recorded attempts on open rows
==============================

Each attempt names the change and the figures it gave, from ``signoff sim`` on
the schematic with estimated wiring unless a full run is named.

sha_output_cm (at most 30 mV)
-----------------------------

1. CMFB as a differential difference amplifier on both outputs, its tail
   steered by the detector as the sum of the two detector currents, with a
   slow trim loop. ``sha_cm`` at tt, vicm 1.0 V: 66 to 95 mV. A DC sweep showed
   50 mV of output CM shift for 0.9 V of differential output, and 70 to 260 mV
   of static error without the trim loop.
2. Capacitively averaged sense node refreshed in reset, and the CMFB tail made
   0.2 of the fixed sources plus the low-CM and less the high-CM detector
   current. ``sha_cm`` at tt, vicm 1.0 V: 55 to 80 mV, with the residue holds
   at 7 to 15 mV and the error in the hold of the extreme-CM input.
3. CMFB degeneration from 60 to 30 kohm and the detector and tail mirrors
   widened two times. Full run at commit 8dbd543: 29.7 to 97.1 mV over every
   at point and corner, 10 to 15 mV near an ADC input CM of 1.5 V.

What limited it: the detector followed the tail split to within about 5
percent at the ends of the input CM range, and the CMFB transconductance that
kept 49 to 52 degrees of margin in the reset configuration turned that into
30 to 60 mV.

4. Steered folding sources, each detector current through one mirror, the
   CMFB degeneration shorted from 45 to 15 kohm in hold with dummies on its
   switches, and the trim loop on a pair of its own
   (``doc/failures/cm-feedforward-miss.rst``). ``sha_cm``, rebuilt to judge
   every hold after a 2 us warm-up: 24.3 mV at worst (ff, vicm 2.5 V), 18.1 mV
   at tt and 10.7 mV at ss, in the full run at commit c9e0217. The row is met.
5. The drawn core in the SHA and the MDAC. First drawn, with the reset
   switches' tracks beside the sense node's: 44.3 mV at ss (vicm 2.0 V
   point), with a constant +25 mV at every ss point, from the reset phases
   kicking the sense node through 2.4 and 0.5 fF of wiring. With those tracks
   kept clear and the two switches on either side of the sense capacitors
   (``doc/layout.rst``), full run at commit e78fb64: 27.6 mV at worst (tt,
   2.5 V point), 13.3 mV at ss and 26.9 mV at ff. The row is met, with less
   margin than on the schematic, because the sense node's 77 fF of wiring
   lowers the CM loop's gain and the error grows at the ends of the input CM
   range.

ota_offset_sigma (at most 3 mV)
-------------------------------

1. Sinks of 80 by 1 um: 3.37 mV at vicm 0.5 V, 1.74 mV at 1.5 V (30 samples,
   tt, ideal 10 uA bias).
2. Sinks of 40 by 2 um at 0.4 V overdrive: 2.39 mV at 0.5 V, 1.51 mV at 1.5 V.
   At ff, where the bias generator gives 1.8 times its tt current, the NMOS
   cascodes then went into triode.
3. Sinks of 80 by 2 um with a lower cascode bias, which keeps sinks and
   cascodes saturated from 0.6 to 1.8 times the bias current. Full run at
   commit 8dbd543: 3.14 mV at 0.5 V, 1.88 mV at 1.5 V, 2.11 mV at 2.5 V (sample sigma, as signoff takes it).

What limited it: with the PMOS pair active the sinks carried the full 450 uA,
so their transconductance was close to that of the input pair.

4. With the steered folding sources the sinks carry at most 300 uA at tt, and
   are 150 by 2.5 um. ``signoff sim signoff/ota.toml ota_offset`` on the
   schematic at commit c9e0217: 2.30, 1.44 and 1.67 mV at vicm 0.5, 1.5 and
   2.5 V. The row is met on the schematic.
5. The drawn core, fingers joined with the kit's ``mult`` so that mismatch
   scales with each device's total area. ``signoff run signoff/ota.toml`` at
   commit e78fb64: 2.28, 1.49 and 1.87 mV. The row is met on the extracted
   core.

convert_corners (at most 1 LSB)
-------------------------------

1. Full run at commit 8dbd543: 1, 0 and 0 LSB at tt, 0 LSB at ss, 3 and 4 LSB
   at ff. The ff codes fall short near full scale (495 for 499, 16 for 12), a
   gain error of about 1.6 percent: the SHA holds 5 to 9 mV short at
   0.95 V and the MDAC residue ends 0.7 percent low (``mdac_settle``), with the
   OTA's loop gain at 52 to 54 dB there.
2. The CM redesign halved the sink current range, the NMOS cascodes became
   240 by 3 um and the cascode bias was split for a 1.0 V output. OTA DC gain
   at rest 72.9 dB or more at every corner (``ota_gain``). Full run at commit
   c9e0217: 0 LSB at ff and ss, 1 LSB at tt (vicm 0.5 V). The row is met.
3. The drawn core. On the first extracted netlist, whose merged fingers
   carried their junctions twice and whose OTA inputs had unequal wiring,
   ``adc_dc`` at tt gave 2 LSB at vicm 0.5 V. With the junctions right, the
   unequal input wiring still left 9.2 mV of SHA hold error at ff
   (``sha_cm_ends``). With the inputs balanced
   (``doc/failures/summing-node-balance.rst``), full run at commit e78fb64:
   0 LSB at tt and ss, 1 LSB at ff (vicm 2.5 V). The row is met.

sha_output_cm_ends at the ff_cold crossing (at most 30 mV)
----------------------------------------------------------

The crossing is ff, -40 C, VDDA 3.6 V. Each attempt ran
``signoff sim signoff/crossings/adc.toml sha_cm_ends --corner ff_cold`` on the
extracted OTA; the worst error is the first hold at an ADC input CM of 2.5 V
after the jump from 0.5 V.

0. ``make crossings`` at commit 53c873e: 43.7 mV.
1. Sense capacitors of 0.2 pF instead of 0.1 pF, so that the sense node's
   88 fF of wiring takes a smaller share: 37.9 mV.
2. As 1, with the CM detector's pairs drawn in 3 and 2 um fingers instead of
   1.5 and 1 um: 37.9 mV. The detector's finger width is not the cause, and
   the change was dropped.
3. As 1, with the CMFB pair's degeneration resistors at 11 kohm instead of
   15 kohm, which raises the hold-phase CM transconductance from 0.52 to
   0.61 mS at ff_passive_high: 27.3 mV. The row is met at the crossing, and
   this change was kept (commit e78b727). At ff the CM loop margins fell to
   55.5 deg (MDAC) and 59.7 deg (SHA), against 45 deg.

cm_feedforward_error at the ff_passive_high crossing (at most 24 mV)
--------------------------------------------------------------------

The crossing is ff, 105 C, VDDA 3.6 V with high resistors and capacitors. Each
attempt ran ``signoff sim signoff/crossings/ota.toml ota_cm_dc --corner
ff_passive_high``. The worst error is at an OTA input CM of about 0.9 V, where
the feed-forward misses by about -11 uA.

0. ``make crossings`` at commit 53c873e: 32.8 mV.
1. Sense capacitors of 0.2 pF: 28.5 mV, sense divider 0.835.
2. As 1, with the detector drawn in wider fingers: 28.9 mV.
3. As 1, with 11 kohm CMFB degeneration: 23.6 mV. The row is met at the
   crossing.

ota_dc_gain at the ff_hot_low crossing (at least 69 dB)
-------------------------------------------------------

The crossing is ff, 105 C, VDDA 3.0 V; the worst gain is at an OTA input CM
of 2.5 V. The PMOS cascode bias is a narrow diode (``xmpbc``) whose Vsg sets
how the headroom below VDDA is split between the fold sources and the
cascodes. Each attempt ran ``signoff sim signoff/crossings/ota.toml ota_gain
--corner ff_hot_low`` on the extracted core.

0. ``make crossings`` at commit 53c873e, diode 0.9 um wide: 68.88 dB.
1. Diode 0.8 um wide, a lower cascode bias: 67.31 dB.
2. Diode 1.1 um wide, a higher cascode bias: 70.38 dB. The row is met at the
   crossing, and this change was kept. At the corners the gain at rest is
   73.2 dB or more, and the full-scale stretch row reads 62.4 dB at ff
   (63.0 dB before) and 68.7 dB at the ss_hot crossing (57.0 dB before).

ota_dc_gain_full_scale (at least 69 dB)
---------------------------------------

The row gates at tt, ss and ff and is met by attempt 7. The worst case was the
1.0 V output at an OTA input CM of 0.5 V at ff, and at the crossing ff_hot_low
the 2.0 V output at 2.5 V. Attempts 1 to 5 ran scratch copies of
``benches/ota_gain.sp`` on the schematic, each a single DC run per point.

0. Commit fe2655d, ``signoff sim signoff/ota.toml ota_gain`` on the extracted
   core: 70.1 dB at tt, 73.7 dB at ss, 62.4 dB at ff, and 49.9 dB at
   ff_hot_low.
1. The bias forced to 1.0, 1.3 and 1.6 times its tt current at ff: 65.4, 66.1
   and 64.2 dB at 0.5 V. Headroom alone did not set the gain: the kit's PMOS
   model gives the 1.5 um cascodes an impact-ionisation current at the low
   output, which held their output resistance under about 3 Mohm at ff, and
   far worse at 2 um; at 3 um it is negligible.
2. The NMOS cascode-bias diode at 0.9, 1.2 and 1.6 um: 40.6, 50.8 and 59.9 dB
   at ff, 0.5 V. A narrower diode starves the cascodes at ff and a wider one
   the sinks at tt.
3. The bias core in N diffusion, 1.48 times tt at ff in place of 1.91: 64.9 dB
   at ff and 61.7 dB at ff_hot_low. With NMOS cascodes of 480 by 3 um and
   PMOS cascodes of 600 by 1.5 um as well: 68.2 and 62.9 dB.
4. PMOS cascodes of 400 by 2 um: 75.2 dB at tt but 42.7 dB at ff, from the
   2 um model's impact ionisation.
5. PMOS cascodes of 600 by 3 um, the PMOS cascode-bias diode 3.6 by 3 um, NMOS
   cascodes of 480 by 3 um and the N-diffusion bias core: 71.2 dB or more at
   every point of tt, ss, ff, ff_hot_low and ss_hot. Kept.
6. Attempt 5 drawn. ``signoff run signoff/ota.toml`` at commit c463b72 on
   the extracted core: 79.51 dB at tt, 81.18 dB at ss and 72.98 dB at ff (all
   at 0.5 V), with 79.11 dB or more at rest. ``signoff sim
   signoff/crossings/ota.toml ota_gain`` at the same commit: 71.88 dB at
   ff_hot_low, 75.32 dB at ss_hot and 79.68 dB at ff_cold (the worst point of
   each). The row is met, at the crossings too.

7. The cascodes of attempt 5 on the bias core in res_high_po, without the
   detector resized in attempts 5 to 8 of ``cm_feedforward_error_mismatch``
   below: PMOS cascodes of 600 by 3 um, NMOS cascodes of 480 by 3 um, the NMOS
   cascode-bias diode at 2.1 by 3 um (1.4 and 1.8 um gave 64.1 and 69.2 dB at
   ff, 2.4 um 68.7 dB), the low-CM copies at 8.25 um
   (``doc/failures/low-cm-copy-ratio.rst``) and the fixed CMFB share's cascode
   at the cascodes' length (``doc/failures/fixed-share-cascode.rst``).
   ``signoff run signoff/ota.toml`` at commit 7370538 on the extracted core:
   76.92 dB at tt, 78.65 dB at ss and 69.54 dB at ff (all at 0.5 V). In the
   converter ``sha_cm`` reads 17.4, 7.9 and 14.1 mV at worst at tt, ss and
   ff. The row is met, and this core was taken. The OTA grows from 74,825 to
   105,190 um2. ``make crossings`` at commit c487b64, with the levels and
   comparators drawn: 67.15 dB at ff_hot_low at 0.5 V and 67.82 dB at 2.5 V,
   73.72 dB or more at the other five crossings. With the cores of commits
   b51bada and 24d96ef, ``make crossings`` at commit 667a228: 67.24 dB at
   0.5 V and 68.55 dB at 2.5 V, 73.33 dB or more at the other five. The
   crossing stays in ``signoff/pending``.

The bias core in N diffusion of attempts 3 and 5 held the ff current to 1.4
times tt and gave 72.9 dB at ff, but the specification names res_high_po for
the analog blocks' resistors, so it was dropped.

Wider sinks (300 by 2.5 um) added about 1 dB at ff and were left out, because
their gates load the CMFB's slowest node (``doc/failures/cmfb-sink-gate-pole.rst``).

cm_feedforward_error_mismatch (at most 24 mV, 20 samples)
---------------------------------------------------------

The row holds every one of 20 fixed-seed samples of ``ota_cm_dc`` at tt and
ff. It stood in ``signoff/pending`` until attempt 10 met it. Each figure is
from ``signoff sim signoff/ota.toml ota_cm_dc`` on the extracted core unless
the schematic is named.

The core of commit fe2655d gave 6.84 to 31.41 mV over the 40 samples, 7 of
them over 24 mV (CI run of commit 5b3398d). Attempt 9 is the core taken.

0. Commit fe2655d at ff: 14.1 mV nominal, 6.9 to 31.4 mV over the samples
   (sigma 6.9 mV).
1. After the full-scale gain changes (commit 9d67e20) the nominal error at ff
   rose to 23.3 mV.
2. A 5 mV gate offset on each device in turn, scaled by each device's
   mismatch sigma, on the schematic at ff and commit 9d67e20: 7.9 mV of total
   sigma, 7.7 mV of it (in quadrature) from the detector. The largest shares
   were the replica switch (4.2 mV), each low-CM pair device (3.0 mV), the
   replica tail (2.7 mV), the CMFB sense load ``xmpcs`` (2.4 mV), the
   steering copy ``xmnsc`` (2.0 mV) and the low-CM copy ``xmtp1`` (2.0 mV).
3. Every detector device and the tail and steering copies at four times the
   area, length doubled: up to 70 mV nominal on the schematic, from the
   changed ratios between devices of unequal length. Dropped.
4. Detector pairs at four times the area with W and L doubled: +17 mV at
   1.3 V on the schematic. Twice the width at 1 um: -40 mV, because the
   replica's shape no longer matched the input stage's. Dropped.
5. Pairs of 15 by 2 um, switch 30 by 2 um, NMOS pair 10 by 2 um, and the
   replica tail diodes and both copy mirrors at four times the area with W
   and L doubled: 16.0 mV nominal at ff, 10.2 to 25.5 mV over the samples
   (sigma 4.1 mV).
6. As 5, with the low-CM copies cut to 0.36 of the diode in narrower fingers:
   7.3 to 17.7 mV at ff, but 19.6 and 21.9 mV nominal at tt and ss.
7. As 5, the low-CM copies and their diode in one group of 2.25 um fingers,
   8 against 22 (4/11 in place of 3/8): 9.8, 12.2 and 12.3 mV nominal at tt,
   ss and ff. Over the samples 7.9 to 18.9 mV at tt, 7.2 to 23.7 mV at ss and
   7.6 to 20.7 mV at ff (``signoff run signoff/ota.toml`` at commit e8e73b0).
   But ``sha_cm`` at tt and an ADC input CM of 2.25 V then read 33.8 mV,
   because the 8 um high-CM mirror was slow: at a fixed current a mirror's
   matching improves only with its length, while its pole falls faster.
8. As 7, with the high-CM mirror at 8 by 6 and 3 by 6 um and the bias
   resistors 2 um wide. ``signoff run signoff/ota.toml`` at commit c463b72:
   7.4 to 23.5 mV over the samples at ff, 8.7 to 18.8 mV at tt and 7.3 to
   20.4 mV at ss. The row is met, with 0.5 mV to spare at ff. ``sha_cm`` at
   tt and 2.5 V reads 28.6 mV, above the project's 24 mV and below the
   specification's 30 mV.

Attempt 8, with the full-scale gain changes, was not taken. In the converter
(commit c463b72 merged with the comparators and decoder of this tree)
``sha_cm`` read 42.5 mV at ss and 31.6 mV at tt at the 2.0 V point, over the
specification's 30 mV, which the landed core meets. ``make crossings`` on it
read 63.6 mV in ``sha_cm_ends`` at ss_hot (6.2 mV before), 50.2 mV at
ff_passive_high and 34.0 mV at ss_cold_r5, and at ss_passive_low the MDAC's
and the SHA's CM loop gain fell to unity at an OTA input CM of 1.45 to
1.475 V. ``make cm-mismatch`` on it gave 9 of 20 samples over 30 mV at tt
(15.8 to 42.5 mV). The detector's change causes the ss_hot miss:
``sha_cm_ends`` at ss_hot read 21.4 mV with the full-scale gain changes alone
(commit 9d67e20) and 73.5 mV with the detector resized as well (commit
a9c1ff5). What is left is a detector whose mirrors are both matched and fast
enough for the first hold after a CM jump, for example with more current in
the replica.

9. The core of attempt 7 of ``ota_dc_gain_full_scale`` above: the cascodes
   alone, the low-CM copies at 8.25 um and the fixed share's cascode mended.
   ``signoff run signoff/ota.toml`` at commit 7370538: 7.1, 6.5 and 8.2 mV
   nominal at tt, ss and ff; over the samples 6.6 to 28.1 mV, 1 of 20 over
   24 mV at tt and 1 of 20 at ff (28.0 mV). The row stays in
   ``signoff/pending``. With the bias core in N diffusion, which the
   specification does not allow, every one of the 40 samples was within
   20.0 mV.

10. The core of commit b51bada (``doc/failures/sha-cm-hot-input-hold.rst``):
    the detector at 2/15 of the input stage with its copies unchanged, the
    input and detector tails at 4 um length and the hold-phase CMFB
    degeneration at 9 kohm. ``signoff sim signoff/ota.toml ota_cm_dc --corner
    tt,ff --samples 20``: 4.25 to 19.27 mV over the 40 samples, 5.03 and
    5.23 mV nominal. The row is met. With the cascode biases and trim tails
    of commit 24d96ef (``doc/failures/release-cm-recovery.rst``) the CI run
    of that commit gave 4.35 to 18.33 mV over the 40 samples, 5.68 and
    5.61 mV nominal.

sha_output_cm_margin (at most 24 mV)
------------------------------------

The project's own row holds ``sha_cm`` to 24 mV, 20% inside the
specification's 30 mV, at every corner and at point. The landed core read
23.7 mV at tt, 6.8 mV at ss and 26.9 mV at ff (CI run of commit 5616307).

1. Comparators with a third of the kick (``doc/failures/comparator-kick.rst``):
   the kick fell from 2.72 to 0.85 mV at ff, and ``signoff sim
   signoff/adc.toml sha_cm --corner ff`` at commit 8660df0 read 22.64, 12.48,
   12.68, 17.38 and 22.67 mV at the five points, with 22.66 and 22.70 mV at
   the tt points 0.5 and 2.5 V. The row is met.
2. The detector and its mirrors resized (attempts 5, 7 and 8 of
   ``cm_feedforward_error_mismatch`` above): 20.2 to 33.8 mV at tt near an ADC
   input CM of 2.25 to 2.5 V, and with the last of them 42.5 mV at ss at the
   2.0 V point. Not taken.

3. The full-scale gain core of attempt 7 of ``ota_dc_gain_full_scale``, with
   the low-CM copies at 8.25 um and the fixed share's cascode mended.
   ``signoff sim signoff/adc.toml sha_cm`` at commit 7370538: 17.43 mV at tt,
   7.92 mV at ss and 14.09 mV at ff, at worst. The row is met with 6.5 mV to
   spare. Before the cascode was mended, ss read 22.28 mV with the copies at
   8.5 um and 26.19 mV at 8.25 um, on the N-diffusion bias core.

The first hold after a jump of the input CM, where the detector's mirrors must
follow the jump, sets the figure at tt and ff.
