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
     - tail and steering copies, CMFB tail, detector replica tail, low-CM
       detector diode with its copies, NMOS detector pair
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
   * - Low-CM detector diode and copies (``xmndpd``, ``xmtp1``/``xmtp2``)
     - One group of 2.25 um fingers, 22 and 8, with the copies' units spread
       through the diode's. The extracted netlist keeps each finger's width,
       so a mirror drawn in unequal fingers changes its ratio
       (``doc/failures/detector-replica-shape.rst``)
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
shorted dummies), not 516, with the same widths, junctions and wiring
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
At commit c463b72 the PMOS cascodes are 3 um long, the NMOS
cascodes twice as wide, and the detector pairs and low-CM mirror four to five
times their former area, and the core is 129,070 um2. ``make layout`` then
extracts 116.3 fF on ``sx``, 164.9 fF on each of ``inp`` and ``inn``, 421.5
and 377.9 fF on ``outp`` and ``outn``, and 8.66 pF on all nets.

Checks
------

``signoff run signoff/ota.toml`` runs Magic's full DRC rules and the kit's
KLayout deck, LVS through Magic and Netgen, and the extraction, and then the
OTA's own rows on the extracted netlist. The planted layout fault
``tests/faults/layout_crossed_gates.patch`` crosses the gates of two units of
the NMOS input pair, which LVS must catch. Antenna and density rules are not
run.
