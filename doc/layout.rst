Drawn OTA core
==============

The SHA's and the MDAC's OTA, with its CMFB amplifier, trim loop and input
common-mode detector, is drawn by ``layout/ota.tcl``, a Magic script that
places the kit's device generators (``sky130_fd_pr__nfet_g5v0d10v5``,
``pfet_g5v0d10v5``, ``res_high_po_0p35`` and ``cap_mim_m3_1``) and wires them.
``make layout`` writes ``build/gds/ota.gds`` and the extracted netlist
``build/pex/ota.spice`` that every bench simulates. Neither file is committed.

.. image:: plots/ota_layout.png

The picture is made by ``doc/plots/layout_png.py`` (``make layout-png``).

Floorplan
---------

The devices sit in seven rows, each device group a multi-finger cell inside its
own guard ring: a p+ ring on VSS around NMOS groups, and an n+ ring in the
n-well on the body net around PMOS groups. The PMOS input pair and the tail
switch share an n-well on ``ps``, and the PMOS detector pair and its switch one
on ``dps``. Every NMOS body is the substrate, tied to the one VSS.

.. list-table::
   :header-rows: 1

   * - Row
     - Contents, left to right
   * - 1 (bottom)
     - NMOS cascodes, cascode-bias diode, CMFB reference diode, output
       compensation capacitors
   * - 2
     - CMFB mirror cascode, folding sinks
   * - 3
     - tail and steering copies, CMFB tail, detector replica tail, NMOS
       detector pair
   * - 4
     - trim and sense pairs, bias, hold switches of the CMFB degeneration,
       resistors, NMOS and PMOS input pairs, CMFB pair
   * - 5
     - PMOS mirror bank, bias, detector tail, PMOS detector pair
   * - 6
     - steered folding sources, CMFB mirror and loads, detector diodes
   * - 7 (top)
     - PMOS cascodes, trim integrator and switch-reference capacitors, sense
       capacitors with a reset switch on either side

Matching
--------

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - Input pairs (``xmp1``/``xmp2``, ``xmn1``/``xmn2``)
     - Common centroid ABBA BAAB in one diffusion, dummies at both ends; the
       PMOS pair has the tail switch's fingers split to both ends
   * - Detector pairs (``xmdp1``/``xmdp2``, ``xmdn1``/``xmdn2``)
     - Common centroid, ordered so that each input has the same neighbours
       (switch fingers or dummies)
   * - Folding sinks (``xmnb1``/``xmnb2``)
     - Interdigitated ABAB in one diffusion
   * - CMFB pair (``xmc1``/``xmc2``)
     - Four ringed units ABAB, because the two halves have different sources

Wiring
------

Each row reaches the metal3 tracks of the channels above and below it through
metal2 stubs, one track per net and side. A net that is used in more than one
channel has a metal2 column in a spine at the right edge, where VDDA and VSS
are wider. Every port is labelled on metal3 in the top cell, and so are the
inner nets that benches probe (``sx``, ``vt``, ``ps``, ``ns``).

Three groups of nets are drawn with care, because the design is sensitive to
their wiring:

- The sense node ``sx`` runs in a slot five track pitches wide, about 1.7 um
  from its neighbours. Its coupling to
  the two sense inputs differed by 3.1 fF at commit e78fb64, against 200 fF of
  sense capacitors (400 fF since commit e78b727).
- The summing nodes ``inp`` and ``inn`` are shielded by VSS on both sides,
  their tracks span the same length in every channel, and every stub runs to
  the lower of the two tracks. The input CM moves by about a volt between
  sampling and hold, so each femtofarad of imbalance would be about 2 mV of
  held error. Both carry 113.8 fF.
- The reset phases ``rst`` and ``rst_b`` swing 3.3 V and keep the same
  clearance as ``sx``. Their switches sit on either side of the sense
  capacitors, so their couplings to ``sx`` (1.6 and 1.3 fF) nearly cancel.

The notes ``doc/failures/sense-node-coupling.rst``,
``doc/failures/summing-node-balance.rst`` and
``doc/failures/reset-phase-kick.rst`` record why.

