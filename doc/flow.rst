Sequencer layout flow
=====================

The conversion sequencer ``rtl/adc_seq.sv`` is taken from RTL to a routed
layout in ``sky130_fd_sc_hd`` by the stock OpenROAD-flow-scripts (ORFS) of the
kit, and the routed layout is then timed and its power estimated by
``flow/run.py``. You start it from the project root:

.. code-block:: sh

   make flow                          # python3 flow/run.py
   python3 flow/run.py --bench        # power from the sequencer testbench's activity

The script builds the layout afresh under ``build/flow/orfs`` (ORFS's
``WORK_HOME``), one stage at a time on one thread, and prints each stage as it
starts. ORFS's logs go to ``build/flow/orfs.log``. Nothing of the build is
committed.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``flow/config.mk``
     - ORFS design configuration (``DESIGN_CONFIG``)
   * - ``flow/constraint.sdc``
     - clock, port delays, loads, derates and exceptions
   * - ``flow/post_cts.tcl``
     - timing repair after the clock tree (``POST_CTS_TCL``)
   * - ``flow/run.py``
     - flow, timing, power and the figures
   * - ``flow/vcd_dump.sv``
     - VCD dump of the sequencer in ``tests/rtl/tb_logic.sv``

Flow settings
-------------

Synthesis runs with ``SYNTH_ARGS = -noabc``, so Yosys maps the logic once,
against the typical Liberty, in ORFS's own ABC step. The core is sized by
``CORE_UTILIZATION = 30`` with ``PLACE_DENSITY = 0.55``, and the detailed
router stops after 20 iterations (``DETAILED_ROUTE_END_ITERATION``).

The flow repairs two corners at once (``CORNERS = slow fast``), with
``sky130_fd_sc_hd__ss_n40C_1v60.lib`` and ``sky130_fd_sc_hd__ff_n40C_1v95.lib``
from ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`` and a hold margin of
0.1 ns. Repair in the clock-tree step is skipped (``SKIP_CTS_REPAIR_TIMING =
1``) and done in ``flow/post_cts.tcl`` instead, after the SDC is read again
with ``::clock_tree_built`` set, so that the port delays count from the built
tree. ORFS has unset ``SDC_FILE`` by that step, so the path is passed as
``ADC_SEQ_SDC``.

