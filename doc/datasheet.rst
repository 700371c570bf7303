adc9 datasheet
==============

adc9 is a 9-bit, 500 kS/s cyclic (algorithmic) ADC hard macro for SKY130. A
flip-around sample-and-hold amplifier (SHA) takes a differential input of
2 V peak-to-peak full scale at any common mode from 0.5 V to 2.5 V and hands it
on at a common mode of VCM. A flip-around residue MDAC and two comparators then
resolve nine 1.5-bit decisions, one per clock period, while the SHA and the
MDAC pass the residue back and forth. The sequencer adds the decisions with
redundant signed-digit (RSD) correction.

Both amplifiers use one folded-cascode OTA with NMOS and PMOS input pairs. A
current switch moves the whole input tail to the pair that can work at the
present input CM, and a copy of the switched current steers half of each
folding source, so the cascode branches carry the same current at every input
CM and the sinks only need to follow the PMOS pair's share. An input
common-mode detector, a 2/15 replica of the input stage with one pair that
conducts at low CM and one that conducts at high CM, steers the tail current of
the CMFB amplifier through one mirror each, so the CMFB does not have to
produce an error to follow the folding currents as the tail moves (the
technique of "A 9-bit ADC with a Wide-Range Sample-and-Hold Amplifier",
section II.1). The CMFB senses a capacitively averaged output that is
refreshed from the shorted outputs in every reset phase. Its transconductance
is three times higher while the amplifier holds or amplifies, where the
common-mode load is about three times the reset load, and a slow integrating
trim loop acting through a pair of its own holds its DC accuracy in both
phases. ``doc/ota_cm_dc.rst`` gives the feed-forward's accuracy against input
CM.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.62 to 1.98 V
     - logic supply
   * - VSS
     - ground
     - 0 V
     - one ground for both supplies
   * - INP, INN
     - input
     - 0 to VDDA
     - input, full scale +-1.0 V differential, common mode 0.5 to 2.5 V
   * - VREFP, VREFN, VCM
     - input
     - 2.0, 1.0, 1.5 V
     - references
   * - CLK
     - input
     - VDDD
     - 5 MHz, 50 +-5% duty cycle, ten periods per conversion
   * - PD
     - input
     - VDDD
     - power-down, active high, asynchronous
   * - D[8:0]
     - output
     - VDDD
     - code, offset binary
   * - VALID
     - output
     - VDDD
     - high for one clock period while D holds a new code

Every figure of this datasheet holds for INP and INN driven from a source of
100 ohm per pin. The SHA samples 0.5 pF per pin in phi1 of period 0, so the
pins need a low-impedance source such as an amplifier. A high-impedance
source such as a resistive divider cannot settle in that phase.

Reference pins
--------------

VREFP, VREFN and VCM have no buffer in the macro. VREFP and VREFN feed the
comparators' threshold ladder (about 12.5 uA at tt) and the MDAC's reference
switches, which take charge from them in every amplify phase, depending on
the decision. VCM takes back the charge that the input's common mode leaves
on the SHA's capacitors. Each pin needs a source that meets the table; the
converter's benches drive every pin so (``benches/refsource.inc``), with no
decoupling on chip.

.. list-table::
   :header-rows: 1

   * - Requirement
     - Value
   * - Source output impedance, DC to 1 MHz
     - at most 10 ohm
   * - Decoupling at the package pin
     - 10 nF or less with 10 ohm; the product of impedance and decoupling at
       most 0.1 us
   * - Bond wire and package, per pin
     - up to 2 nH and 0.2 ohm
   * - On-chip decoupling
     - none needed

The decoupling is bounded from above because the macro's devices pull a
driven pin down while VDDA is absent (VREFP to 1.74 V and VCM to 1.26 V
through 10 ohm at tt, about 25 mA from each source), and the pin must recover
before the first conversion after VDDA returns
(``doc/failures/reference-recovery.rst``). Keep the pins undriven while VDDA
is absent where the chip allows it.

