Power-down current
=================

In power-down the bias generator is off and every switch is open, so the
analog supply carries only leakage while CLK is stopped. With CLK running, the
blocks that CLK reaches ahead of any power-down gating still switch, and their
charging current is the power-down current that ``pd`` reports.

``pd`` holds PD high, runs CLK for ten periods and then stops it low. It
prints the mean VDDA current from 1 to 2 us as ``ipd_ua`` (CLK running) and
from 2.5 to 3.5 us as ``ipd_stopped_ua`` (CLK stopped). The run fails if CLK
has not stopped.

The split below comes from a copy of the ``pd`` deck at tt in which each
block of ``adc9_core`` takes VDDA through its own 0 V source (working tree at
commit 7a7dda5, same netlist as commit cf3c578).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Block
     - CLK running (uA)
     - CLK stopped (uA)
   * - CLK level shifter (``xlsclk``) and the 40 fF of ``clk_a``
     - 3.14
     - below 0.001
   * - comparator H (``xcmph``)
     - 2.89
     - below 0.001
   * - comparator L (``xcmpl``)
     - 2.83
     - below 0.001
   * - clkgen input buffer (``xclk``)
     - 0.71
     - below 0.001
   * - reference decoder (``xdec``), following the comparators' outputs
     - 0.36
     - below 0.001
   * - all other blocks together
     - below 0.001
     - 0.001
   * - total
     - 9.93
     - 0.002

Nearly all of it is the charge of the clock path. The comparators latch on
``clk_a`` whether or not PD is high, their preamplifiers being unbiased, and
their outputs toggle the reference decoder. The clock level shifter and
clkgen's input buffer switch ahead of clkgen's power-down gate. Gating CLK with
PD on the VDDD side, ahead of the clock level shifter, would remove all five
contributions. The figures at each corner are in ``doc/datasheet.rst``.
