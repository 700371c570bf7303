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
residue sampling edge at any corner (CI run of commit 24d96ef), or within
1.87 ns at the crossings (``latch_edge``, ``make crossings`` at 667a228). The code of a conversion appears on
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
0.46 and 0.31 us after the release at tt, ss and ff (``bias_start`` in the CI
run of commit 24d96ef). The sequencer waits for ten clock periods after the
release and for BIASOK to have been high for six, then converts, so the first
VALID comes 4.05 us after the release. The amplifiers' CM loops bring the
SHA's output CM within 30 mV of VCM 1.05 us after the release at tt and ss and
0.65 us at ff, before the first sample, which comes 2.1 to 2.3 us after the
release by the phase of CLK, and the first conversion's holds stay within
9.9 mV (``wake``, same run). With VDDA absent BIASOK stays low and no VALID is
given; after VDDA returns the first sample comes about 1.5 us after BIASOK
rises. PD may be asserted in any period, and a conversion cut short gives no
code.

Keep PD high while VDDD and VDDA come up, until both are within their
ranges. The sequencer has no reset but PD, and BIASOK watches the bias
current, not VDDA, so a release during a slow VDDA ramp can give codes taken
on too low a supply. A VDDA ramp after the release was simulated only as a
0.2 us ramp from zero. Codes are not defined while VDDA is below 3.0 V.

Electrical characteristics
--------------------------

Every figure is from the CI run of commit 24d96ef (``.ci/run`` in a fresh clone,
``signoff run`` with SIGNOFF PASS for ``signoff/adc.toml``, ``ota.toml``,
``sha.toml``, ``mdac.toml`` and ``comp.toml``), worst over each row's
conditions and, for a row with samples, over its samples. The Source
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
     - 54.85 dB
     - 54.79 dB
     - 54.39 dB
     - 49 dB
     - model
   * - ENOB
     - as SNDR
     - 8.82 bit
     - 8.81 bit
     - 8.74 bit
     -
     - model
   * - DNL, INL
     - ramp of 16,384 conversions
     - 0.25, 0.36 LSB
     - 0.28, 0.34 LSB
     - 0.35, 0.47 LSB
     -
     - model
   * - DNL under mismatch
     - 10 fixed-seed samples at tt
     - 0.15 to 0.25 LSB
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
     - 248 uV
     - 356 uV
     -
     - model
   * - SHA output CM error, every hold of back-to-back conversions
     - ADC input CM 0.5 to 2.5 V, 250 mV steps and a 0.5 to 2.5 V jump,
       each level at +0.985 V and then -0.985 V differential
     - 10.1 mV
     - 12.4 mV
     - 10.4 mV
     - 30 mV (24 mV own row)
     - extracted
   * - SHA output CM error in the first conversion after a PD release
     - bias from zero; every hold, after each of the two releases of ``wake``
     - 4.5 mV
     - 9.9 mV
     - 5.4 mV
     - 30 mV (own row)
     - extracted
   * - PD release to the SHA output CM within 30 mV, to stay
     - bias from zero, VDDA up
     - 1.05 us
     - 1.05 us
     - 0.65 us
     - 1.5 us (own row)
     - extracted
   * - Reference select edge to the SHA's residue sampling edge
     - every amplify phase of a conversion
     - 2.56 ns
     - 2.71 ns
     - 2.54 ns
     - 1 ns (own row)
     - extracted
   * - Comparators' kick on the SHA output CM
     - from the CLK rise to the MDAC's sampling edge
     - 0.48 mV
     - 0.44 mV
     - 0.62 mV
     - 1.36 mV (own row)
     - extracted
   * - SHA hold error at the MDAC's sampling edge
     - 0.95 V input at input CM 2.5 V, 45% hold, against the hold settled
     - 0.063 mV
     - 0.083 mV
     - 0.004 mV
     - 1 mV (own row)
     - extracted level
   * - SHA held output against the sampled input
     - every hold of ``sha_cm``
     - 1.75 mV
     - 1.55 mV
     - 1.52 mV
     - reported
     - extracted
   * - MDAC settling to 1 mV
     - 2 V differential input step
     - 25.1 ns
     - 35.2 ns
     - 19.9 ns
     - 70 ns
     - extracted
   * - MDAC closed-loop gain error
     - residues of +-0.24 V, loaded by the SHA
     - 0.041%
     - 0.023%
     - 0.047%
     - 0.1% (own row)
     - extracted level
   * - CM loop phase margin, lower of two breaks
     - SHA, hold and reset
     - 60.1 deg
     - 59.8 deg
     - 60.1 deg
     - 45 deg
     - extracted
   * - CM loop phase margin, lower of two breaks
     - MDAC, amplify and reset
     - 55.9 deg
     - 55.5 deg
     - 56.1 deg
     - 45 deg
     - extracted
   * - Differential loop phase margin
     - SHA, hold
     - 67.4 deg
     - 67.1 deg
     - 67.8 deg
     - 45 deg
     - extracted
   * - Differential loop phase margin
     - MDAC, amplify
     - 70.4 deg
     - 70.4 deg
     - 70.3 deg
     - 45 deg
     - extracted
   * - OTA DC gain in hold, outputs at rest
     - OTA input CM 0.5 to 2.5 V
     - 78.7 dB
     - 79.4 dB
     - 75.7 dB
     - 69 dB (own row)
     - extracted core
   * - OTA DC gain in hold, outputs at 1.0 and 2.0 V
     - OTA input CM 0.5 to 2.5 V
     - 76.6 dB
     - 78.2 dB
     - 69.8 dB
     - 69 dB (own row)
     - extracted core
   * - CM feed-forward error in hold, DC
     - OTA input CM 0.5 to 2.5 V
     - 5.7 mV
     - 4.1 mV
     - 5.6 mV
     - 24 mV (own row)
     - extracted core
   * - CM feed-forward error, 20 fixed-seed samples
     - OTA input CM 0.5 to 2.5 V
     - 5.3 to 17.8 mV
     -
     - 4.3 to 18.3 mV
     - 24 mV (own row)
     - extracted core
   * - OTA offset sigma, 30 samples
     - OTA input CM 0.5 / 1.5 / 2.5 V
     - 1.80 / 1.70 / 1.99 mV
     -
     -
     - 3 mV
     - extracted core
   * - Bias start from zero to 1%
     - supply ramp or PD release
     - 0.49 us
     - 0.61 us
     - 0.42 us
     - 1.5 us
     - schematic
   * - BIASOK rise after release or supply ramp
     - bias from zero; 20 fixed-seed samples
     - 0.36 us; 0.33 to 0.38 us
     - 0.46 us; 0.40 to 0.50 us
     - 0.31 us; 0.29 to 0.32 us
     - 0.6 us (own row)
     - schematic
   * - BIASOK low at the final bias current
     - 40 fixed-seed samples
     - 0 parts
     - 0 parts
     - 0 parts
     - 0 (own row)
     - schematic
   * - First valid code after PD release
     - bias from zero; and 3 fixed-seed samples at tt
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
     - 8.52 mW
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
     - OTA 127,442 um2, SHA 166,393 um2, MDAC 195,345 um2, comparator 18,712 um2
     -
     -
     - reported
     - layout