The stock ``make lvs`` target fails as installed (KLayout cannot read a
resistor without a value in the platform's CDL), so the script stops at
``finish`` and LVS of the logic is not part of this flow. Neither is a DRC
of the GDS. Only the detailed router's own violation count is reported.

Constraints
-----------

``clk`` runs at 200 ns (5 MHz) with 0.25 ns of setup and 0.05 ns of hold
uncertainty. Every input is driven by ``sky130_fd_sc_hd__buf_2`` and every
output carries 10 fF. Port delays count from the mean clock arrival at the
registers (``at_mean_arrival`` in ``/opt/signoff/sdc.tcl``), which is the
clock port itself before the tree is built.

.. list-table::
   :header-rows: 1

   * - Ports
     - Launch or capture
     - Delay
   * - ``comp_h``, ``comp_l``
     - from the comparators' VDDD copy after the rising edge, registered on
       the falling edge
     - input 1.0 ns min, 5.0 ns max
   * - ``biasok``, ``pd``
     - asynchronous
     - input 0 ns, 10 ns ``set_max_delay -ignore_clock_latency``, no hold
   * - ``en_in``, ``en_res``, ``en_amp``
     - falling edge, to the level shifters
     - output 0 ns min, 10 ns max
   * - ``en_ms``, ``d[8:0]``, ``valid``
     - rising edge, to the level shifters and output buffers
     - output 0 ns min, 10 ns max

``biasok`` reaches only its synchroniser, and the RTL keeps every register's
reset value at its input until the release of ``pd`` is synchronised, so
neither input has a hold or removal relation to ``clk``. The 10 ns bound
still covers the reset tree's recovery checks and the synchroniser's first
stage.

Timing and power
----------------

After the flow, ``flow/run.py`` opens ``6_final.odb`` in one OpenROAD session
for each corner, with only that corner's Liberty loaded. Parasitics are
extracted by OpenRCX with the kit's ``rules.openrcx.sky130A.max.calibre`` at
the slow corner and ``min`` at the fast one. The project's SDC is read, and a
derate of 0.95 early and 1.05 late is set on cells and nets. The worst slack
of ``report_checks`` is taken over every path group, including the bounded
asynchronous inputs.

Power is estimated at 5 MHz with ``sky130_fd_sc_hd__tt_025C_1v80.lib`` and
nominal extraction. With ``--vcd FILE`` (scope ``tb_logic/dut`` unless
``--scope`` is given) the switching activity comes from the VCD. With
``--bench`` the script first runs the logic bench ``tests/rtl/tb_logic.sv``
(the sequencer around the model) under Icarus with ``flow/vcd_dump.sv`` and
uses its dump. The sign-off's ``flow`` bench runs with ``--bench``. Without either, every input
toggles 0.1 times per clock cycle. The VCD is of the RTL, so only the 19 ports
are annotated by name, and OpenSTA propagates the activity of the inner nets
from them.

The script prints the five figures below as ``name = value`` lines, then the
power as a sentence, which is also written to ``build/flow/power.txt``. It
exits non-zero, and prints no figure, when a tool fails or times out or a
report is missing or cannot be read. ``--no-flow`` times the layout of the
last run again without rebuilding it.

Results
-------

Run at commit 7fa19bf with ``make flow``, which took 130 CPU-seconds (user
and system) and 2 minutes 9 seconds on one core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - ``route_violations``
     - 0
     -
   * - ``setup_slack_slow_ns``
     - 8.222
     - ``pd`` to the recovery check of ``d[1]``, under the 10 ns bound
   * - ``hold_slack_slow_ns``
     - 0.633
     - ``bias_meta`` to ``bias_sync``
   * - ``setup_slack_fast_ns``
     - 9.380
     - ``pd`` to the recovery check of ``d[1]``
   * - ``hold_slack_fast_ns``
     - 0.155
     - ``bias_meta`` to ``bias_sync``

The worst path clocked at both ends is an output from a falling-edge enable,
with 88.3 ns of setup slack at the slow corner.

The layout holds 168 logic cells of 2,133 µm², without fill and tap cells, in
a die of 79.3 µm by 79.3 µm (core 5,642 µm²).

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
   * - Flip-flops (41 on the rising edge, 4 on the falling edge)
     - 45
   * - Multi-input combinational
     - 83
   * - Inverters
     - 12
   * - Port and repair buffers
     - 20
   * - Clock buffers and inverters
     - 8

Synthesis merges ``en_res`` and ``en_amp``, which the RTL registers from the
same expression, into one flip-flop that drives both ports.

The power lines of that layout are::

   logic power at 5 MHz, tt: 20.6 uW (internal 16.9 uW, switching 3.65 uW, leakage 1.02 nW), activity by default (0.1 transitions per clock cycle on every input)
   logic power at 5 MHz, tt: 29.7 uW (internal 22.5 uW, switching 7.2 uW, leakage 0.975 nW), activity from tb_adc_seq.vcd (19 pins under tb_adc_seq/dut annotated)

The second line is from ``--bench``, with the sequencer bench of that commit.
In the CI run of commit 6c6c3af, where ``--bench`` runs the logic bench around
the model, the flow gave the same five figures and::

   logic power at 5 MHz, tt: 30 uW (internal 22.7 uW, switching 7.29 uW, leakage 0.971 nW), activity from tb_logic.vcd (19 pins under tb_logic/dut annotated)

Both benches' activity includes power-down and idle intervals, in which the
clock keeps running.