Figures from ``python3 benches/ref_charge.py`` on the ``adc_dc`` run at tt and
an input CM of 0.5 V (the circuit of commit 70408b7, 50 sampling
edges):

.. list-table::
   :header-rows: 1

   * - Pin
     - Steady current
     - Largest switched charge in a period
     - Error at the sampling edges
   * - VREFP
     - 12.48 uA out of the source
     - +0.288 pC
     - -0.140 to -0.113 mV
   * - VREFN
     - 12.53 uA into the source
     - -0.277 pC
     - +0.120 to +0.152 mV
   * - VCM
     - 0.11 uA
     - -2.712 pC
     - -0.046 to +0.073 mV

VREFP - VREFN is 0.252 to 0.277 mV low at the sampling edges, 0.07 LSB, most
of it the ladder's current through the 10.2 ohm of source and wire.

Transfer and timing
-------------------

With Vref = VREFP - VREFN = 1.0 V and Vd = INP - INN, the code is
D = clamp(floor(256 (1 + Vd/Vref) + 1/4), 0, 511), so 1 LSB is 3.906 mV.
An input beyond full scale gives code 0 or 511 and does not disturb the next
conversion.

A conversion takes ten periods of CLK. The phase phi1 follows the rising edge
and phi2 the falling edge, with a non-overlap gap of about 3 ns between them.

.. list-table::
   :header-rows: 1

   * - Period
     - phi1 (CLK high)
     - phi2 (CLK low)
   * - 0
     - SHA samples INP, INN
     - SHA holds, MDAC samples
   * - 1 to 7
     - MDAC amplifies the residue, SHA samples it
     - SHA holds, MDAC samples
   * - 8
     - MDAC amplifies, SHA samples
     - SHA holds
   * - 9
     - idle
     - idle

The comparators decide at every rising edge on the value that the SHA holds,
and the sequencer adds the nine decisions. The MDAC's reference decoder holds
each decision from the comparators' latch edge until the amplify phase ends,
because the comparators reset at the falling edge while the SHA still samples
the residue. No reference select then moves within 2.5 ns of the SHA's
residue sampling edge at any corner (CI run of commit 2dff525), or within
1.8 ns at the crossings (``latch_edge``, ``make crossings`` at c487b64). The code of a conversion appears on
D at the rising edge that starts period 0 of the next one, 1.9 us after its
input was sampled, and VALID is high for that one period. Conversions follow
one another without a gap, so you read D on the falling edge of CLK while VALID
is high.

PD is asynchronous and active high. In power-down the bias is off, every
switch is open, D is zero and VALID is low. After PD falls, the bias generator
starts from zero. Its flag BIASOK has a static trip at about 45% of the final
core current (40 to 47% over tt, ss and ff), low enough that mismatch cannot
move it past the final current. In a start from zero the core current
overshoots, and BIASOK rises only once it has passed its final value, 0.36,
0.46 and 0.31 us after the release at tt, ss and ff (``bias_start`` at commit
4cb6bf2). The sequencer waits for ten clock periods after the release and for
BIASOK to have been high for two, then converts, so the first VALID comes
4.05 us after the release. With VDDA absent BIASOK stays low and no VALID is
given. PD may be asserted in any period, and a conversion cut short gives no
code.

Keep PD high while VDDD and VDDA come up, until both are within their
ranges. The sequencer has no reset but PD, and BIASOK watches the bias
current, not VDDA, so a release during a slow VDDA ramp can give codes taken
on too low a supply. A VDDA ramp after the release was simulated only as a
0.2 us ramp from zero. Codes are not defined while VDDA is below 3.0 V.

Electrical characteristics
--------------------------