The supply power counts the analog core, the level shifters and the logic
output buffers on transistors. The sequencer runs as RTL in those benches, and
its own power is the OpenROAD estimate of the routed logic in the row below.

Sequencer
---------

The sequencer (``rtl/adc_seq.sv``) is synthesised to 181 cells of
``sky130_fd_sc_hd`` (2,257 um2 without fill and taps) by the kit's stock
OpenROAD flow, with the slow and fast corners repaired and timed with a 5%
derate (``doc/flow.rst``). In the same CI run the layout routes with no
violation, and the worst slack is 8.13 ns setup and 0.631 ns hold at the slow
corner, 9.36 ns and 0.154 ns at the fast one. Its self-checking testbench runs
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
     - 138 uV
     - 213 uV
   * - SHA hold with kT/C
     - 216 uV
     - 179 uV
     - 258 uV
   * - MDAC residue, ``.noise``
     - 221 uV
     - 178 uV
     - 268 uV
   * - MDAC residue with kT/C
     - 287 uV
     - 240 uV
     - 337 uV
   * - Input-referred
     - 299 uV
     - 248 uV
     - 356 uV

The input-referred figure is sigma_s^2 * 4/3 + sigma_m^2 / 3 under the root,
with sigma_s the SHA's and sigma_m the MDAC's noise, because each later hold
and residue is divided by a further gain of two. At ff it is above the
300 uV that the plan budgeted, and the SNDR is still 54.4 dB. The figures are
from the CI run of commit 24d96ef, with the drawn levels' wiring on the OTAs.

Corners and crossings
---------------------

The rows hold at tt (3.3 V, 1.8 V, 27 C), ss (3.0 V, 1.62 V, -40 C, high
resistors and capacitors) and ff (3.6 V, 1.98 V, 105 C, low). ``make crossings``
at commit 667a228 (``doc/crossings.rst``, the same circuit as the CI run of
commit 24d96ef, with the drawn OTA, levels and comparators extracted) runs
each block's shortest bench and the converter's benches at six crossings of
these ranges, and ``sha_cm``, ``ota_cm_dc`` and ``wake`` at all twelve
crossings of VDDA and temperature with tt, ss and ff transistors. Every row
that those benches carry holds at every crossing where it ran, except the
OTA's full-scale gain below. The SHA's output CM stays within 21.8 mV over
the whole input CM range with inputs of both signs (ss, 105 C, VDDA 3.0 V,
the hold of a -0.985 V input at ADC input CM 2.125 V), and within 20.8 mV
after the jump from 0.5 to 2.5 V.
After a PD release the SHA output CM is within 30 mV by 1.25 us at worst (ss,
105 C) and the first conversion's holds within 11.3 mV, with the first code
at 4.05 us. The closest of the other rows are the code error (1 LSB at ff,
105 C and VDDA 3.0 V: code 3 for the middle of code 2 at an input CM of
0.5 V and 508 for 509 at 2.5 V), the CM feed-forward error (16.8 mV at ff,
105 C and VDDA 3.0 V) and the MDAC's CM loop margin (51.9 deg at ff, -40 C).
The MDAC settles in 36.7 ns at worst, the reference selects keep 1.87 ns
from the residue sampling edge, and the enables keep their setup. The OTA's
full-scale gain, a row of the project's own, reads 67.24 dB at ff, 105 C and
VDDA 3.0 V and 73.3 dB or more at the other five.
The model was not run at the crossings.

