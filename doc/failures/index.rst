Design failure notes
====================

Each note records one failure met while designing adc9, its cause and its fix.

.. toctree::

   cmfb-load-compensation
   tail-steering-loop
   detector-ratio-error
   dm-to-cm-sensing
   sense-node-dc
   ota-gain-headroom
   ota-offset-sinks
   bias-current-spread
   comparator-memory
   bias-flag-accuracy
   bias-flag-mismatch
   bias-power-up-glitch
   probe-ringing
   switch-driver-polarity
   level-shifter-duty
   pd-shifter-power-up
   latch-first-phase
   hold-error-reading
   sequencer-bench-race
   sha-cm-warm-up
   xspice-trtol
   hold-error-zigzag
   cm-feedforward-miss
   cmfb-sink-gate-pole
   reference-select-race
   comparator-kick
   trim-pair-margin
   ff-full-scale-gain
   low-cm-copy-ratio
   fixed-share-cascode
   klu-loop-operating-point
   extraction-finger-merge
   sense-node-coupling
   summing-node-balance
   reset-phase-kick
   crossing-cm-and-gain
   tool-traps
   loop-phase-wrap
   comparator-layout-offset
   floating-node-iterations
   reference-recovery
   level-metal4-joins
   sha-hold-static-error
   loop-reset-operating-point
   sha-cm-hot-input-hold
   vdda-return-cm-excursion
   release-cm-recovery
