SHA output CM in the input hold at 105 C and VDDA 3.0 V
=======================================================

At commit 9f55b12 ``signoff sim signoff/crossings/adc.toml sha_cm --corner
ss_hot --at vicm=2.0`` (ss, 105 C, VDDA 3.0 V, VDDD 1.62 V, high passives)
read +41.7 mV in the first hold of the conversion at an ADC input CM of
2.125 V with -0.985 V of input, and +35.6 mV with +0.985 V, against the
specification's 30 mV. The residue holds stayed below 19 mV. At the same commit
``sha_cm`` read 30.6 mV at tt_hot_low and 32.1 mV at ss_hot_high.

Cause
-----

Three things added up in the hold of the sampled input, where the OTA's input
CM drops from VCM to about 1.15 to 1.2 V (the extracted summing nodes take
part of the step) and the whole tail moves from the switch to the PMOS pair.

- A static error of the feed-forward. ``ota_cm_dc`` at ss_hot read 19.7 mV,
  with +14 to +20 mV over the whole PMOS-pair range. The input tail ``xmpt``
  runs close to the edge of saturation at the trim loop's null (input CM
  1.5 V) when VDDA is 3.0 V and the die is hot, so its current fell by 3.9 %
  between input CM 0.7 and 1.5 V at tt_hot_low against 2.1 % at tt_hot_high.
  The detector copies only about half of that change into the CMFB tail. The
  sense-load mirror ``xmpcm``/``xmpcs`` adds a gain that rises 2.7 % from
  VDDA 3.0 to 3.6 V. Both were read from DC operating points of the schematic.
- A slow recovery from the CM step. The output CM rose by about 300 mV early
  in the hold and was still 25 to 30 mV above its DC value at the MDAC's
  sampling edge. The OTA's own wiring caused most of it: a short form of the
  ``sha_cm`` deck (a warm-up conversion and two conversions at 2.125 V, run
  in ngspice with the start-up file that signoff writes) read
  +11.8 mV with the OTA's schematic in the schematic levels, +29.9 and
  +36.0 mV with the extracted OTA. Removing the extracted capacitance of net
  groups from that netlist one at a time gave 10.5 mV less without the
  detector nets' wiring (``vdpd``, ``vdnp``, ``dtsw``, ``dps``, ``dns``, 100 to
  170 fF each on nodes of a few microamperes), 8 mV less without the CMFB
  nets' wiring, and 6 mV less without the trim integrator's. ``vt`` coupled
  42 fF to the NMOS reference ``vbnr`` and about 20 fF each to detector
  nodes, and ``vbnr`` 13 fF to ``rst``.
- A DM-to-CM term. Both reset switches of the sense node connected ``senp``
  to ``sx``, and their wiring coupled ``sx`` 13.2 fF to ``senp`` and 9.9 fF to
  ``senn``. The CMFB then read about 3 mV of CM per volt of differential output,
  and a negative input held about 6 mV higher than a positive one.

Fix
---

Every change is a size or a local detail of the OTA. The structure, the
detector's two pairs and the CMFB tail that they steer are unchanged.

.. list-table::
   :header-rows: 1

   * - Change
     - First hold at ss_hot, 2.125 V, +0.985 / -0.985 V (short deck, extracted levels)
   * - commit 9f55b12
     - +35.5 / +41.7 mV
   * - PMOS reset switch ``xmsrp`` on ``senn``, so one switch sits on each
       sense input (``sx`` 11.39 fF to ``senp``, 11.26 fF to ``senn``)
     - +38.7 / +38.8 mV
   * - and the detector at 2/15 of the input stage (40 uA), its diodes twice as
       wide and its copies unchanged, so the copy ratios halve
     - +30.3 / +30.7 mV
   * - and the input tail 600 by 4 um, the detector tail 80 by 4 um
     - +28.0 / +28.4 mV
   * - and ``vt`` and ``vbnr`` drawn with the clearance of ``sx``
     - +25.0 / +25.9 mV
   * - and the hold-phase CMFB degeneration ``xrc2`` 9 kohm in place of
       11 kohm, ``xrc1`` and ``xrc3`` 12 kohm so that the reset phase keeps
       33 kohm
     - +20.7 / +21.8 mV

The last is the circuit of commit b51bada. ``xrc2`` at 7 kohm gave +27.1 /
+27.7 mV with the switch change alone, but the MDAC's CM loop
margin fell to 46.1 deg at ff_cold and 50.8 deg at ss (57.1 and 60.4 deg
before), so it was dropped. At 9 kohm ``mdac_loop`` and ``sha_loop`` at
ff_cold give 52.8 and 56.4 deg. Two other changes were tried on the extracted
netlist and dropped: the switched-current diode, the NMOS tail and the
steering mirrors at 1 um length sped up the steered sources, but their ratios
then moved with VDDA and the DC error
reached -22 to -37 mV, and the sense-load mirror at 2 um halved its VDDA
dependence but puts four times the gate on the CMFB's ``cs`` node.

Results
-------

At commit b51bada, each figure from ``signoff sim`` on the extracted OTA,
levels and comparators, in mV, worst over the conversions of each ``at``
point:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - 0.5 V
     - 1.0 V
     - 1.5 V
     - 2.0 V
     - 2.5 V
   * - ``sha_cm`` at ss_hot (was 41.7 mV at 2.0 V, 40.9 mV at 2.5 V)
     - 16.7
     - 8.6
     - 9.8
     - 21.8
     - 20.7
   * - ``sha_cm`` at tt_hot_low
     - 10.8
     - 8.1
     - 6.9
     - 14.8
     - 13.8
   * - ``sha_cm`` at ss_hot_high
     -
     -
     -
     - 14.0
     - 15.2
   * - ``sha_cm`` at tt_hot_high
     -
     -
     -
     - 9.7
     - 13.3
   * - ``sha_cm`` at ff_hot_low
     -
     -
     -
     - 9.7
     - 10.6
   * - ``sha_cm`` at tt
     - 7.8
     - 7.6
     - 7.2
     - 5.8
     - 7.8
   * - ``sha_cm`` at ss
     - 9.9
     - 7.0
     - 7.0
     - 10.0
     - 10.0
   * - ``sha_cm`` at ff
     - 13.3
     - 13.6
     - 8.4
     - 4.6
     - 13.0

Every ``sha_cm`` point at tt, ss and ff is within the project's own 24 mV.
``ota_cm_dc`` gives 5.0, 4.5 and 5.2 mV at tt, ss and ff, and 16.3 mV at
worst over the crossings of ``signoff/crossings/ota.toml`` (ff_hot_low,
11.9 mV at ss_hot), with the hold-phase CM transconductance 12 % higher.
With 20 fixed-seed samples at tt and ff every sample is within 19.3 mV, so
the row ``cm_feedforward_error_mismatch`` is met (28.1 mV before). The
lowest CM loop margins are 52.8 deg (MDAC) and 56.4 deg (SHA) at ff_cold and
54.2 and 58.4 deg at ss_passive_low. ``signoff run`` passes
``signoff/ota.toml`` (offset sigma 2.17 mV, full-scale gain 69.96 dB at ff),
``signoff/sha.toml`` and ``signoff/mdac.toml``. The core grows from 105,190 to
122,551 um2.
