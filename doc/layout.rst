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
     - folding-source mirror bank, input tail (4 um long), bias, detector
       tail, PMOS detector pair
   * - 6
     - steered folding sources, CMFB mirror and loads, detector diodes
   * - 7 (top)
     - PMOS cascodes, trim integrator and switch-reference capacitors, sense
       capacitors with a reset switch on either side, the NMOS one on
       ``senp`` and the PMOS one on ``senn``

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

Four groups of nets are drawn with care, because the design is sensitive to
their wiring:

- The sense node ``sx`` runs in a slot five track pitches wide, about 1.7 um
  from its neighbours. Its coupling to
  the two sense inputs differed by 3.1 fF at commit e78fb64, against 200 fF of
  sense capacitors (400 fF since commit e78b727). With one reset switch on
  each sense input (commit b51bada) it couples 11.39 fF to ``senp`` and
  11.26 fF to ``senn``.
- The summing nodes ``inp`` and ``inn`` are shielded by VSS on both sides,
  their tracks span the same length in every channel, and every stub runs to
  the lower of the two tracks. The input CM moves by about a volt between
  sampling and hold, so each femtofarad of imbalance would be about 2 mV of
  held error. Both carry 113.8 fF.
- The reset phases ``rst`` and ``rst_b`` swing 3.3 V and keep the same
  clearance as ``sx``. Their switches sit on either side of the sense
  capacitors, so their couplings to ``sx`` (1.6 and 1.3 fF) nearly cancel.
- The trim integrator ``vt`` and the NMOS reference bias ``vbnr`` keep the
  same clearance. At commit 9f55b12 ``vt`` coupled 42 fF to ``vbnr`` and
  about 20 fF each to the detector nodes, and ``vbnr`` 13 fF to ``rst``, so
  every phase edge and every CM step kicked the trim loop. The largest
  coupling of ``vt`` to another net is now 9.0 fF, and ``vbnr`` couples
  8.5 fF to ``rst``.

The notes ``doc/failures/sense-node-coupling.rst``,
``doc/failures/summing-node-balance.rst``,
``doc/failures/reset-phase-kick.rst`` and
``doc/failures/sha-cm-hot-input-hold.rst`` record why.

Extracted netlist
-----------------

``layout/extract.tcl`` extracts the flattened cell with capacitance only, one
device per finger, and ``layout/merge_fingers.py`` joins fingers with the same
nets, width and length into one device with ``m`` (and the kit's ``mult``, so
that mismatch scales with the total gate area). The two OTAs of the converter
then simulate 76 transistors each (the schematic's 72 and four groups of
shorted dummies), not the 532 fingers of commit 24d96ef, with the same widths, junctions and wiring
capacitance. ``signoff`` checks that this netlist matches the schematic and
holds Magic's capacitance (``doc/failures/extraction-finger-merge.rst``).

Wiring capacitance of the nets that set the OTA's speed and accuracy, from
``make layout`` at commit 2199f20 (the core of commit 7370538, with the
cascodes of ``doc/failures/ff-full-scale-gain.rst``), summed by
``python3 layout/net_caps.py build/pex/ota.spice NET``. The fold nodes carry
no label, so they were read by the drains of the input pairs (``xmn2``,
``xmn1``, ``xmp2`` and ``xmp1``):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - ``inp``, ``inn``
     - 151.9, 151.8 fF
   * - ``outp``, ``outn``
     - 387.7, 344.3 fF
   * - ``foldpp``, ``foldpn``
     - 480.6, 489.9 fF
   * - ``foldnp``, ``foldnn``
     - 293.1, 298.5 fF
   * - ``ps``, ``ns``
     - 441.0, 283.7 fF
   * - ``sx``
     - 96.4 fF
   * - ``cmo``, ``cmi``
     - 303.8, 88.1 fF
   * - all nets
     - 7.63 pF

At commit e78fb64, before the cascodes grew to 3 um length, the same nets read
113.8 fF on each input, 261.9 and 239.5 fF on the outputs and 5.44 pF on all
nets.

Checks
------

``signoff run signoff/ota.toml`` runs Magic's full DRC rules and the kit's
KLayout deck, LVS through Magic and Netgen, and the extraction, and then the
OTA's own rows on the extracted netlist. The planted layout fault
``tests/faults/layout_crossed_gates.patch`` crosses the gates of two units of
the NMOS input pair, which LVS must catch. Antenna and density rules are not
run.

SHA level
=========

