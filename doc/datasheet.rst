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
present input CM. An input common-mode detector, a 1/15 replica of the input
stage with one pair that conducts at low CM and one that conducts at high CM,
steers the tail current of the CMFB amplifier, so the CMFB does not have to
produce an error to follow the folding currents as the tail moves (the
technique of "A 9-bit ADC with a Wide-Range Sample-and-Hold Amplifier",
section II.1). The CMFB senses a capacitively averaged output that is
refreshed from the shorted outputs in every reset phase, and a slow
integrating trim loop on the same node holds its DC accuracy.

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
generator itself, from ``signoff run signoff/adc.toml`` at commit 8dbd543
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
     - 4 LSB
     - 1 LSB
   * - SHA output CM error
     - ADC input CM 0.5 to 2.5 V, 50 mV steps
     - 67.1 mV
     - 46.3 mV
     - 97.1 mV
     - 30 mV
   * - SHA hold error at the MDAC's sampling edge
     - 0.95 V input, 45% hold
     - 2.3 mV
     - 1.6 mV
     - 9.1 mV
     - 1 mV (budget)
   * - MDAC settling to 1 mV
     - 2 V differential input step
     - 24.6 ns
     - 33.1 ns
     - 18.7 ns
     - 70 ns
   * - CM loop phase margin, lower of two breaks
     - SHA, hold and reset
     - 51.0 deg
     - 51.3 deg
     - 50.3 deg
     - 45 deg
   * - CM loop phase margin, lower of two breaks
     - MDAC, amplify and reset
     - 51.0 deg
     - 51.3 deg
     - 49.4 deg
     - 45 deg
   * - Differential loop phase margin
     - SHA, hold
     - 81.6 deg
     - 83.7 deg
     - 81.3 deg
     - 45 deg
   * - Differential loop phase margin
     - MDAC, amplify
     - 82.2 deg
     - 83.6 deg
     - 81.8 deg
     - 45 deg
   * - OTA offset sigma, 30 samples
     - OTA input CM 0.5 / 1.5 / 2.5 V
     - 3.14 / 1.88 / 2.11 mV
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
     - 8.10 mW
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
lines of the run at commit 8dbd543.

.. image:: plots/sha_output_cm.png

The SHA's output CM error at the end of each hold, against the ADC input
common mode. It is the worst of the input hold and the two residue holds that
follow it, as ``sha_cm`` read them at 8dbd543. ``sha_cm`` now reads the nine
holds of each conversion after a warm-up conversion
(``doc/failures/sha-cm-warm-up.rst``), and ``make_plots.py`` plots the worst of
them once a full run has been made.

.. image:: plots/cm_loop_margin.png

The common-mode loop margins in hold, the lower of a break at the CMFB output
and a break at the OTA outputs, against the OTA input common mode.

Limitations
-----------

- At ff the bias generator gives 1.8 times its tt current, the OTA's loop gain
  falls to 52 to 54 dB, and codes near full scale fall 3 to 4 LSB short.
- The SHA's output CM stays within 30 mV only near an input CM of 1.5 V; at
  the ends of the range it is 40 to 97 mV off.
- The OTA's offset sigma is 3.14 mV when the PMOS pair carries the signal.
- Noise, linearity, SNDR and DNL need the real-number model, which is not built
  yet, and no figure is from an extracted layout.
- Supply power leaves out the sequencer, which runs as RTL in these benches.
