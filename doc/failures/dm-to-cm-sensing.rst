Differential swing read as common mode
======================================

With 0.9 V of differential output the output CM rose by 50 mV, in DC as well
as in transient, even with an integrating trim loop.

Cause: a differential difference pair sensing each output against VCM runs
its two pairs at different CM when the outputs split, so its sense current
gains an even-order term that the loops then null.

Fix: the CMFB now senses one node, fed from both outputs by 0.1 pF
capacitors (0.2 pF since the drawn core, against its sense node's wiring) and refreshed from the shorted outputs during reset (``rst``),
so no differential swing reaches the sense gates. This departs from a
continuous resistive or difference-pair sense in the plan.