``layout/sha.tcl`` draws the whole SHA: the drawn OTA core
(``build/gds/ota.gds``, placed as the instance ``xota``), a column of wires at
its right edge and the switched-capacitor network (``cells/sha_net.spice``) to
the right of that column. ``make layout`` builds ``build/gds/sha.gds`` after
the core and extracts it flat into ``build/pex/sha.spice``, with the core's
fingers joined as for the OTA alone. The converter's benches simulate this
netlist in place of ``levels/sha.spice``, so the SHA's summing nodes, outputs
and switch wiring are extracted together with its OTA. The wiring procedures
are in ``layout/devices.tcl`` (``draw_level`` and the procedures above it),
which the MDAC level shares.

.. image:: plots/sha_layout.png

Floorplan
---------

The network has two rows under a summing channel. The capacitor row holds the
four 0.25 pF units of the two sampling capacitors between the two top-plate
switches, and the switch row holds the nine bottom-plate and reset switches,
mirrored about the reset switch. Each transmission gate is an NMOS of one 10 um
finger and a PMOS of two 15 um fingers, each in its own guard ring.

.. list-table::
   :header-rows: 1

   * - Band, top to bottom
     - Contents
   * - summing channel
     - ``tpp`` and ``tpn`` between three VSS shields, then ``vcm`` and ``vdda``
   * - capacitor row
     - ``xstopp``, dummy, ``xc1a``, ``xc2a``, ``xc2b``, ``xc1b``, dummy, ``xstopn``
   * - middle channel
     - capacitor bottoms and top-plate gates from above, switch nets from below
   * - switch row
     - ``xsinp``, ``xsresp``, ``xstiep``, ``xsfbp``, ``xsrst``, then the same
       mirrored for the negative side
   * - gate channel
     - the switches' phases and enables

The capacitor units are 11.02 um square (251 fF each from the kit's model) in
the order D A B B A D, common centroid with a dummy at each end, so every unit
has a unit on either side. Both plates of a dummy are on VSS.

Summing nodes and ports
-----------------------

The core's input tracks leave it on metal4 at their own height, shielded by
metal4 VSS runs over the core's own metal3 shields. The network's summing
tracks lie at the same two heights, so that both runs are straight. Every
summing stub runs to the upper summing track and both tracks span the whole
capacitor row, so that ``tpp`` and ``tpn`` meet the same stubs and the same
length.

The loop-break ports end on top of each other. The core's output run (``oap``,
metal4) ends over the foot of the network's output column (``outp``, metal3),
the core's input run (``gp``) over the start of the summing track (``tpp``),
and the sink-gate run (``cmi``) over the top of the CMFB output column
(``cmo``). The level above joins each pair with one via3 and no wire. The
other ports are labelled on metal3 at the left end of their network tracks,
and the core's CM sense node is labelled ``xota_sx`` for the loop bench.

Wiring capacitance from ``make layout`` at commit 2199f20, summed by
``python3 layout/net_caps.py build/pex/sha.spice NET`` (every extracted
coupling of the net, device capacitance left out), and for the core from
``build/pex/ota.spice``:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Of which in the core
   * - ``gp``, ``gn``
     - 175.9, 175.9 fF
     - 151.9, 151.8 fF
   * - ``tpp``, ``tpn`` (less the plate-to-plate wiring of their own capacitor)
     - 30.5, 30.4 fF
     -
   * - ``oap``, ``oan``
     - 429.1, 383.9 fF
     - 387.7, 344.3 fF
   * - ``outp``, ``outn``
     - 111.5, 99.5 fF
     - 26.0, 13.9 fF

The level adds equal wiring on both sides of the summing nodes and of the
network's outputs, within 0.1 fF (24.0 and 24.1 fF on ``gp`` and ``gn``,
85.5 and 85.6 fF on ``outp`` and ``outn``), and 41.4 and 39.6 fF on ``oap``
and ``oan``. The output imbalances that remain are mostly the core's own.

Checks
------

``signoff run signoff/sha.toml`` runs DRC, LVS and the extraction of the
level, and the row ``sha_hold_error`` on the extracted level alone
(``benches/sha_hold.sp``): the SHA holds a 0.95 V input at an input CM of
2.5 V, where its OTA works on the PMOS pair, after a warm-up conversion. The
figure is the distance, at the MDAC's sampling edge with 45% duty, from the
same hold run a second time with CLK high for 60 ns (a 140 ns hold). The
held output against the sampled input is printed beside it. That difference is
mostly the OTA's finite gain at full-scale output, which the model takes as
the SHA's gain (``doc/failures/sha-hold-static-error.rst``).