Every figure is from the CI run of commit 2dff525 (``.ci/run`` in a fresh clone,
``signoff run`` with SIGNOFF PASS for ``signoff/adc.toml``, ``sha.toml``,
``mdac.toml`` and ``comp.toml``, and SIGNOFF OPEN for ``signoff/ota.toml`` on
one row of the project's own), worst over each row's conditions. The Source
column says what was simulated. Extracted means the whole converter, a level
or a block with the extracted netlists of the drawn OTA core, SHA and MDAC
levels and comparators, and the other blocks from their schematics. Model
means the real-number model fitted at that corner from such runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - Worst code error at four DC levels
     - +0.989, -0.991, +0.251, -0.253 V at vicm 0.5, 1.5, 2.5 V
     - 0 LSB
     - 0 LSB
     - 1 LSB
     - 1 LSB
     - extracted
   * - SNDR
     - 100.2 kHz, -0.5 dBFS, 4096 samples
     - 54.90 dB
     - 54.60 dB
     - 54.41 dB
     - 49 dB
     - model
   * - ENOB
     - as SNDR
     - 8.83 bit
     - 8.78 bit
     - 8.75 bit
     -
     - model
   * - DNL, INL
     - ramp of 16,384 conversions
     - 0.25, 0.32 LSB
     - 0.34, 0.40 LSB
     - 0.41, 0.45 LSB
     -
     - model
   * - DNL under mismatch
     - 10 fixed-seed samples at tt
     - 0.18 to 0.34 LSB
     -
     -
     - 0.5 LSB (stretch)
     - model
   * - Model against transistors
     - ten DC levels, four within 5 mV of +-Vref/4
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - model, extracted
   * - Input-referred noise
     - estimate, see Noise
     - 299 uV
     - 249 uV
     - 355 uV
     -
     - model
   * - SHA output CM error, every hold of back-to-back conversions
     - ADC input CM 0.5 to 2.5 V, 125 mV steps and a 0.5 to 2.5 V jump,
       with a +0.95 V differential input
     - 7.7 mV
     - 12.0 mV
     - 12.4 mV
     - 30 mV (24 mV own row)
     - extracted
   * - Reference select edge to the SHA's residue sampling edge
     - every amplify phase of a conversion
     - 2.57 ns
     - 2.69 ns
     - 2.52 ns
     - 1 ns (own row)
     - extracted
   * - Comparators' kick on the SHA output CM
     - from the CLK rise to the MDAC's sampling edge
     - 0.52 mV
     - 0.51 mV
     - 0.84 mV
     - 1.36 mV (own row)
     - extracted
   * - SHA hold error at the MDAC's sampling edge
     - 0.95 V input at input CM 2.5 V, 45% hold, against the hold settled
     - 0.140 mV
     - 0.110 mV
     - 0.033 mV
     - 1 mV (own row)
     - extracted level
   * - SHA held output against the sampled input
     - every hold of ``sha_cm``
     - 1.21 mV
     - 1.09 mV
     - 1.00 mV
     - reported
     - extracted
   * - MDAC settling to 1 mV
     - 2 V differential input step
     - 28.8 ns
     - 37.1 ns
     - 22.4 ns
     - 70 ns
     - extracted
   * - MDAC closed-loop gain error
     - residues of +-0.24 V, loaded by the SHA
     - 0.043%
     - 0.031%
     - 0.047%
     - 0.1% (own row)
     - extracted level
   * - CM loop phase margin, lower of two breaks
     - SHA, hold and reset
     - 64.1 deg
     - 63.6 deg
     - 64.1 deg
     - 45 deg
     - extracted
   * - CM loop phase margin, lower of two breaks
     - MDAC, amplify and reset
     - 61.4 deg
     - 60.4 deg
     - 61.4 deg
     - 45 deg
     - extracted
   * - Differential loop phase margin
     - SHA, hold
     - 66.7 deg
     - 67.5 deg
     - 66.6 deg
     - 45 deg
     - extracted
   * - Differential loop phase margin
     - MDAC, amplify
     - 69.9 deg
     - 70.9 deg
     - 69.4 deg
     - 45 deg
     - extracted
   * - OTA DC gain in hold, outputs at rest
     - OTA input CM 0.5 to 2.5 V
     - 79.0 dB
     - 79.9 dB
     - 75.6 dB
     - 69 dB (own row)
     - extracted core
   * - OTA DC gain in hold, outputs at 1.0 and 2.0 V
     - OTA input CM 0.5 to 2.5 V
     - 76.9 dB
     - 78.7 dB
     - 69.5 dB
     - 69 dB (own row)
     - extracted core
   * - CM feed-forward error in hold, DC
     - OTA input CM 0.5 to 2.5 V
     - 7.1 mV
     - 6.5 mV
     - 8.2 mV
     - 24 mV (own row)
     - extracted core
   * - CM feed-forward error, 20 fixed-seed samples
     - OTA input CM 0.5 to 2.5 V
     - 6.6 to 28.1 mV
     -
     - 6.8 to 28.0 mV
     - 24 mV (own row, not met)
     - extracted core
   * - OTA offset sigma, 30 samples
     - OTA input CM 0.5 / 1.5 / 2.5 V
     - 1.80 / 1.58 / 2.05 mV
     -
     -
     - 3 mV
     - extracted core
   * - Bias start from zero to 1%
     - supply ramp or PD release
     - 0.54 us
     - 0.60 us
     - 0.46 us
     - 1.5 us
     - schematic
   * - First valid code after PD release
     - bias from zero
     - 4.05 us
     - 4.05 us
     - 4.05 us
     - 5 us
     - extracted
   * - False valid codes
     - VDDA ramped 1 us after release
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Supply power at 500 kS/s
     - analog core and logic buffers
     - 7.92 mW
     -
     -
     - 14 mW
     - extracted
   * - Sequencer power at 5 MHz
     - routed layout, activity of the logic bench
     - 30 uW
     -
     -
     -
     - flow
   * - VDDA current in power-down
     - CLK running
     - 12.5 uA
     - 10.3 uA
     - 15.7 uA
     - reported
     - extracted
   * - VDDA current in power-down
     - CLK stopped (``doc/powerdown_current.rst``)
     - 0.003 uA
     - 0.002 uA
     - 0.066 uA
     - reported
     - extracted
   * - Comparator decision time
     - small overdrive
     - 1.47 ns
     - 1.54 ns
     - 1.61 ns
     - 2 ns (own row)
     - extracted
   * - Comparator offset sigma, 30 samples
     - high and low comparator
     - 11.5, 13.0 mV
     -
     -
     - 30 mV (own row)
     - extracted
   * - Area of the drawn blocks
     - bounding boxes (Layout)
     - OTA 105,190 um2, SHA 141,555 um2, MDAC 168,585 um2, comparator 18,712 um2
     -
     -
     - reported
     - layout


The supply power counts the analog core, the level shifters and the logic
output buffers on transistors. The sequencer runs as RTL in those benches, and
its own power is the OpenROAD estimate of the routed logic in the row below.

Sequencer
---------

The sequencer (``rtl/adc_seq.sv``) is synthesised to 168 cells of
``sky130_fd_sc_hd`` (2,133 um2 without fill and taps) by the kit's stock
OpenROAD flow, with the slow and fast corners repaired and timed with a 5%
derate (``doc/flow.rst``). In the same CI run the layout routes with no
violation, and the worst slack is 8.22 ns setup and 0.633 ns hold at the slow
corner, 9.38 ns and 0.155 ns at the fast one. Its self-checking testbench runs
it around the model and checks every code of a slow ramp, VALID, power-down in
each period, late and dropping BIASOK and over-range at both ends, with no
failure. The reset test in Icarus finds no unknown output.

Noise
-----

The noise figures are estimates, because ngspice has no periodic noise
analysis and its devices make no noise in a transient. For each corner the
model bench integrates the output noise of the SHA's OTA in its hold network
and of the MDAC's OTA in its amplify network with ``.noise`` from 1 kHz to
10 GHz, and adds kT/C of the sampling capacitors (``doc/model.rst``). The model
adds a sample of that noise to every hold and every residue.

.. list-table::
   :header-rows: 1

   * - Noise, volts rms
     - tt
     - ss
     - ff
   * - SHA hold, ``.noise``
     - 173 uV
     - 139 uV
     - 213 uV
   * - SHA hold with kT/C
     - 216 uV
     - 179 uV
     - 258 uV
   * - MDAC residue, ``.noise``
     - 221 uV
     - 179 uV
     - 268 uV
   * - MDAC residue with kT/C
     - 286 uV
     - 240 uV
     - 337 uV
   * - Input-referred
     - 299 uV
     - 249 uV
     - 355 uV

The input-referred figure is sigma_s^2 * 4/3 + sigma_m^2 / 3 under the root,
with sigma_s the SHA's and sigma_m the MDAC's noise, because each later hold
and residue is divided by a further gain of two. At ff it is above the
300 uV that the plan budgeted, and the SNDR is still 54.4 dB. The figures are
from the CI run of commit 2dff525, with the drawn levels' wiring on the OTAs.

Corners and crossings
---------------------

The rows hold at tt (3.3 V, 1.8 V, 27 C), ss (3.0 V, 1.62 V, -40 C, high
resistors and capacitors) and ff (3.6 V, 1.98 V, 105 C, low). ``make crossings``
runs each block's shortest bench and the converter's benches once at six
crossings of these ranges (``doc/crossings.rst``, commit c487b64, with the
drawn OTA, levels and comparators extracted). Every row that those benches
carry holds at the six crossings, except the OTA's full-scale gain below.
The record did not run ``sha_cm``, which steps the input CM across the whole
range, and the SHA output CM row fails at ss, 105 C and VDDA 3.0 V
(Limitations). Among the rows that were run, the closest are the SHA's output CM after the jump to
2.5 V (26.98 mV at ss, 105 C), the code error (1 LSB at ff, 105 C and VDDA
3.0 V at every input CM, and at ss, -40 C with VDDA 3.6 V at an input CM of
0.5 V), the CM feed-forward error (23.58 mV at ff, 105 C and VDDA 3.0 V) and
the MDAC's CM loop margin (57.1 deg at ff, -40 C). The MDAC settles in
33.1 ns at worst, the first code comes 4.05 us after release, the reference
selects keep 1.85 ns from the residue sampling edge, and the enables keep
their setup. The OTA's full-scale gain, a row of the project's own, reads
67.15 dB at ff, 105 C and VDDA 3.0 V and 73.7 dB or more at the other five.
The model was not run at the crossings.

Curves
------

The plots are generated by ``doc/plots/make_plots.py`` from the sign-off
folder of the CI run of commit 2dff525.

.. image:: plots/sha_output_cm.png

The SHA's output CM error at the MDAC's sampling edge, the worst of the nine
holds of the conversion at each ADC input common mode, after a warm-up
conversion. The comparators latch at the same edge, and their kickback adds
to the error read at that instant.

.. image:: plots/cm_loop_margin.png

The common-mode loop margins in hold, the lower of a break at the CMFB output
and a break at the OTA outputs, against the OTA input common mode.

.. image:: plots/model_spectrum.png

The model's output spectrum at ff, the corner of the lowest SNDR: a coherent
4096-point record of a 100.2 kHz sine at -0.5 dBFS.

.. image:: plots/model_linearity.png

DNL and INL of the model at ff, from a ramp of 16,384 conversions.

Layout
------

Four blocks are drawn from the kit's device generators by Magic Tcl scripts
in ``layout/`` (``make layout``), and the converter's benches simulate their
extracted netlists: the OTA core, the SHA and the MDAC as whole levels around
it (their capacitors, switches, summing nodes and outputs), and the
comparator, used twice. Each passes Magic's DRC and the kit's KLayout deck,
LVS and the extraction in its own configuration (``signoff/ota.toml``,
``sha.toml``, ``mdac.toml``, ``comp.toml``), and ``doc/layout.rst``
describes their matching, the wiring capacitance of their critical nets and
the nets still left between them.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - OTA core
     - 356.6 x 296.5 um
     - 105,190 um2
   * - SHA level, its OTA included
     - 479.3 x 295.3 um
     - 141,555 um2
   * - MDAC level, its OTA included
     - 570.9 x 295.3 um
     - 168,585 um2
   * - Comparator, one of two
     - 76.2 x 248.5 um
     - 18,712 um2

.. image:: plots/ota_layout.png

.. image:: plots/sha_layout.png

.. image:: plots/mdac_layout.png

.. image:: plots/comp_layout.png

The rest of the macro is not drawn. Its analog blocks (bias generator,
reference ladder, clock generator, switch drivers, reference decoder and
level shifters) hold about 2,250 um2 of gate area, which at the 7 to 14 times
their gate area that the drawn blocks take (the OTA 6.6, the comparator 14)
is about 16,000 to 32,000 um2. The sequencer is 2,133 um2 of standard cells,
about 4,300 um2 placed at half density. Each level places its network in the lower part of its right side, under its
wiring column, which leaves a corner of about 210 by 215 um free above the
MDAC's network (about 120 by 215 um above the SHA's). The floorplan below
places the two levels with the comparators between them, since the SHA's
output runs to the MDAC's input and to both comparators, and the undrawn
blocks in the MDAC level's free corner. Its estimated area, with a 10 um
margin all round, is about 1,222 by 315 um, 0.39 mm2. This is a sketch from
the drawn sizes, not a layout.

