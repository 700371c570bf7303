Tool traps
==========

These cost a run each and are kept here so they are not met again.

- ``before`` is a SystemVerilog keyword, so a variable of that name gave a
  cascade of Icarus syntax errors.
- Icarus prints its ``$finish`` line after a bench's summary line; the benches
  end with ``$finish(0)`` so the summary comes last.
- Inside ngspice's ``.control``, ``>`` in a ``let`` line is output
  redirection; comparisons use ``gt`` and ``lt``.
- After an ``ac`` or ``tran`` the current plot changes and vectors made
  before it are gone; decks keep loop values in ``set`` variables.
- A ``save`` before the first ``op`` also drops the vectors that the control
  block reads from that ``op``.
- d_cosim under ``signoff sim`` needs its image as ``$ROOT/build/rtl/...``,
  since each run has its own folder.
- The maximum time step of ``tran`` is its print step, so a 0.1 ns step on an
  800 ns record cost 72 s for each run. The transient benches of the SHA and
  the whole converter print at 5 ns, and the clock edges still get their own
  short steps.
- ngspice cuts trtol to 1 when a deck holds an XSPICE device, which doubles the
  timepoints of a d_cosim bench; ``.option xtrtol=7`` restores the default.
- l = 40 um is beyond the g5v0d10v5 model range (20 um at most).
- Verilator's ``-Wall`` refuses an initial value on a variable that an
  ``always`` block assigns (PROCASSINIT), so the d_cosim wrapper takes its
  once-a-microsecond progress line from ``$time`` instead of a counter.