Curves
------

The plots are generated by ``doc/plots/make_plots.py`` from the sign-off
folder of the CI run of commit 24d96ef.

.. image:: plots/sha_output_cm.png

The SHA's output CM error at the MDAC's sampling edge, the worst of the nine
holds of the two conversions at each ADC input common mode (+0.985 V and
-0.985 V differential), after a warm-up conversion. The comparators latch at the same edge, and their kickback adds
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
     - 403.3 x 317.5 um
     - 127,442 um2
   * - SHA level, its OTA included
     - 526.0 x 316.3 um
     - 166,393 um2
   * - MDAC level, its OTA included
     - 617.6 x 316.3 um
     - 195,345 um2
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
their gate area that the drawn blocks take (the OTA 7.6 by the sum of W times L
in ``cells/ota.spice``, the comparator 14)
is about 16,000 to 32,000 um2. The sequencer is 2,257 um2 of standard cells,
about 4,500 um2 placed at half density. Each level places its network in the
lower part of its right side, under its wiring column, which leaves a corner
of about 210 by 235 um free above the MDAC's network (about 120 by 235 um
above the SHA's). The floorplan below
places the two levels with the comparators between them, since the SHA's
output runs to the MDAC's input and to both comparators, and the undrawn
blocks in the MDAC level's free corner. Its estimated area, with a 10 um
margin all round, is about 1,316 by 336 um, 0.44 mm2. This is a sketch from
the drawn sizes, not a layout.

::

    +------------------------+--------+--------+---------------+----------+
    |                        |        |        |               | bias,    |
    |  SHA level             |  comp  |  comp  |  MDAC level   | ladder,  |
    |  526 x 316 um          |  high  |  low   |  618 x 316 um | clkgen,  |
    |  (OTA core, wiring     |  76 x  |  76 x  |  (OTA core,   | drivers, |
    |  column, network       |  249   |  249   |  wiring       | refdec,  |
    |  lower right)          |  um    |  um    |  column)      | logic    |
    |                        |        |        |               +----------+
    |                        |        |        |               | network  |
    +------------------------+--------+--------+---------------+----------+
      <--------------------------- about 1,296 um -------------------------->

Limitations
-----------

- At ff, 105 C and VDDA 3.0 V the OTA's full-scale gain is 67.24 dB at an
  OTA input CM of 0.5 V and 68.55 dB at 2.5 V, short of its 69 dB row, which
  it meets at tt, ss and ff (``make crossings`` at commit 667a228).
- The SHA's output CM stays within the 24 mV of the project's own row but not
  within the 10 mV stretch aim at tt, ss and ff (10.1, 12.4 and 10.4 mV with
  inputs of +0.985 V and -0.985 V).
- Mismatch backs the wake-up in these runs only: ``bias_flag`` with 40
  fixed-seed samples at each of tt, ss and ff gives BIASOK high at the final
  bias current in every sample, ``bias_start`` with 20 samples at each corner
  gives BIASOK within 0.50 us of the release, and ``wake`` converts three
  seeds at tt alone (``wake_first_code_mismatch``, CI run of commit 24d96ef):
  each gives its first code at 4.05 us and its SHA output CM within 30 mV
  from 1.05 us after the release. Mismatch also gives the converter an offset
  that no trim takes out yet: of those three first codes, one read 332 and
  one 331 for an input that reads 333 without mismatch.
- Under mismatch the CM feed-forward error stays within 18.3 mV in 20
  fixed-seed samples at each of tt and ff. The SHA's output CM was run with
  mismatch in ``sha_cm_ends`` (``doc/sha_cm_mismatch.rst``: 28.8 mV at worst
  over 20 samples at each of tt and ff, against 30 mV) and in the three
  ``wake`` seeds, not in ``sha_cm``.
- The noise is an estimate from ``.noise`` and kT/C. The comparators' own noise
  and the latch offset are not in the model.
- The bias generator, ladder, clock generator, switch drivers, reference
  decoder and level shifters are simulated from their schematics with no
  wire load, and the nets between the drawn blocks carry estimated loads
  (``doc/layout.rst``).
