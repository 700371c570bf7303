Reset phases beside the sense node
==================================

In the first full run with the drawn core, ``sha_cm`` at ss read a constant
+25 mV of output CM error at every input CM and 44.3 mV at the 2.0 V point,
against 10.7 mV on the schematic.

Cause: the ``rst`` track ran beside the sense node ``sx`` with 2.4 fF of
wiring, against 0.5 fF for ``rst_b``. At each reset edge the two phases swing
3.3 V in opposite directions, so the difference moved ``sx`` by about 20 mV
out of its 300 fF. The trim loop senses ``sx`` too, so neither CM loop could
see the step, and the output CM carried it through the hold.

Fix: ``rst`` and ``rst_b`` run in slots as wide as the sense node's, and the
two reset switches sit on either side of the sense capacitors, so their
couplings to ``sx`` (1.6 and 1.3 fF) nearly cancel. The full run at commit
e78fb64 gave 13.3 mV at worst at ss.
