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

All figures are on the schematic with estimated wiring, biased by the bias
generator itself, from ``signoff run signoff/adc.toml`` at commit c9e0217
unless a row names another run. None is from the model or an extracted layout.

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
     - 1 LSB
     - 0 LSB
     - 0 LSB
     - 1 LSB
   * - SHA output CM error, every hold of back-to-back conversions
     - ADC input CM 0.5 to 2.5 V, 50 mV steps and a 0.5 to 2.5 V jump
     - 18.1 mV
     - 10.7 mV
     - 24.3 mV
     - 30 mV
   * - SHA hold error at the MDAC's sampling edge
     - 0.95 V input, 45% hold
     - 1.8 mV
     - 1.5 mV
     - 2.1 mV
     - 1 mV (budget)
   * - MDAC settling to 1 mV
     - 2 V differential input step
     - 23.2 ns
     - 32.6 ns
     - 18.6 ns
     - 70 ns
   * - CM loop phase margin, lower of two breaks
     - SHA, hold and reset
     - 64.2 deg
     - 64.9 deg
     - 60.7 deg
     - 45 deg
   * - CM loop phase margin, lower of two breaks
     - MDAC, amplify and reset
     - 60.3 deg
     - 63.0 deg
     - 56.3 deg
     - 45 deg
   * - Differential loop phase margin
     - SHA, hold
     - 75.9 deg
     - 78.1 deg
     - 75.2 deg
     - 45 deg
   * - Differential loop phase margin
     - MDAC, amplify
     - 77.3 deg
     - 79.0 deg
     - 76.5 deg
     - 45 deg
   * - OTA DC gain in hold, outputs at rest
     - OTA input CM 0.5 to 2.5 V, ``ota_gain`` at commit aedcdad
     - 78.3 dB
     - 80.6 dB
     - 72.9 dB
     - 69 dB (own row)
   * - OTA DC gain in hold, outputs at 1.0 and 2.0 V
     - OTA input CM 0.5 to 2.5 V, ``ota_gain`` at commit aedcdad
     - 73.9 dB
     - 76.7 dB
     - 62.6 dB
     - 69 dB (stretch)
   * - CM feed-forward error in hold, DC
     - OTA input CM 0.5 to 2.5 V, ``make cm-dc`` at commit aedcdad
     - 12.1 mV
     - 7.2 mV
     - 16.4 mV
     - 24 mV (own row)
   * - OTA offset sigma, 30 samples
     - OTA input CM 0.5 / 1.5 / 2.5 V, ``ota_offset`` at commit c9e0217
     - 2.30 / 1.44 / 1.67 mV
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
     - 8.17 mW
     -
     -
     - 14 mW
   * - VDDA current in power-down
     - CLK running, ``pd`` at commit cf3c578
     - 9.9 uA
     - 8.3 uA
     - 12.2 uA
     - reported
   * - VDDA current in power-down
     - CLK stopped, ``pd`` at commit cf3c578 (``doc/powerdown_current.rst``)
     - 0.002 uA
     - 0.001 uA
     - 0.063 uA
     - reported

Curves
------

The plots are generated by ``doc/plots/make_plots.py`` from the progress
lines of the run at commit c9e0217.

.. image:: plots/sha_output_cm.png

The SHA's output CM error at the MDAC's sampling edge, the worst of the nine
holds of the conversion at each ADC input common mode, after a warm-up
conversion. Through most of each hold the residue holds sit within 6 mV of
VCM; the comparators latch at the same edge and their kickback moves the
outputs' CM by up to 16 mV more at that instant.

.. image:: plots/cm_loop_margin.png

The common-mode loop margins in hold, the lower of a break at the CMFB output
and a break at the OTA outputs, against the OTA input common mode.

Limitations
-----------

- At ff the bias generator gives 1.8 times its tt current. With a full-scale
  output and an OTA input CM of 0.5 V (the SHA's hold of an input at a CM of
  2.5 V) the OTA's DC gain is 62.6 dB, short of the 69 dB aim, and the SHA's
  hold error reaches 2.1 mV; the codes are still exact at ff.
- The SHA's output CM stays within the 30 mV limit but not within the 10 mV
  stretch aim, at every corner.
- The offset, gain and CM rows of the OTA are judged on the extracted core,
  which is not drawn yet; the figures above are on the schematic.
- Noise, linearity, SNDR and DNL need the real-number model, which is not built
  yet, and no figure is from an extracted layout.
- Supply power leaves out the sequencer, which runs as RTL in these benches.
