SHA output CM after a power-down release
========================================

With the OTA of commit b51bada the SHA's output CM came back within 30 mV
only 2.05 us after a PD release at ss, one period before the first input
sample (2.15 us after the release in the ``wake`` deck, 2.1 to 2.3 us by the
phase of CLK at the release). ``signoff sim signoff/adc.toml wake`` at
commit abfb6ae, with the rows ``wake_first_cm`` and ``wake_cm_recovery``
added, read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Last MDAC sampling edge outside 30 mV, after the release
     - Worst hold of the first conversion
   * - tt
     - 1.65 us
     - 3.2 mV
   * - ss
     - 2.05 us
     - 10.3 mV
   * - ff
     - 1.05 us
     - 3.8 mV

The first conversion itself stayed within 30 mV in that deck, but with no
margin left: a slower start, from another state in power-down or another
phase of CLK, puts its first holds inside the excursion.

Cause
-----

While the bias comes up after the release, the output CM runs to VDDA and
stays there until the OTA's bias nodes settle. A copy of the deck at ss that
recorded the OTA's inner nodes on the schematic showed, 1.0 to 1.6 us after
the release, the sinks' gates at VDDA and their drains at 0 V, but the NMOS
cascode bias ``vbnc`` at 0.7 to 1.0 V against its final 1.26 V, so the
cascodes passed too little of the sinks' current to pull the outputs down.
Three nodes are slow, each charged by a small current:

- ``vbnc``: 10 uA into the gates of ``xmnc1``, ``xmnc2`` and ``xmncc``,
  4,320 um2, about 9 pF.
- ``vbpc``: 10 uA out of the gates of ``xmpc1``, ``xmpc2``, ``xmpsc`` and
  ``xmpfixc``, 4,680 um2. While ``vbpc`` is high the cascoded fixed share of
  the CMFB tail is starved, the high-CM detector's copies, which are not
  cascoded, still subtract from it, and the CMFB tail nodes rose to VDDA.
- The trim integrator ``vt``: in power-down its mirror load leaks it up to
  VDDA, and its 3 uA tails slew it back at 2 V/us, so its null, about
  1.4 V, came 0.8 us after the bias.

Behind them the OTA's bias input ``ib`` takes about 1.1 us at ss, because the
bias generator's 10 uA charges the 3,460 um2 of gates on it, 2,400 um2 of
them the 4 um input tail of commit b51bada.

Fix
---

Each step was tried on the schematic at ss, in the first case of the deck,
the release at 0.2 us. The figure is the first MDAC sampling edge from which
the SHA output CM stays within 30 mV, in absolute time.

.. list-table::
   :header-rows: 1

   * - Change
     - Within 30 mV from
   * - OTA of commit b51bada
     - 2.05 us
   * - ``vbpc`` branch at 40 uA (``xmnbs`` 16 by 1 um, ``xmpbc`` 14.4 by 3 um)
     - 1.85 us
   * - or the high-CM detector copies cascoded on ``vbpc``, as the fixed share
     - 2.05 us, and the DC output CM 7 mV lower
   * - ``vbpc`` and ``vbnc`` branches at 40 uA (``xmpb1`` 40 by 2 um,
       ``xmnbc`` 8.4 by 3 um)
     - 2.05 us: off the rail by 1.25 us, then 60 to 150 mV from ``vt``
   * - and the integrator's tails at 12 uA (``xmst1``, ``xmst2`` 4.8 by
       1 um) with 60 kohm between them, the transconductance unchanged
     - 1.45 us
   * - and 20 uA from the bias generator into ``ib``
     - 1.25 us

The OTA now has the fifth row: every branch keeps its current density, so
the bias voltages are unchanged, and the OTA draws 78 uA more. The cascoded
detector copies were dropped because they moved the DC error, and the larger
``ib`` current because it changes the bias generator for 0.2 us more.

With the extracted OTA and levels (``signoff sim signoff/adc.toml wake
--corner ss``) the last MDAC sampling edge outside 30 mV comes 1.05 us after
the release at ss, also in three mismatch samples, and the first conversion
reads 9.9 mV at worst. A copy of the deck that released PD 6 ns before a
rising edge of CLK, which the synchroniser still takes at that edge, read
1.21 us at ss. ``sha_cm`` at ss_hot read 21.8 and 20.9 mV at the points
2.0 and 2.5 V, as before, and ``mdac_loop`` at ff 56.1 deg at worst.

``make crossings`` at commit 667a228 ran ``wake`` at all twelve crossings of
VDDA and temperature: the last MDAC sampling edge outside 30 mV came 1.25 us
after the release at worst (ss, 105 C, VDDA 3.0 V), and the first
conversion's holds stayed within 11.3 mV (``doc/crossings.rst``).
