Design review findings
======================

The plan of adc9 was reviewed before design work by breaking it with concrete
cases at the worst corner. This table keeps each finding, its fix and the bench,
test or run that shows the fault gone. Rows R1 to R10 come from the first review
of the plan, rows S1 and S2 from a second reading of it, rows V1 to V9 from the
review of the first landed design, rows C1 to C5 from the review of the
changed CM control, which read only the specification and the changed plan
before the change was built, rows W1 to W9 from the review of the landed
specification, row M1 from the mismatch run of the bias flag, row H1 from the SHA output
CM at the hot crossings, rows B1 to B4 from the review of the lowered BIASOK
trip, rows Q1 to Q6 from the review of the sequencer's six-period BIASOK
count, and row R1 from the SHA output CM after a power-down release. Both
reviews read only the specification and the changed plan before the change
landed. A run named in the
last column is one that the project makes itself; where it is not yet built or
not yet met, the column says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss (3.0 V, -40 C) the PMOS pair works only up to an input CM of about
       1.4 V, so the MDAC and every residue hold run on the NMOS pair alone
       while the bias current falls to about 0.6 of tt.
     - critical
     - The OTA meets its figures on one pair at ss. A current switch (gate on
       the ladder's 1.375 V tap) moves the whole input tail between the pairs,
       and each PMOS pair has its body on its source.
     - ``mdac_settle`` at every corner with the bias generator's own current
       (18.7 to 33.1 ns); ``make sweep-gm`` (gm and tail Vds against input CM
       at ss, tt and ff, recorded in ``doc/ota_gm_sweep.rst``), where gm stays
       above 0.95 mS but spans -25 to +27 percent of its median at ff, wider
       than the +-20 percent aim.
   * - R2
     - Small input devices give 4.4 to 4.6 mV offset sigma with the folding
       devices.
     - critical
     - Input pairs of 60 um2 (NMOS) and 90 um2 (PMOS) per device; the
       CMFB-controlled sinks are 80 by 2 um.
     - ``ota_offset`` at vicm 0.5, 1.5 and 2.5 V, 30 fixed-seed samples: 3.14,
       1.88 and 2.11 mV, so the row is still open at 0.5 V
       (``signoff/pending``).
   * - R3
     - Without an output reset the SHA rails in phi1 and leaves 2.4 to 7 mV at
       the MDAC's sampling edge at 45% duty.
     - critical
     - The SHA shorts its outputs while it samples, as the MDAC does.
     - ``sha_cm`` prints ``hold_err_mv`` at the MDAC's sampling edge with a
       55% high clock (45% hold): 0.2 to 2.3 mV at tt and ss and 5 to 9 mV at
       ff, above the 1 mV budget at the high input CM and at ff; ``adc_dc``
       near full scale, which misses at ff (``signoff/pending``).
   * - R4
     - Two-pole settling at 45 degrees misses the 70 ns budget.
     - major
     - Differential margin of 65 degrees or more is a design target in both
       configurations.
     - ``sha_loop`` and ``mdac_loop`` print ``dm_pm_deg`` at every corner beside
       ``mdac_settle``.
   * - R5
     - Enables launched on their own phase edge can overlap phases in period 1
       at ss with VDDD 1.62 V.
     - major
     - Enables are launched half a period ahead and latched in ``swdrv`` during
       the opposite phase.
     - ``enables`` through ``make crossings`` (``doc/crossings.rst``, commit
       53c873e, extracted OTA): at ss, -40 C, VDDA 3.6 V and VDDD 1.62 V every
       enable reaches its latch 101.2 ns before the latch closes, and the input
       and residue switches never conduct together; the other five crossings
       give 101.1 to 102.8 ns.
   * - R6
     - After a hold at vicm 0.5 V the SHA capacitors carry CM charge that kicks
       the MDAC's output CM by 0.4 V in period 1.
     - major
     - Both plates of the SHA capacitors are tied to VCM for the first 5 ns of
       every phi1 (``p1x``) before the residue switch closes.
     - ``sha_cm`` residue holds after each extreme-CM hold; ``adc_dc`` at vicm
       0.5 and 2.5 V.
   * - R7
     - The CM loop is compensated by the load, which drops to 0.1 to 0.15 pF in
       reset, leaving 11 to 16 degrees.
     - major
     - Each OTA output carries a 0.6 pF capacitor, the CMFB pair is degenerated
       so its transconductance is set by a resistor, and a slow trim loop of
       its own (about 3 MHz) holds the DC accuracy. The reset margins are 49
       to 52 degrees.
     - ``sha_loop`` and ``mdac_loop`` report the reset configuration in
       ``cm_reset_pm_deg`` and take it into ``cm_pm_deg``.
   * - R8
     - Wake-up was open loop, so a late VDDA gives false valid codes.
     - major
     - BIASOK once the core current has passed the flag's trip; the
       sequencer waits for it and for eight periods after release; the PD
       level shifter powers up asserted.
     - ``wake`` second case (VDDA removed, released, ramped back 1 us later)
       counted in ``bad_codes``.
   * - R9
     - The CM margin's worst point lies between the 0.5 V ``at`` points.
     - major
     - Each ``at`` point reports the lowest margin over a 25 mV sweep within
       +-0.25 V.
     - ``sha_loop`` and ``mdac_loop`` as defined.
   * - R10
     - About 470 conversions per CI run.
     - major
     - The transistor comparison is its own bench, supply power runs at tt
       only and power-down current has its own short bench.
     - The CPU time of one ``adc_dc`` run and of the CI run is recorded in the
       README.
   * - S1
     - ``sha_cm`` sampled only the five ``at`` points, which miss the handover
       between the input pairs (ADC input CM 1.55 to 1.65 V at ss), where the
       output CM error can peak.
     - major
     - ``sha_cm`` steps the input CM within +-0.25 V of each ``at`` point in
       50 mV steps, inside 0.5 to 2.5 V, and reports the worst error. The
       steps from the 1.5 V and 2.0 V points fall on 1.55, 1.60 and 1.65 V;
       25 mV steps would double the bench's CPU time and that of its fault.
     - ``sha_cm`` as defined.
   * - S2
     - The tail switch forms a second CM loop (output CM, capacitors, input CM,
       tail split, folding currents) that a break at the CMFB output leaves
       closed. At the handover this loop is about four times stronger than the
       CMFB, and the return ratio at the CMFB break runs near -1 over a decade.
     - major
     - The loop benches also break the CM loop at the OTA outputs, ahead of the
       CMFB sensing and the feedback capacitors, and ``cm_pm_deg`` is the lower
       margin of the two breaks. The CMFB transconductance was raised against
       the steering path so that the CMFB break keeps its margin.
     - ``sha_loop`` and ``mdac_loop`` print ``cm_cmfb_pm_deg`` and
       ``cm_out_pm_deg``.
   * - V1
     - ``sha_cm`` read its first hold 0.3 us into a transient that started from
       the operating point, before the CM loops had settled. At tt, vicm
       2.5 V, the output CM was -52 mV just before the sample and still
       drifting.
     - major
     - ``sha_cm`` runs back-to-back conversions with the phases and enables
       of a conversion in one transient. A 2 us warm-up conversion is not
       judged; then the input CM steps through the points within +-0.25 V of
       the ``at`` value in 50 mV steps, one per conversion, and all nine holds
       of each are read. The 0.5 and 2.5 V points add a jump to the other end
       of the range and back, judged like the other conversions of their run.
       ``hold_err_mv`` averages the input over 10 ns ahead of the sample
       (``doc/failures/sha-cm-warm-up.rst``).
     - ``sha_cm`` with the decks of commit 33ead44: 48.3, 45.1, 42.7, 28.9
       and 47.9 mV at tt for the 0.5 to 2.5 V points (the 2.5 V run's worst is
       its jump to 0.5 V), 36.2 mV at the 1.5 V point at ss and 90.7 mV at the
       2.5 V point at ff, in 2.2 to 3.5 CPU-minutes a run. The row is still
       open (``signoff/pending``).
   * - V2
     - At ff, vicm 2.5 V, the output CM was +256 mV at the start of the input
       hold and +108 mV at its end. The detector's feed-forward missed the
       sinks by about 30 uA and the 0.3 mS CMFB turned that into 100 mV.
     - critical
     - The folding sources are half fixed and half steered by a copy of the
       tail switch's current, so the sinks swing over half the old range. Each
       detector current reaches the CMFB tail through one mirror. The CMFB
       degeneration drops from 45 to 15 kohm in hold, where the CM load is
       about three times the reset load, with half-size dummies on its
       switches (33 and 9 kohm since
       ``doc/failures/sha-cm-hot-input-hold.rst``). The trim loop acts through a pair of its own
       (``doc/failures/cm-feedforward-miss.rst``).
     - ``make cm-dc`` at commit aedcdad: 7.2, 12.1 and 16.4 mV at ss, tt and
       ff against 24 mV; at commit 24d96ef (``doc/ota_cm_dc.rst``) -2.8, -5.0
       and -3.3 mV; also the row
       ``cm_feedforward_error`` of ``signoff/ota.toml``. ``sha_cm`` at ff,
       2.5 V point (2.25 to 2.5 V and the jump): 24.3 mV, and 24.3 mV at worst
       over every point and corner (full ``signoff run`` at commit c9e0217).
       With the extracted core (full runs at commit e78fb64):
       ``cm_feedforward_error`` 13.0, 5.7 and 19.9 mV at tt, ss and ff, and
       ``sha_cm`` 27.6 mV at worst (tt, 2.5 V point), 13.3 mV at ss and
       26.9 mV at ff.
   * - V3
     - The OTA's DC gain in hold fell to 52 to 54 dB at ff, which gave 5 to
       9 mV of hold error and 3 to 4 LSB on ``convert_corners``.
     - critical
     - The cascode branch now carries I_T/2 at every input CM and the sinks at
       most I_T, so the NMOS cascodes are 240 by 3 um and the sinks 150 by
       2.5 um. A wider cascode-bias diode splits the headroom at a 1.0 V output
       between sink and cascode (``doc/failures/ff-full-scale-gain.rst``).
     - ``ota_gain`` (rows ``ota_dc_gain`` and the stretch row
       ``ota_dc_gain_full_scale`` of ``signoff/ota.toml``, commit aedcdad):
       72.9 dB or more at rest at every corner; with a full-scale output
       62.6 dB at ff and an input CM of 0.5 V, 69.9 dB or more elsewhere.
       ``adc_dc`` at ff: codes 499, 12, 320 and 191 at every vicm, 0 LSB;
       ``sha_cm`` hold error at the +-0.95 V levels 2.15 mV at worst, at ff
       (full run at commit c9e0217). With the extracted core (commit
       e78fb64): 73.3 dB or more at rest, 63.0 dB at full scale at ff and
       0.5 V; ``convert_corners`` 1 LSB at ff (vicm 2.5 V) and 0 LSB at tt
       and ss; ``sha_cm`` hold error 2.0 mV at worst, at ff.
   * - V4
     - ``ota_offset_sigma`` was 3.14 mV at vicm 0.5 V, where the 80 by 2 um
       sinks carried 450 uA.
     - major
     - The sinks carry at most 300 uA at tt now, and are 150 by 2.5 um
       (375 um2).
     - ``signoff sim signoff/ota.toml ota_offset`` on the schematic (commit
       c9e0217): 2.30, 1.44 and 1.67 mV at vicm 0.5, 1.5 and 2.5 V, under the
       2.45 mV that the drawn core must start from. On the extracted core
       (``signoff run signoff/ota.toml`` at commit e78fb64): 2.28, 1.49 and
       1.87 mV; the row is met.
   * - V5
     - A CI run took 213 CPU-minutes. An ``adc_dc`` run took twice the
       timepoints per simulated microsecond of ``sha_cm``, and the detector
       fault reran the 15 runs of ``sha_cm``.
     - critical
     - ``.option xtrtol=7 klu`` in the converter's harness restores the trtol
       that XSPICE devices cut to 1, and the transient benches print at 5 ns
       instead of 1 ns. The fault is aimed at ``sha_output_cm_ends``, a row of
       the project's own on the short bench ``sha_cm_ends`` (0.5 V, then a jump
       to 2.5 V, after the warm-up).
     - ``doc/simulation_cost.rst`` (e385ff1 against 7a7dda5, at tt):
       ``adc_dc`` 6.7 to 2.2 CPU-minutes a run with the same codes, ``wake``
       9.0 to 3.0 with the same first code, ``power`` 5.3 to 1.8 with 8.10 mW
       both times. ``sha_cm_ends`` (commit 33ead44) takes 0.8 CPU-minutes at
       tt and 1.1 at ss. With the extracted OTA (full run at commit e78fb64)
       the sign-off of ``signoff/adc.toml`` takes 140 CPU-minutes, the longest
       run 4.3 (``sha_cm``), and the detector fault, planted in the schematic
       and the layout script alike, is caught on ``sha_output_cm_ends`` in
       91 s.
   * - V6
     - ``pd`` reported 8.4 to 12.4 uA of VDDA current in power-down with CLK
       running, from an unknown source.
     - minor
     - ``pd`` stops CLK after 2 us and prints ``ipd_stopped_ua`` beside
       ``ipd_ua``. Branch currents show the comparators' latches, the clock
       level shifter, clkgen's input buffer and the reference decoder switching
       with CLK (``doc/powerdown_current.rst``).
     - ``pd`` at tt: 9.9 uA with CLK running and 0.002 uA with CLK stopped;
       8.3 and 0.001 uA at ss, 12.2 and 0.063 uA at ff.
   * - V7
     - ``comp_check``, ``lvlshift_delay``, ``clkgen_check`` and
       ``swdrv_check`` were run by hand only.
     - minor
     - ``make cell-checks`` runs the four benches at tt, ss and ff and writes
       their figures and failures to ``doc/cell_checks.rst`` with the commit.
     - ``make cell-checks`` at commit b94890e: all four benches passed at every
       corner (``doc/cell_checks.rst``).
   * - V8
     - ``make setup convert`` printed nothing for over seven minutes.
     - minor
     - The d_cosim wrapper prints each code and the simulated time every
       microsecond into the run's log, and ``make convert`` follows that log
       and prints the CPU and wall time at the end.
     - ``make setup convert`` in a fresh clone of commit 33482d8 with an empty
       HOME: codes 499, 12, 320 and 191, each printed as it came, in 2.4
       CPU-minutes and 2.5 minutes of wall time with other runs on the
       machine; the README gives the expected time.
   * - V9
     - The planned model fault, one MDAC feedback capacitor 2% small on one
       side, leaves the SNDR near 53 dB by a numpy model of the algorithm, so
       it would never fail the 49 dB row.
     - major
     - The fault was sized from the model before it was planted: one
       feedback capacitor drawn w=14.66 for 15.66
       (``tests/faults/mdac_feedback_cap.patch``), which the model bench's fit
       reads as a residue gain of 2.034.
     - The fault's entry in ``signoff/adc.toml`` (fails ``model_sndr``). A
       ``signoff sim`` of the model bench at tt with the patch applied to a
       scratch copy of commit e68a1ba gave 46.0 dB, and the fault's rerun in
       the CI run of commit 5616307 gave 45.9 to 46.9 dB over the corners.

   * - C1
     - At ff and an OTA input CM of 0.5 V, one output at 1.0 V leaves the sink
       (540 uA) and the NMOS cascode 1.0 V. With the sizes first planned the
       stack needed 0.95 to 1.34 V, and the gain on that side fell to about
       47 dB.
     - critical
     - Sinks of W/L 60 (150 by 2.5 um) and cascodes of 240 by 3 um, and the
       gain is checked with the outputs at 1.0 and 2.0 V as well as at rest.
     - ``ota_gain`` as in V3: the full-scale gain at ff and 0.5 V stays at
       62.6 dB, short of the 69 dB aim; the stretch row prints it.
   * - C2
     - With the CM transconductance switched, a trim correction applied
       through the CMFB pair's reference gate gives different currents in
       reset and in hold, so one trim value cannot null both. The hold error
       grows to about 0.4 times the untrimmed miss over the reset
       transconductance, 7 to 18 mV at ff.
     - major
     - The trim loop drives a separate, degenerated pair on the same loads,
       whose correction current is the same in both phases
       (``doc/failures/trim-pair-margin.rst``).
     - ``sha_cm`` at ff: the residue holds sit at +5 to +6 mV through the hold
       and read -3 to -5 mV at the MDAC's sampling edge, where the
       comparators latch and kick the SHA's outputs.
   * - C3
     - A steered source with a full-size reference branch adds I_Tn to the
       supply current at an input CM of 1.5 V, about 2 mW for the two OTAs,
       past the power budget's margin.
     - major
     - The reference branch carries a quarter of I_Tn and each steered source
       mirrors it two to one.
     - ``power`` at tt: 8.17 mW (full run at commit c9e0217), against 8.10 mW
       before the change.
   * - C4
     - Longer NMOS cascodes lower the fold node's pole on the PMOS-pair side,
       which could take the differential margin in the SHA's input hold below
       the 65 degree target.
     - minor
     - None needed: the margin was measured before the lengths were fixed.
     - ``sha_loop`` and ``mdac_loop`` (full run at commit c9e0217): differential
       margins 75.2 degrees or more in the SHA and 76.5 in the MDAC; CM margins
       60.7 and 56.3 degrees or more with both breaks, hold and reset.
   * - C5
     - In hold the sense node and the summing nodes see only capacitors and
       gates, so an operating point of a hold-phase ac bench has no DC
       solution for them.
     - minor
     - None needed: the loop benches already give those nodes 1 Gohm to the
       outputs and 1 GH to their DC feedback, which act below 2 kHz.
     - ``sha_loop`` and ``mdac_loop`` as defined.
   * - W1
     - The comparators reset when CLK falls and the reference decoder read
       their live outputs, so their reset state (d = -1) swung the MDAC's
       reference 0.2 to 0.5 ns from the SHA's residue sampling edge (p1e).
     - critical
     - The decoder holds each comparator level in a latch that is transparent
       only while amp is low (``doc/failures/reference-select-race.rst``). A
       planted fault (``tests/faults/refdec_live_decode.patch``) decodes the
       live levels again.
     - ``latch_edge`` and its row ``select_margin`` (at least 1 ns) at every
       corner: 2.34, 2.48 and 2.32 ns at tt, ss and ff against 0.15, 0.17
       and 0.10 ns before (``signoff sim`` at commit 4249799), 1.69 ns or
       more at the six crossings, and 0.09, 0.14 and 0.06 ns with the fault.
   * - W2
     - cm_feedforward_error at ff spans 6.9 to 31.4 mV over 20 fixed-seed
       samples, and the comparators' latch edge moves the SHA output CM
       before the MDAC samples it.
     - critical
     - The comparators' latch inputs went to 3 by 1 um and their input
       devices to 4 by 1 um (``doc/failures/comparator-kick.rst``). A
       detector sized for matching held the samples but slowed the first
       hold after a CM jump past the specification's 30 mV, so it was not
       taken (``doc/attempts.rst``). Drawing the levels took the summing
       nodes' and reset couplings' estimates out of the CM path (W6).
     - ``latch_edge`` and its row ``comp_kick`` (half the 2.72 mV read at ff
       before): 0.52, 0.51 and 0.84 mV at tt, ss and ff, and
       ``sha_output_cm_margin`` (24 mV): 7.66, 11.99 and 12.39 mV (the CI
       run of commit 2dff525). ``make
       cm-mismatch`` at commit c487b64: every one of 40 samples within 30 mV,
       22.47 mV at worst; at commit 24d96ef 28.78 mV at worst
       (``doc/sha_cm_mismatch.rst``).
       ``cm_feedforward_error_mismatch``: 2 of 40 samples over 24 mV, up to
       28.08 mV, at commit 7370538; every sample within 18.33 mV in the CI
       run of commit 24d96ef.
   * - W3
     - At ff, 105 C, VDDA 3.0 V and an OTA input CM of 0.5 V the full-scale
       gain is 49.9 dB; no bench converted closer to full scale than
       +-0.95 V.
     - major
     - ``ota_dc_gain_full_scale`` gates at tt, ss and ff, and ``adc_dc``
       converts +0.9893 and -0.9912 V, the middles of codes 509 and 2. The
       PMOS cascodes are 600 by 3 um and the NMOS cascodes 480 by 3 um, on
       the res_high_po bias (``doc/failures/ff-full-scale-gain.rst``).
     - ``ota_gain`` in ``signoff/ota.toml`` at commit 7370538: 76.92, 78.65
       and 69.54 dB at tt, ss and ff. ``make crossings`` at commit c487b64:
       67.15 dB at ff_hot_low, and 67.24 dB at commit 667a228, in
       ``signoff/pending``. ``adc_dc`` in the CI
       run of commit 2dff525: codes 509 and 2 at tt and ss at every input CM,
       509 and 3 at ff (1 LSB, the limit).
   * - W4
     - The crossings ran one short bench per block, never the converter's
       benches.
     - major
     - ``make crossings`` also runs ``sha_cm_ends``, ``sha_loop``,
       ``mdac_loop``, ``mdac_settle``, ``latch_edge``, ``adc_dc`` and
       ``wake`` at the six crossings, nominal only.
     - ``make crossings`` at commit 667a228 with the drawn blocks
       (``doc/crossings.rst``), which also runs ``sha_cm``, ``ota_cm_dc``
       and ``wake`` at all twelve crossings of VDDA and temperature: every
       row of the benches run met wherever it ran but
       ``ota_dc_gain_full_scale`` at ff_hot_low (67.24 dB, listed in
       ``signoff/pending``). ``sha_output_cm`` 21.76 mV at worst (ss_hot),
       the CM loop margins 55.9 degrees (SHA) and 51.9 degrees (MDAC) at
       worst (ff_cold).
   * - W5
     - A fresh-clone CI took 230 CPU-minutes, past a 2-core machine's 120
       minutes.
     - critical
     - ``sha_cm`` steps 125 mV within each point's window, the comparator
       sweep of the model bench 5 mV, the loop benches save only what they
       measure, and ``wake`` runs 12.9 us (``doc/simulation_cost.rst``).
     - The CI run of commit 2dff525, with every drawn block and the
       reference source: 167.1 CPU-minutes and 27.9 minutes of wall time on
       eight cores, the longest simulation 3.6 CPU-minutes. The CI run of
       commit 24d96ef, after two OTA resizes and the bias and wake-up rows:
       210.3 CPU-minutes, about 105 minutes on two cores, the longest
       simulation 5.2 CPU-minutes, over the 170 set for CI
       (``doc/simulation_cost.rst``).
   * - W6
     - Only the OTA core was drawn. The capacitor networks, their switches,
       the summing nodes and the comparators ran on estimated wire loads,
       equal on both sides, while drawing the core had shown about 2 mV of
       hold error per fF of summing-node imbalance.
     - major
     - The SHA and the MDAC are drawn as whole levels around the drawn core,
       their Cs and Cf as unit capacitors in common centroid with dummies and
       their summing nodes shielded and equal within 0.1 fF, and the
       comparator as a leaf with its preamp pair in common centroid
       (``doc/layout.rst``). Each has its own configuration with DRC, LVS,
       extraction and a row of its own, and the converter's benches simulate
       the extracted levels and comparators. The MDAC capacitor fault is
       planted in the level's script and network cell.
     - ``signoff run`` of ``signoff/sha.toml``, ``mdac.toml`` and
       ``comp.toml``: ``sha_hold_error`` 0.140, 0.109 and 0.033 mV,
       ``mdac_gain_error`` 0.043, 0.031 and 0.047% at tt, ss and ff,
       ``comp_decision_time`` 1.47 to 1.61 ns and the offset sigmas 11.5 and
       13.0 mV (commit 2199f20, and the same in the CI run of commit 2dff525).
       The CI run of commit 2dff525: every row of ``signoff/adc.toml`` met
       with the drawn blocks, and every fault caught, the MDAC capacitor
       fault included.
   * - W7
     - VREFP, VREFN and VCM came from ideal sources through 50 ohm, while the
       MDAC draws charge from them in every amplify phase, and the datasheet
       stated no source.
     - major
     - The datasheet states a source of at most 10 ohm, decoupling at the
       package pin with the product at most 0.1 us (10 nF), a bond wire of
       2 nH and 0.2 ohm and no on-chip decoupling, and every converter bench
       drives the pins so (``benches/refsource.inc``). With 100 nF the pins
       recovered too slowly after VDDA returned
       (``doc/failures/reference-recovery.rst``).
     - The CI run of commit 2dff525 (10 nF): ``adc_dc`` 0, 0 and 1 LSB,
       ``mdac_settle`` 28.8, 37.1 and 22.4 ns and no false code in ``wake``
       at tt, ss and ff. With 100 nF (``signoff run`` at commit d844ab9)
       ``wake`` gave one false code at each corner.
       ``benches/ref_charge.py`` on ``adc_dc`` at tt: VREFP - VREFN 0.25 to
       0.28 mV low at the sampling edges.
   * - W9
     - The stretch row ``sha_output_cm_tight`` was missed and not listed,
       the datasheet's hold-error row had a cell too many, and
       ``doc/ota_cm_dc.rst`` was from an older commit.
     - minor
     - Every unmet figure, stretch rows and records outside CI too, stands in
       ``signoff/pending``; the row has five cells; ``make cm-dc`` draws no
       mismatch samples and was run again.
     - ``signoff/pending``; ``doc/ota_cm_dc.rst`` from ``make cm-dc``, now at
       commit 24d96ef.
   * - M1
     - With mismatch, BIASOK stayed low at the final bias current in 11, 13
       and 4 of 40 samples at tt, ss and ff, so a part never converted.
     - critical
     - Flag trip lowered to about 45% (``doc/failures/bias-flag-mismatch.rst``).
     - ``bias_flag_mismatch`` and ``bias_flag_margin``, 40 samples at tt, ss
       and ff.
   * - B1
     - VDDA ramping slowly (100 us) after PD release: the core follows VDDA
       without overshoot, so BIASOK rises at its static trip with VDDA near
       2 V, and the first conversions run on a supply the OTA cannot swing
       in. A 90% trip failed the same way about 0.13 V higher.
     - major
     - No VDDA monitor is added, because it would be a new block. The
       datasheet requires PD high until VDDA and VDDD are within their
       ranges, and says that only a 0.2 us VDDA ramp after release was
       simulated.
     - The datasheet's power-up rule; no bench.
   * - B2
     - When VDDA arrives late, the conversion starts two periods after
       BIASOK. If BIASOK meant only 35 to 58% of the core current, the first
       sample could come before the bias settles.
     - major
     - None needed. In a start from zero BIASOK rises only after the core
       current has overshot its final value, and the first sample follows
       it by at least 0.6 us.
     - ``biasok_start_mismatch``: 107.9 to 112.2% of the final current when
       BIASOK rises, 20 samples each at tt, ss and ff (``signoff sim`` at
       commit 4cb6bf2); ``wake``'s
       VDDA-late case with no false code.
   * - B3
     - VDDD coming up with PD held low never resets the sequencer, whose
       flip-flops may start in a state that converts before the bias runs.
     - major
     - Not changed in the sequencer. The datasheet requires PD high while
       VDDD comes up.
     - The datasheet's power-up rule; the reset test and the logic bench
       start from an asserted PD.
   * - B4
     - VDDA dipping while the converter runs: no response of the sequencer
       to BIASOK falling is defined, and a dip that leaves the core above
       the trip keeps VALID coming.
     - minor
     - A dip below 3.0 V is outside the specified supply range, and the
       datasheet says that codes are not defined there.
     - The datasheet's supply text; no bench.
   * - H1
     - At ss, 105 C, VDDA 3.0 V the SHA's hold of the sampled input read
       41.7 mV at an ADC input CM of 2.125 V with a -0.985 V input.
     - critical
     - OTA resized (``doc/failures/sha-cm-hot-input-hold.rst``).
     - ``sha_cm`` at every crossing (``make crossings`` at commit 667a228):
       21.76 mV at worst, at ss_hot.
   * - Q1
     - The bias row allows a start of 1.5 us, and with six periods of BIASOK
       high a flag at 1.5 us after release gives the first code at 5.1 us.
     - major
     - BIASOK must rise within 0.6 us of the release or supply ramp, so that
       the release count sets the start.
     - ``biasok_time`` at tt, ss and ff and ``biasok_time_mismatch`` with 20
       samples each: 0.306 to 0.456 us and 0.288 to 0.505 us
       (``signoff sim`` at commit b7c069d).
   * - Q2
     - The VDDA-late case of ``wake`` would miss 5 us if its first code were
       timed from the release.
     - major
     - None needed. ``wake_first_code`` is taken from the first case alone,
       and the second case counts false codes only.
     - ``wake`` as defined (``benches/conversions.py``).
   * - Q3
     - A VDDA ramp slower than about 0.2 us from the flag's trip level to
       3.0 V gives codes taken below 3.0 V.
     - major
     - As B1: the datasheet's power-up rule, no VDDA monitor.
     - The datasheet's power-up rule; no bench.
   * - Q4
     - With PD falling within 60 to 100 ns before an edge, BIASOK rather
       than the release count sets the start, one period later.
     - minor
     - None needed. The start is the seventh edge after the one that first
       samples BIASOK high, at least 1.4 us after the flag, and the first
       code then comes at most one period later than 4.05 us.
     - The logic bench's edge-by-edge reference, with BIASOK late by 1.1
       and 2.53 us.
   * - Q5
     - A BIASOK low pulse shorter than one period, between two edges, is
       never sampled, so the conversion goes on.
     - minor
     - Not changed. The sequencer samples BIASOK on the clock, as before.
     - No bench.
   * - Q6
     - A BIASOK fall in the last two periods reaches the sequencer after the
       code has been published.
     - minor
     - Not changed. The synchroniser's two periods of latency are as
       before.
     - The logic bench's BIASOK fall in period 4.
   * - R1
     - After a PD release at ss the SHA output CM returned within 30 mV only
       2.05 us later, one period before the first sample.
     - major
     - Cascode bias branches and trim integrator tails at four times the
       current (``doc/failures/release-cm-recovery.rst``).
     - ``wake_first_cm`` and ``wake_cm_recovery`` at tt, ss and ff, with
       mismatch samples: 9.9 mV and 1.05 us at worst (CI run of commit
       24d96ef); ``wake`` at every crossing: 11.3 mV and 1.25 us
       (``make crossings`` at commit 667a228).
