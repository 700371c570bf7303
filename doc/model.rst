Real-number model
=================

The model in ``model/`` describes the analog core of adc9 in SystemVerilog
with real-valued signals, around the sequencer's own RTL (``rtl/adc_seq.sv``).
It converts thousands of samples in seconds, so it carries the records that a
transistor run can't: the spectrum, DNL and INL. Its parameters are fitted at
each corner from short block runs on transistors with the extracted OTA core,
and the agree bench compares its codes with those of the transistor converter.

Blocks
------

Every value is differential, in volts. Each amplifier starts a phase from its
reset (zero differential output), and its output at the next stage's sampling
edge is found from the settling law below.

.. list-table::
   :header-rows: 1

   * - File
     - Block
     - Law
   * - ``adc9_sha.sv``
     - SHA
     - held = sha_gain * v + sha_offset + n(sha_noise), where v is the input
       (period 0) or the MDAC's residue
   * - ``adc9_mdac.sv``
     - MDAC
     - r = mdac_gain * held - mdac_ref_up [d = +1] + mdac_ref_down [d = -1]
       + mdac_offset + n(mdac_noise)
   * - ``adc9_comp.sv``
     - comparator, two instances
     - H = held > comp_high + n(comp_noise), L = held > comp_low + n(comp_noise),
       latched at the rising edge of CLK
   * - ``adc9_bias.sv``
     - bias generator
     - BIASOK rises bias_delay after PD falls and drops with PD
   * - ``adc9_analog.sv``, ``adc9_model.sv``
     - core and converter
     - the blocks above, and the core around ``adc_seq``

Settling starts gap after the clock edge that begins the phase and ends at the
edge where the next stage samples, so the window T follows the clock that the
testbench gives. For a target V the output is V (1 - exp(-T/tau)) while
\|V\| <= slew * tau. A larger step slews for t_s = (\|V\| - slew * tau)/slew and
then settles exponentially, V - sign(V) slew tau exp(-(T - t_s)/tau). Both
amplifiers clip at +-clip. n(sigma) is a Gaussian sample of standard deviation
sigma from a generator seeded by ``+seed``. A value that was not produced by a
correctly enabled phase is marked invalid, and a comparator then decides at
random, so a sequencing fault shows in the codes.

Parameters
----------

``benches/model_blocks.py`` fits the parameters from four block runs, each a
plain ngspice deck in ``benches/model/`` that includes the corner's header
and netlist (``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``) as signoff gives them.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Parameters
   * - SHA, MDAC and comparators converting 0.93, -0.61 and 0.07 V, with clock
       generator, switch drivers, reference decoder, ladder and bias
     - ``loop.inc``
     - sha_gain and sha_offset from the three input samples. mdac_gain,
       mdac_ref_up, mdac_ref_down and mdac_offset from the 24 residues as the
       SHA holds them, by least squares against the decisions that the
       comparators made. Slew rate and time constant of each amplifier from
       its phases that step by 0.3 V or more, and gap from the phase lengths.
   * - both preamps swept across their thresholds at DC
     - ``comp.inc``
     - comp_high and comp_low, the crossings of each preamp's outputs
   * - ``.noise`` of the SHA's OTA in its hold network
     - ``noise_sha.inc``
     - sha_noise
   * - ``.noise`` of the MDAC's OTA in its amplify network
     - ``noise_mdac.inc``
     - mdac_noise

The MDAC is fitted as the SHA takes its residues, because the reference
switches open at the end of phi1 and kick the residue by about 3 mV at tt when
d = +1, just as the SHA samples it. The fitted MDAC figures include that kick.

The noise figures are estimates, because ngspice has no periodic noise
analysis and its devices are silent in a transient. Each is the output noise of
the amplifier network, integrated from 1 kHz to 10 GHz, plus kT/C: 2kT/C with
0.5 pF for a hold, and 2kT/C * 4 with 1 pF for a residue, whose sampled charge
on Cs and Cf is carried to the output by a gain of 2. The on-switches of the
noise decks are wires, because the kit gives a fully-on g5v0d10v5 NMOS a
negative thermal noise. Their own noise is part of the kT/C term.