Extracted netlist
-----------------

``layout/extract.tcl`` extracts the flattened cell with capacitance only, one
device per finger, and ``layout/merge_fingers.py`` joins fingers with the same
nets, width and length into one device with ``m`` (and the kit's ``mult``, so
that mismatch scales with the total gate area). The two OTAs of the converter
then simulate 76 transistors each (the schematic's 72 and four groups of
shorted dummies), not 448, with the same widths, junctions and wiring
capacitance. ``signoff`` checks that this netlist matches the schematic and
holds Magic's capacitance (``doc/failures/extraction-finger-merge.rst``).

Wiring capacitance of the nets that set the OTA's speed and accuracy, from
``signoff extract`` of the layout at commit e78fb64:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - ``inp``, ``inn``
     - 113.8, 113.8 fF
   * - ``outp``, ``outn``
     - 261.9, 239.5 fF
   * - ``foldpp``, ``foldpn``
     - 349.6, 362.5 fF
   * - ``foldnp``, ``foldnn``
     - 194.2, 200.6 fF
   * - ``ps``, ``ns``
     - 373.0, 220.7 fF
   * - ``sx``
     - 76.7 fF
   * - ``cmo``, ``cmi``
     - 253.0, 88.1 fF
   * - all nets
     - 5.44 pF

At commit 7b6515a the sense capacitors are 0.2 pF each and the CMFB and
cascode-bias devices resized (``doc/failures/crossing-cm-and-gain.rst``).
``make layout`` then extracts 88.2 fF on ``sx`` and 5.45 pF on all nets.

Checks
------

``signoff run signoff/ota.toml`` runs Magic's full DRC rules and the kit's
KLayout deck, LVS through Magic and Netgen, and the extraction, and then the
OTA's own rows on the extracted netlist. The planted layout fault
``tests/faults/layout_crossed_gates.patch`` crosses the gates of two units of
the NMOS input pair, which LVS must catch. Antenna and density rules are not
run.

Comparator
==========

Each of the two comparators (``xcmph`` and ``xcmpl`` in
``levels/adc9_core.spice``) is the leaf cell ``comp``, drawn by
``layout/comp.tcl``. The script lists the device groups row by row and hands
them to ``draw_rows`` in ``layout/devices.tcl``, which centres each row,
places the kit's generators and wires them. ``make layout`` writes
``build/gds/comp.gds`` and ``build/pex/comp.spice``, which the converter's
benches simulate (``signoff/adc.toml`` lists the cell with both keys).

.. image:: plots/comp_layout.png

The cell is 76.2 by 248.5 um, 18,712 um2 as ``signoff run
signoff/comp.toml`` reports it at commit 72bc6bd. Most of the height is the
resistor array.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Row
     - Contents, left to right
   * - 1 (bottom)
     - bias mirror ``xmb1``/``xmb2``, tails ``xmta``/``xmtb`` with the
       reference diode ``xmb3`` in one diffusion
   * - 2
     - preamp input and reference pairs, four groups
   * - 3
     - all preamp resistors in one array of 20 pieces
   * - 4
     - NMOS latch: output latch, output inverters, ``xml3``, clock switch,
       input pair ``xml1``/``xml2``, clock switch, ``xml4``, inverters,
       output latch
   * - 5
     - PMOS latch: output latch, inverters, resets, regeneration pair
       ``xml5``/``xml6``, resets, inverters, output latch
   * - 6 (top)
     - level shifter ``xmdn``/``xmdp`` (``xmdp`` in its own n-well on VDDD)

