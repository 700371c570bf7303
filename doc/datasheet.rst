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
common-mode detector, a 1/15 replica of the input stage with one pair that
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

Transfer and timing
-------------------

With Vref = VREFP - VREFN = 1.0 V and Vd = INP - INN, the code is
D = clamp(floor(256 (1 + Vd/Vref) + 1/4), 0, 511), so 1 LSB is 3.906 mV.
The input is sampled while CLK is high in the first period of a conversion,
and its code appears with VALID 1.9 us later, at the start of the next
conversion. Conversions follow one another without a gap.

After PD falls, the bias generator starts from zero and raises BIASOK at 90% of
its core current. The sequencer starts converting once ten clock periods have
passed since the release and BIASOK has been high for two, so the first VALID
comes about 4.05 us after the release. With VDDA absent BIASOK stays low and no
VALID is given. In power-down every switch is open, D is zero and VALID is low.

Performance
-----------

The SHA and the MDAC use the extracted netlist of the drawn OTA core
(``doc/layout.rst``), and the other blocks their schematics, biased by the bias
generator itself. The figures are from ``signoff run signoff/adc.toml`` and
``signoff run signoff/ota.toml`` at commit e78fb64 unless a row names another
run. None is from the model.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss
     - ff
     - Limit
   * - Worst code error at four DC levels
     - vicm 0.5, 1.5, 2.5 V
     - 0 LSB
     - 0 LSB
     - 1 LSB
     - 1 LSB
   * - SHA output CM error, every hold of back-to-back conversions
     - ADC input CM 0.5 to 2.5 V, 50 mV steps and a 0.5 to 2.5 V jump
     - 27.6 mV
     - 13.3 mV
     - 26.9 mV
     - 30 mV
   * - SHA hold error at the MDAC's sampling edge
     - 0.95 V input, 45% hold
     - 1.1 mV
     - 0.8 mV
     - 2.0 mV
     - 1 mV (budget)
   * - MDAC settling to 1 mV
     - 2 V differential input step
     - 26.2 ns
     - 37.3 ns
     - 21.3 ns
     - 70 ns
   * - CM loop phase margin, lower of two breaks
     - SHA, hold and reset
     - 69.5 deg
     - 69.6 deg
     - 66.4 deg
     - 45 deg
   * - CM loop phase margin, lower of two breaks
     - MDAC, amplify and reset
     - 67.8 deg
     - 67.1 deg
     - 64.8 deg
     - 45 deg
   * - Differential loop phase margin
     - SHA, hold
     - 75.6 deg
     - 77.3 deg
     - 75.1 deg
     - 45 deg
   * - Differential loop phase margin
     - MDAC, amplify
     - 76.8 deg
     - 78.2 deg
     - 76.1 deg
     - 45 deg
   * - OTA DC gain in hold, outputs at rest
     - OTA input CM 0.5 to 2.5 V
     - 78.7 dB
     - 80.8 dB
     - 73.3 dB
     - 69 dB (own row)
   * - OTA DC gain in hold, outputs at 1.0 and 2.0 V
     - OTA input CM 0.5 to 2.5 V
     - 72.4 dB
     - 75.4 dB
     - 63.0 dB
     - 69 dB (stretch)
   * - CM feed-forward error in hold, DC
     - OTA input CM 0.5 to 2.5 V
     - 13.0 mV
     - 5.7 mV
     - 19.9 mV
     - 24 mV (own row)
   * - OTA offset sigma, 30 samples
     - OTA input CM 0.5 / 1.5 / 2.5 V
     - 2.28 / 1.49 / 1.87 mV
     -
     -
     - 3 mV
   * - Bias start from zero to 1%
     - supply ramp or PD release
     - 0.54 us
     - 0.60 us
     - 0.46 us
     - 1.5 us
   * - Bias output current
     -
     - 10.2 uA
     - 6.0 uA
     - 18.1 uA
     -
   * - First valid code after PD release
     - bias from zero
     - 4.05 us
     - 4.05 us
     - 4.05 us
     - 5 us
   * - False valid codes
     - VDDA ramped 1 us after release
     - 0
     - 0
     - 0
     - 0
   * - Supply power at 500 kS/s
     - analog core and logic buffers
     - 7.92 mW
     -
     -
     - 14 mW
   * - VDDA current in power-down
     - CLK running
     - 9.9 uA
     - 8.3 uA
     - 12.2 uA
     - reported
   * - VDDA current in power-down
     - CLK stopped (``doc/powerdown_current.rst``)
     - 0.003 uA
     - 0.002 uA
     - 0.065 uA
     - reported
   * - Area of the drawn OTA core
     - bounding box, one OTA
     - 74,825 um2
     -
     -
     - reported

The OTA rows are judged on the extracted core alone (``signoff/ota.toml``),
the bias rows on the bias generator's schematic, and every other row on the
whole converter, or on the SHA or MDAC level, with the extracted OTA.

Corners and crossings
---------------------

The rows hold at tt (3.3 V, 27 C), ss (3.0 V, -40 C, high resistors and
capacitors) and ff (3.6 V, 105 C, low). ``make crossings`` runs each block's
shortest bench once at six crossings of these ranges (``doc/crossings.rst``,
commit 53c873e, extracted OTA). At every crossing the bias generator, the MDAC
(34.2 ns to settle at worst), the comparators, level shifters, clock generator
and switch drivers work, and the enables keep 101 ns of setup. The SHA's
output CM reaches 43.7 mV at ff, -40 C and VDDA 3.6 V, the OTA's DC gain at
rest falls to 68.9 dB at ff, 105 C and VDDA 3.0 V, and the CM feed-forward
error reaches 32.8 mV at ff, 105 C with high passives. These misses are
listed in ``signoff/pending``.

Curves
------

The plots are generated by ``doc/plots/make_plots.py`` from the progress
lines of the run at commit e78fb64, with the extracted OTA.

.. image:: plots/sha_output_cm.png

The SHA's output CM error at the MDAC's sampling edge, the worst of the nine
holds of the conversion at each ADC input common mode, after a warm-up
conversion. The comparators latch at the same edge, and their kickback adds
to the error read at that instant.

.. image:: plots/cm_loop_margin.png

The common-mode loop margins in hold, the lower of a break at the CMFB output
and a break at the OTA outputs, against the OTA input common mode.

Layout
------

.. image:: plots/ota_layout.png

The OTA core is drawn from the kit's device generators in seven rows with
metal3 channels and a metal2 spine, 74,825 um2 per OTA. It passes Magic's DRC
and the kit's KLayout deck with no error, and LVS matches 83 devices and 15
ports. ``doc/layout.rst`` describes its matching and the nets drawn with care.

Limitations
-----------

- At ff the bias generator gives 1.8 times its tt current. With a full-scale
  output and an OTA input CM of 0.5 V (the SHA's hold of an input at a CM of
  2.5 V) the OTA's DC gain is 63.0 dB, short of the 69 dB aim, and the SHA's
  hold error reaches 2.0 mV; the codes are within 1 LSB at ff.
- The SHA's output CM stays within the 30 mV limit but not within the 10 mV
  stretch aim, at every corner. With the extracted core the error rises
  towards the ends of the input CM range at tt and ff, to 27.6 mV.
- Noise, linearity, SNDR and DNL need the real-number model, which is not built
  yet.
- The OTA is the only drawn block. The other blocks are simulated from their
  schematics, and the SHA and MDAC levels carry estimated wiring capacitors.
- Supply power leaves out the sequencer, which runs as RTL in these benches.