Three parameters are not fitted: comp_noise is zero (the latch's noise was not
simulated), clip is the OTA's output range of 1.0 to 2.0 V per side, and
bias_delay is the bias start-up of about 0.6 us. The preamp sweep leaves out
the latch's own offset, which is under 3 mV at the input.

Under mismatch (the ``samples`` of the DNL row) every block run draws its own
sample, so the capacitor ratio, the OTA offsets and the comparator thresholds
come from that sample, and no transistor conversion is made.

Running the model
-----------------

``make model`` runs the model at tt from ``model/params/tt.txt`` and prints
SNDR, ENOB, DNL and INL, with a spectrum and a DNL plot in ``build/model``. It
takes a few seconds. ``make model-params`` fits ``model/params/tt.txt`` again on
transistors through ``signoff sim`` and overwrites the file, which says how it
was made.

.. list-table::
   :header-rows: 1

   * - Plusarg of ``tb_model``
     - Use
   * - ``+params=FILE``
     - parameter file, one ``name value`` a line; every parameter must be given
   * - ``+codes=FILE``
     - codes written one a line
   * - ``+seed=N``
     - noise seed
   * - ``+mode=sine +samples=N +cycles=M +amplitude=A``
     - coherent sine, one sample a conversion
   * - ``+mode=ramp +samples=N +from=V +to=V``
     - slow ramp
   * - ``+mode=levels +levels=FILE``
     - one level a line

The model bench takes a 4096-point sine of 821 cycles (100.22 kHz at
500 kS/s) at 0.944 V peak, -0.5 dBFS, for the SNDR, and a ramp of 16,384
conversions from -1.05 to +1.05 V for DNL and INL by code density. INL is
measured against the line through the end transitions.

Results
-------

From the CI run of commit 5616307, on the extracted OTA core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - SNDR
     - 55.22 dB
     - 55.27 dB
     - 54.86 dB
   * - DNL, worst
     - 0.21 LSB
     - 0.15 LSB
     - 0.25 LSB
   * - INL, worst
     - 0.13 LSB
     - 0.15 LSB
     - 0.30 LSB
   * - sha_gain, sha_offset
     - 0.99945, -0.05 mV
     - 0.99926, +0.05 mV
     - 0.99829, -0.29 mV
   * - mdac_gain
     - 2.00104
     - 2.00109
     - 2.00056
   * - mdac_ref_up, mdac_ref_down
     - 0.99870, 0.99885 V
     - 0.99796, 0.99725 V
     - 0.99847, 0.99868 V
   * - sha_tau, sha_slew
     - 2.9 ns, 222 V/us
     - 4.1 ns, 188 V/us
     - 2.2 ns, 279 V/us
   * - mdac_tau, mdac_slew
     - 4.4 ns, 110 V/us
     - 5.1 ns, 86 V/us
     - 3.8 ns, 158 V/us
   * - Fit residual, SHA and MDAC
     - 0.01, 0.14 mV rms
     - 0.08, 0.68 mV rms
     - 0.22, 0.13 mV rms
   * - Agreement at ten DC levels
     - 0 LSB
     - 0 LSB
     - 1 LSB

Under mismatch, ten fixed-seed samples at tt gave a worst DNL of 0.15 to
0.18 LSB. At ff the transistor converter gave 193, 506, 6 and 352 where the
model gave 192, 507, 5 and 351 (at -0.2472, +0.9805, -0.9790 and +0.3741 V),
and the other six codes agreed.

The model bench's planted fault (``tests/faults/mdac_feedback_cap.patch``, one
MDAC feedback capacitor drawn w=14.66 for 15.66) gave an SNDR of 45.9 to 46.9 dB
over the three corners in the same CI run, and failed the 49 dB row as it
must.