Rows 4 and 5 are mirror images about the middle, with the nets of one side
exchanged for the other's (x and y, op and on, p and q, outa_b and outa, q1
and q1b). The clock switch ``xml0`` is drawn as two fingers, one on either
side of the input pair.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - Preamp pairs (``xma1``/``xma2``, ``xmr1``/``xmr2``)
     - Each device is two fingers of 2 by 1 um in four groups, A1 R1 | A2 R2 |
       R2 A2 | R1 A1, so that all four have their centroid in the middle and
       each finger has one outer diffusion end
   * - Degeneration resistors (``xra1``, ``xra2``, ``xrb1``, ``xrb2``)
     - Two pieces of 63.15 um each, in the middle of the array in the order
       a b B A A B b a
   * - Loads (``xrl1`` to ``xrl6``)
     - Six pieces a side, X Y Y X X Y on the left and Y X Y X X Y on the
       right, centroid of both sides in the middle
   * - Tails (``xmta``/``xmtb``)
     - Two units of two 8 by 4 um fingers each, ABBA, between the two units of
       the reference diode
   * - Latch (``xml1`` to ``xml10``) and outputs
     - Mirror images, each ring tied on its outer corner (central groups on
       both corners)

Every resistor is drawn as pieces in series, which adds one contact head (about
0.4 kohm) per extra piece: 0.7 % on each degeneration resistor and on each
load. LVS merges the pieces.

Wiring
------

The channels between rows hold metal3 tracks, one per net, in a lower band for
the row below and an upper band for the row above. A net with more than one
track joins them through a metal4 riser over the rows, and VDDA and VSS have
wide metal2 risers at both edges. The pairs of nets of the two sides are
drawn as twins: their tracks span the same length, nested so that each has
its partner's neighbours, and their stubs run to the farther of the two
tracks. The clock's tracks lie nearest their rows, so its stubs cross no
other track, and its riser lies in the middle. Every port is labelled on
metal3 in the top cell, and so are the inner nets that benches probe (x, y,
op, on, p, q, t, sa1, sa2, sb1, sb2, ta, tb, vbn, q1, q1b).

The latch is sensitive to a femtofarad of difference between its sides
(about 11 mV of offset per fF on p and q at tt, 4 mV on op and on, 3 mV on x
and y), and the clock edge reaches x and y through any coupling that is not
equal on both. ``doc/failures/comparator-layout-offset.rst`` records how the
first layout missed this. Wiring capacitance of the critical nets, from
``make layout`` at commit 72bc6bd (``build/pex/comp.spice``, all coupling
included):

.. list-table::
   :header-rows: 1

   * - Nets
     - Wiring
   * - ``x``, ``y``
     - 26.41, 26.12 fF
   * - ``op``, ``on``
     - 37.64, 39.25 fF
   * - ``p``, ``q``
     - 20.41, 19.86 fF
   * - ``outa``, ``outa_b``
     - 37.58, 37.31 fF
   * - ``q1``, ``q1b``
     - 42.44, 44.12 fF
   * - ``inp``, ``inn``
     - 8.14, 8.38 fF
   * - ``refp``, ``refn``
     - 6.43, 7.74 fF
   * - ``clk``
     - 13.40 fF
   * - all nets
     - 0.57 pF

The wire on op, on, p and q slows the common discharge that starts each
decision, so the latch input pair is 3 by 0.5 um (see the failure note).

Checks
------

``signoff run signoff/comp.toml`` runs Magic's and KLayout's DRC, LVS and the
extraction, and then the comparator's own rows on the extracted cell:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result at commit 72bc6bd
   * - ``comp_decision_time``, 5 mV beyond the comparator's own threshold
     - 2 ns
     - 1.47, 1.54 and 1.61 ns at tt, ss and ff
   * - ``comp_offset_sigma_high``, ``comp_offset_sigma_low``, 30 fixed-seed
       samples at tt
     - 30 mV
     - 11.53 and 12.98 mV
   * - ``comp_offset_range``, every sample of both connections
     - ±250 mV
     - −12.60 to +43.65 mV

``benches/comp_offset.sp`` finds each threshold by bisection, ten steps over
±0.3 V about its nominal value, each from a fresh operating point, and then
times one decision 5 mV on either side. Without mismatch the offset is +11.4
and +12.0 mV at tt, +14.4 and +14.9 mV at ss and +7.9 and +8.5 mV at ff, at
+Vref/4 and −Vref/4. The whole run took 2.4 CPU-minutes. Antenna and density
rules are not run, and the cell has no LEF yet.