``signoff run signoff/sha.toml`` at commit 4121aba (2.4 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``sha_hold_error`` (at most 1 mV)
     - Held output against the sampled input
   * - tt
     - 0.093 mV
     - -1.572 mV
   * - ss
     - 0.036 mV
     - -0.996 mV
   * - ff
     - 0.179 mV
     - -1.662 mV

MDAC level
==========

``layout/mdac.tcl`` draws the MDAC the same way, through ``draw_level``: the
core as ``xota``, the column of wires, and the network of
``cells/mdac_net.spice`` in a capacitor row and a switch row. ``make layout``
writes ``build/gds/mdac.gds`` and ``build/pex/mdac.spice``.

.. image:: plots/mdac_layout.png

The capacitor row holds eight 0.25 pF units between the two top-plate
switches, in the order D A B C' D' X D' C' B A D, where A and B are the
positive side's Cs and Cf, C' and D' the negative side's Cs and Cf, and X a
dummy. Every capacitor is common centroid about the middle dummy. Each unit of
a side's Cs has the same neighbours' plates as a unit of its Cf, so the
couplings between neighbouring units (0.13 fF for each pair at the 2.5 um
spacing used here) add equally to Cs and Cf and leave their ratio alone. The
switch row holds the sampling, reference and feedback switches of the
positive side, the reset switch, and the same mirrored for the negative side.

Wiring capacitance from ``make layout`` at commit 2199f20, summed as for the
SHA (``build/pex/mdac.spice``):

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - ``gp``, ``gn``
     - 175.9, 175.9 fF (151.9 and 151.8 fF of them in the core)
   * - ``tpp``, ``tpn`` (less the plate-to-plate wiring of their own capacitors)
     - 45.5, 45.1 fF
   * - plate-to-plate wiring of each Cs and Cf
     - 23.3 fF, the same for all four
   * - ``tpn`` to the negative Cf bottom, ``tpp`` to the positive one
     - 0.26, 0.26 fF
   * - ``oap``, ``oan``
     - 429.1, 383.9 fF (387.7 and 344.3 fF of them in the core)
   * - ``outp``, ``outn``
     - 121.0, 107.5 fF (26.0 and 13.9 fF of them in the core)

Capacitor matching
------------------

The unit is 11.02 um square, 251 fF by the kit's model, of which 8.4 fF is
the perimeter term. The kit's mismatch model gives each MIM instance a
standard deviation of 2.8% divided by the square root of its area in square
microns, so the spread of a capacitor depends on its total area and not on
how it is split. The unit is as large as two units a capacitor allow, which is
the fewest that can sit in common centroid, and equal units make the
perimeter and neighbour terms cancel in every ratio. The expected errors,
one standard deviation from that model, are:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Standard deviation
   * - one unit
     - 0.25%
   * - one 0.5 pF capacitor of two units
     - 0.18%
   * - Cs/Cf of one MDAC side
     - 0.25%
   * - MDAC gain 1 + Cs/Cf of one side
     - 0.13%
   * - SHA positive against negative capacitor
     - 0.25%

The SHA's gain is one whatever its capacitor, because the capacitor that
samples is the one that is flipped around.

Checks
------

``signoff run signoff/mdac.toml`` runs DRC, LVS and the extraction of the
level and the row ``mdac_gain_error`` on the extracted level alone
(``benches/mdac_gain.sp``): the MDAC samples +0.24 V and then -0.24 V with
d = 0, loaded by the SHA, and the gain is the change of the residue that the
SHA takes over the change of the sampled input. The planted fault
``tests/faults/mdac_feedback_cap.patch`` draws one unit of the positive Cf
small in both the script and the network cell. LVS then still matches, and
the converter's ``model`` bench must miss ``model_sndr`` (the fault's
``build = "make layout"`` in ``signoff/adc.toml`` rebuilds the level).