::

    +------------------------+--------+--------+---------------+----------+
    |                        |        |        |               | bias,    |
    |  SHA level             |  comp  |  comp  |  MDAC level   | ladder,  |
    |  479 x 295 um          |  high  |  low   |  571 x 295 um | clkgen,  |
    |  (OTA core, wiring     |  76 x  |  76 x  |  (OTA core,   | drivers, |
    |  column, network       |  249   |  249   |  wiring       | refdec,  |
    |  lower right)          |  um    |  um    |  column)      | logic    |
    |                        |        |        |               +----------+
    |                        |        |        |               | network  |
    +------------------------+--------+--------+---------------+----------+
      <--------------------------- about 1,202 um -------------------------->

Limitations
-----------

- At ff, 105 C and VDDA 3.0 V the OTA's full-scale gain is 67.15 dB, short
  of its 69 dB row, which it meets at tt, ss and ff. At ff the converter
  reads 3 for the level in the middle of code 2, 1 LSB off, at every input CM.
- At ss, 105 C and VDDA 3.0 V the SHA's output CM leaves the specification's
  30 mV in the hold of the sampled input for ADC input CM 2.0 to 2.375 V,
  so the SHA output CM row is not met at that crossing.
- With a +0.95 V differential input the SHA's output CM stays within the
  24 mV of the project's own row but not within the 10 mV stretch aim at ss
  and ff (12.0 and 12.4 mV). With a negative near-full-scale input the
  stretch aim is missed at tt, ss and ff.
- Under device mismatch BIASOK can stay low at the final bias current, and
  such a part then gives no code at all. The wake-up figures of this
  datasheet are without mismatch.
- Under mismatch the CM feed-forward error leaves 24 mV in 2 of 40
  fixed-seed samples at tt and ff (up to 28.1 mV). The SHA's output CM stays
  within 30 mV in every one of 20 samples at tt and ff
  (``doc/sha_cm_mismatch.rst``).
- The noise is an estimate from ``.noise`` and kT/C. The comparators' own noise
  and the latch offset are not in the model.
- The bias generator, ladder, clock generator, switch drivers, reference
  decoder and level shifters are simulated from their schematics with no
  wire load, and the nets between the drawn blocks carry estimated loads
  (``doc/layout.rst``).