``signoff run signoff/mdac.toml`` at commit 4121aba (1.0 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - ``mdac_gain_error`` (at most 0.1%)
   * - tt
     - 1.99877
     - 0.062%
   * - ss
     - 1.99928
     - 0.036%
   * - ff
     - 1.99840
     - 0.080%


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

Nets between drawn blocks
-------------------------

With both levels drawn, the loop-break joins (``oap`` to ``outp``, ``gp`` to
``tpp``, ``cmo`` to ``cmi`` and their negative sides) have no length, since
each pair of ports ends one over the other. The nets that still run between
drawn blocks keep their estimated loads in ``levels/adc9_core.spice``:

.. list-table::
   :header-rows: 1

   * - Net
     - From, to
     - Estimated load
   * - ``soutp``, ``soutn``
     - SHA output to the MDAC input and the inputs of both drawn comparators
     - 40 fF each
   * - ``moutp``, ``moutn``
     - MDAC output to the SHA's residue input
     - 40 fF each

The phases, enables and reference selects, the bias currents, ``vcm``,
``vrefp``, ``vrefn`` and ``tapl`` reach the levels, and the clock, the ladder's
taps and the bias reach the comparators, from blocks that are not drawn yet,
with no wire load. The comparators' outputs run to the reference decoder and
the level shifters, also not drawn.

Areas
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - OTA core
     - 403.3 x 317.5 um
     - 127,442 um2
   * - SHA level, its core included
     - 526.0 x 316.3 um
     - 166,393 um2
   * - MDAC level, its core included
     - 617.6 x 316.3 um
     - 195,345 um2
   * - Comparator, one of two
     - 76.2 x 248.5 um
     - 18,712 um2

The areas are the bounding boxes that ``signoff run`` reports
(``ota.area_um2``, ``sha.area_um2``, ``mdac.area_um2``, ``comp.area_um2``) in
the CI run of commit 24d96ef, and the sizes those that ``make layout`` prints.
The core grew from 253.4 um to 356.6 um wide with the 3 um cascodes of commit
7370538, and each level by the same 103 um. At commit b51bada the input and
detector tails at 4 um length added 26 um of width, and the clearance of
``vt`` and ``vbnr`` 7 um of width and 20 um of height
(``doc/failures/sha-cm-hot-input-hold.rst``). At commit 24d96ef the cascode
bias branches at 40 uA, the trim integrator's 12 uA tails and its 60 kohm
resistor in three pieces add 14 um of width and 1 um of height
(``doc/failures/release-cm-recovery.rst``).

Converter rows with the drawn levels
------------------------------------

The table below was run on the OTA core of commit 4121aba, before the
full-scale gain cascodes. With the core of commit 7370538, the comparators
drawn and the reference pins through ``benches/refsource.inc``, ``signoff run
signoff/adc.toml`` at commit d844ab9 gave at tt, ss and ff: ``sha_cm`` 7.66,
12.01 and 12.39 mV, ``sha_cm_ends`` 6.77, 9.31 and 11.47 mV, the SHA's CM and
differential margins 64.1 and 66.6 deg at worst, the MDAC's 60.4 and
69.4 deg, ``mdac_settle`` 28.8, 37.1 and 22.4 ns, and ``adc_dc`` 0, 0 and
1 LSB (code 3 for 2 at -0.991 V at ff, at every input CM).

Each bench below was run alone with ``signoff sim signoff/adc.toml BENCH
--corner tt``, before on commit 80dc92d (the schematic levels with their
estimated wiring around the extracted OTA) and after on commit 4121aba (both
levels extracted). CPU time is user plus system time of the whole command,
with other runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row (limit)
     - Before
     - After
     - CPU before, after (min)
   * - ``sha_cm``
     - ``sha_output_cm`` (30 mV), ``sha_output_cm_margin`` (24 mV)
     - 22.70 mV
     - 20.25 mV
     - 9.8, 11.1
   * - ``sha_cm_ends``
     - ``sha_output_cm_ends`` (30 mV)
     - 22.67 mV
     - 20.16 mV
     - 1.3, 1.2
   * - ``sha_loop``
     - ``sha_cm_loop_pm``, ``sha_dm_loop_pm`` (45 degrees)
     - 62.51, 75.89 degrees
     - 63.79, 77.41 degrees
     - 5.9, 5.6
   * - ``mdac_loop``
     - ``mdac_cm_loop_pm``, ``mdac_dm_loop_pm`` (45 degrees)
     - 58.81, 77.30 degrees
     - 60.66, 78.84 degrees
     - 4.3, 4.5
   * - ``mdac_settle``
     - ``mdac_settling`` (70 ns)
     - 27.98 ns
     - 32.77 ns
     - 0.65, 0.79
   * - ``adc_dc``
     - ``convert_typical`` (1 LSB)
     - 0 LSB
     - 1 LSB (code 510 for 509 at +0.989 V, input CM 0.5 V)
     - 8.7, 7.2

At ss and ff, ``sha_cm`` gives 6.33 and 20.52 mV after (11.1 and 10.4
CPU-minutes), where the CI run of commit 5b3398d gave 5.2 and 22.7 mV. The
extracted SHA holds 116 devices and 1,137 wiring capacitors and the MDAC 129
and 1,223, against the OTA's 76 and 884, and ``sha_cm`` costs 13% more CPU
time than with the schematic levels, so no capacitance threshold was set.

The worst held differential output against the sampled input in ``sha_cm``
grew from 1.29 to 1.66 mV at an input CM of 2.5 V, and the MDAC settles 4.8 ns
later. ``model`` at tt gives an SNDR of 54.72 dB with the drawn levels
(1.6 CPU-minutes) and 41.98 dB with the planted capacitor fault.
