Simulation cost
===============

The whole-converter benches (``adc_dc``, ``wake``, ``power``, ``pd``) run the
transistor-level core with the sequencer's RTL in Icarus through d_cosim, and
they dominate the CPU time of a sign-off run. This page gives the profile that
the benches' settings were chosen from and the CPU time of one run of each
bench before and after. Measure your own changes the same way: prefix the run
with ``/usr/bin/time -v`` and add ``rusage all`` after the ``tran`` of a scratch
copy of the deck.

Profile
-------

The profile is a 4.4 us ``adc_dc`` run at tt, vicm 1.5 V (one conversion and
its code), from the deck that ``signoff sim`` wrote at commit e385ff1 and then
edited one setting at a time. CPU time is user time on one thread, with other
runs sharing the machine.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Setting
     - Accepted
     - Rejected
     - Iterations
     - CPU (s)
   * - as at e385ff1 (trtol cut to 1, 1 ns print step)
     - 13974
     - 4254
     - not read
     - 193
   * - ``.option xtrtol=7``
     - 7814
     - 1431
     - 35875
     - 124
   * - and ``tran 5n``
     - 4816
     - 1413
     - 26924
     - 72
   * - and dac_bridge edges of 1 ns instead of 0.2 ns
     - 4786
     - 1388
     - 26717
     - 70
   * - ``tran 5n`` with ``.option xtrtol=7 klu`` (adopted)
     - 4821
     - 1420
     - 27016
     - 61

A 3 us run of the same deck as at e385ff1 took 9255 accepted and 2810
rejected timepoints, 41288 iterations and 109 s, 67% of it in device load.
With ``xtrtol=7`` it took 5228, 936, 23788 and 65 s.

The extra timepoints came from two places:

- ngspice cuts trtol from 7 to 1 as soon as a deck holds an XSPICE device,
  which the d_cosim sequencer and its bridges are. The log says "Reducing
  trtol to 1 for xspice 'A' devices". This doubled the timepoints of every
  switching edge and tripled the rejected ones.
- The print step of ``tran`` (1 ns) is also its maximum step, so the quiet
  stretches between clock edges cost 180 timepoints per 200 ns period.

Counted per clock period after 0.6 us, the run took 633 timepoints at
e385ff1, 353 with ``xtrtol=7`` and 223 with the 5 ns step. Of the 223, about
100 fall in the 15 ns after the rising CLK edge and 80 in the 10 ns after the
falling edge, where the level shifters, clkgen, the switch drivers and the
comparators switch one after another. The rest is one step per 5 ns. The
XSPICE bridges' own edges, the d_cosim delay and the 0.2 ns source edges cost
little: slowing the dac_bridge edges to 1 ns saved 0.6% of the timepoints, so
the 0.2 ns logic edges of the specification were kept. ``method=gear`` had
taken more timepoints, not fewer.

Accuracy
--------

The SHA's held differential output at the hold ends of the profiled
conversion moved by 0.08 mV on the input hold between the first and the
adopted setting. The difference doubles with each residue, as the MDAC's gain
of two predicts, and reaches 24.6 mV on r(7), which is 0.2 mV referred to the
input (0.05 LSB). Every setting gave code 499. The full ``adc_dc`` runs
at tt gave the same codes before and after (table below).

At 5 ns steps the trapezoidal rule leaves a step-to-step zigzag of up to 2.3 mV
on the 100 ohm input pins of ``sha_cm`` while the input switch is closed.
``sha_cm.py`` therefore averages the input over the 10 ns before it reads the
sample. The output CM at the hold ends moved by at most 1.4 mV between a 1 ns
and a 5 ns step (``sha_cm_ends`` at tt).

CPU time per run
----------------

Each figure is user plus system time of ``signoff sim`` at tt divided by the
number of runs it made, three at a time while other runs shared the eight
cores. "Before" is the deck at commit e385ff1. "After" is commit 7a7dda5 for
``adc_dc``, ``wake`` and ``power``, cf3c578 for ``pd`` and 33ead44 for
``sha_cm`` and ``sha_cm_ends``.

.. list-table::
   :header-rows: 1
   :widths: 18 22 15 15 30

   * - Bench
     - Run
     - Before (min)
     - After (min)
     - Figures before and after
   * - ``adc_dc``
     - vicm 0.5, 1.5, 2.5 V
     - 6.7
     - 2.2
     - codes 500, 11, 320, 191 at 0.5 V and 499, 12, 320, 191 at 1.5 and
       2.5 V, both times
   * - ``adc_dc``
     - vicm 1.5 V at ss, ff
     -
     - 2.5, 2.2
     - code errors 0 and 4 LSB, as the full run at 8dbd543 gave
   * - ``wake``
     - both cases
     - 9.0
     - 3.0
     - first code 4.051 us after release and no bad code, both times; after,
       3.3 CPU-minutes at ss and 3.2 at ff with the same figures
   * - ``sha_cm``
     - vicm 1.5 V
     - 2.5
     - 2.9
     - 37.6 mV on 11 single-hold transients, 42.7 mV on 11 conversions after a
       warm-up (the bench changed, ``doc/failures/sha-cm-warm-up.rst``)
   * - ``sha_cm``
     - vicm 0.5 V
     -
     - 2.2
     - 48.3 mV over eight conversions with the jump to 2.5 V and back
   * - ``sha_cm``
     - vicm 1.5 V at ss, 2.5 V at ff
     -
     - 3.4, 2.2
     - 36.2 mV at ss, 90.7 mV at ff
   * - ``sha_cm_ends``
     - one run
     -
     - 0.8
     - 48.4 mV; 47.7 mV (1.1 CPU-minutes) at ss and 90.7 mV (0.9) at ff. With
       the detector fault applied it reads 806, 1184 and 697 mV at tt, ss and ff.
   * - ``pd``
     - one run
     - 0.5
     - not recorded
     - 10.1 uA with CLK running before; 9.9 uA with CLK running and 0.002 uA
       with CLK stopped after, on a 3.5 us run instead of 2 us
   * - ``power``
     - one run
     - 5.3
     - 1.8
     - 8.104 mW before, 8.108 mW after

Estimate for a sign-off run
---------------------------

A fresh-clone ``.ci/run`` at commit e6e9fda took 213 CPU-minutes, about 180 of
them in sign-off: ``adc_dc`` 64, ``sha_cm`` 44, ``wake`` 27, ``sha_loop`` 21,
``mdac_loop`` 14 and ``power`` 5, with eight runs sharing eight cores. Scaling
each by the ratio measured above gives about 21 for ``adc_dc``, 9 for
``wake`` and 2 for ``power``. ``sha_cm`` now simulates 18 to 24 us a run
instead of 5 to 9 us, and at about 1.2 times its earlier cost per run it takes
about 53. ``sha_cm_ends`` and the detector fault, which now reruns that
bench's row at each corner instead of the 15 runs of ``sha_cm``, add about 3
each. This is an estimate of about 165 CPU-minutes for the whole CI on the
schematic, not a measurement. The longest single run measured here is
``sha_cm`` at ss, vicm 1.5 V, with 3.4 CPU-minutes, against 15 allowed.

With the extracted OTA
----------------------

The drawn OTA has 448 fingers (442 in its first version). Extracted one
device per finger, as ``signoff extract`` writes it, a ``sha_loop`` run of
the first version took 6.2 CPU-minutes at tt against 1.4 on the schematic. ``make layout`` therefore joins each device's
parallel fingers into one transistor with a multiplier (``doc/layout.rst``),
and the OTA simulates 76 transistors and 884 wiring capacitors. The joined and
the finger-by-finger netlists gave the same MDAC settling at ss (36.8 ns).

The table gives the CPU time of each bench in the full ``signoff run
signoff/adc.toml`` at commit e78fb64, eight runs at a time on eight cores,
read as the wall time of each run from its folder (each ngspice run is one
thread, and the run's total of 140 CPU-minutes agrees with the sum of the
runs).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (min)
     - Longest run (min)
   * - ``sha_cm``
     - 15
     - 51.4
     - 4.3
   * - ``sha_loop``
     - 15
     - 23.3
     - 2.3
   * - ``adc_dc``
     - 9
     - 21.4
     - 2.7
   * - ``mdac_loop``
     - 15
     - 20.4
     - 2.0
   * - ``wake``
     - 3
     - 11.1
     - 3.8
   * - ``sha_cm_ends``
     - 3
     - 3.5
     - 1.2
   * - ``power``
     - 1
     - 2.3
     - 2.3
   * - ``mdac_settle``
     - 3
     - 1.7
     - 0.6
   * - ``pd``
     - 3
     - 0.6
     - 0.2
   * - detector fault (``sha_cm_ends`` rerun)
     - 3
     - about 3
     -
   * - ``signoff/ota.toml`` (layout checks, OTA rows, layout fault)
     -
     - 4.2
     -


With the model, agree, logic and flow benches
---------------------------------------------

The CI run of commit 6c6c3af (``.ci/run`` in a fresh clone, empty HOME, eight
cores) took 173.3 CPU-minutes (10,254 s user and 147 s system) and 25.2
minutes of wall time. Its sign-off runs are read as above, from the wall time
of each run's folder.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (min)
     - Longest run (min)
   * - ``sha_cm``
     - 15
     - 48.4
     - 3.9
   * - ``sha_loop``
     - 15
     - 24.0
     - 2.3
   * - ``model`` (3 corners and 10 mismatch samples at tt)
     - 13
     - 21.1
     - 2.3
   * - ``adc_dc``
     - 9
     - 17.9
     - 2.2
   * - ``mdac_loop``
     - 15
     - 17.9
     - 1.8
   * - ``agree`` (block runs and two transistor conversions of five levels)
     - 3
     - 17.4
     - 6.1
   * - ``wake``
     - 3
     - 7.9
     - 2.7
   * - ``sha_cm_ends``
     - 3
     - 2.6
     - 0.9
   * - ``power``
     - 1
     - 1.8
     - 1.8
   * - ``flow`` (ORFS, timing at two corners, power)
     - 1
     - 1.7
     - 1.7
   * - ``mdac_settle``
     - 3
     - 1.4
     - 0.5
   * - ``pd``
     - 3
     - 0.7
     - 0.2
   * - ``logic``, ``bias_start``
     - 1, 3
     - under 0.1
     -
   * - three faults (detector, MDAC capacitor, logic)
     -
     - 149 s of wall time, runs in parallel
     -

An ``agree`` run at ss made two transistor transients of 12.4 us, about
2.3 minutes each, after its block runs of about 1 minute. A model bench run is
about 1.1 CPU-minutes, of which the loop transient takes 45 s and the model's
4096-point sine and 16,384-point ramp in Icarus about 6 s.

After the crossing changes
--------------------------

The CI run of commit 5616307, after the OTA's sense capacitors, CMFB
degeneration and cascode bias changed for the crossings
(``doc/failures/crossing-cm-and-gain.rst``), took 217.2 CPU-minutes (12,888 s
user and 143 s system) and 31.9 minutes of wall time, alone on eight cores.
The transistor benches became slower with the changed OTA, by about a third
for ``sha_cm`` and ``adc_dc`` and about twice for ``wake``. In six of the ten
mismatch samples of the model bench the comparators' DC sweep needed gmin
stepping at every point and took about 70 s instead of 10 s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (min)
     - Longest run (min)
   * - ``sha_cm``
     - 15
     - 61.8
     - 5.5
   * - ``model``
     - 13
     - 27.4
     - 3.0
   * - ``adc_dc``
     - 9
     - 24.4
     - 3.9
   * - ``agree``
     - 3
     - 23.7
     - 8.1
   * - ``sha_loop``
     - 15
     - 23.4
     - 2.1
   * - ``mdac_loop``
     - 15
     - 18.3
     - 1.6
   * - ``wake``
     - 3
     - 14.7
     - 5.3
   * - ``power``
     - 1
     - 3.3
     - 3.3
   * - ``sha_cm_ends``
     - 3
     - 2.7
     - 0.9
   * - ``flow``
     - 1
     - 1.7
     - 1.7
   * - ``mdac_settle``
     - 3
     - 1.7
     - 0.6
   * - ``pd``
     - 3
     - 1.0
     - 0.6
   * - ``logic``, ``bias_start``
     - 1, 3
     - under 0.1
     -
   * - three faults (detector, MDAC capacitor, logic)
     -
     - 204 s of wall time, runs in parallel
     -

An ``agree`` run is one command that makes its block runs and then two
transistor transients one after the other, so its longest run of 8.1 minutes
holds no single simulation over 3.5 minutes (208 s, the first transient at
ss).

Cuts for a 170-minute CI
------------------------

CI took 217 CPU-minutes at 5616307 (table above) and 230 in a fresh clone of
092b740, and it must stay within 170 with about 10 CPU-minutes of rows still
to come. The cuts below take an estimated 57 CPU-minutes out of the benches
without dropping a corner or an ``at`` point, and every row prints the same
figure as before. Each bench was run at tt before the cuts (commit fe2655d)
and after them (commit bd48c7c for ``sha_cm``, the loop benches and the
comparator sweep, 3953966 for ``wake``) with ``signoff sim signoff/adc.toml
BENCH --corner tt``, one or two runs at a time while other work shared the
cores. CPU time is user plus system time of the whole command from
``/usr/bin/time``.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 9 9 32

   * - Bench
     - Cut
     - Runs
     - Before (min)
     - After (min)
     - Figures before and after
   * - ``sha_cm``
     - Input CM levels 125 mV apart within 0.25 V of the point: five levels
       instead of eleven, and at 0.5 and 2.5 V three and the jump instead of
       six and the jump
     - 5
     - 16.6
     - 8.9
     - ``vocm_err_mv`` 23.678, 9.200, 9.768, 18.163 and 23.670 before,
       23.672, 9.352, 9.764, 18.278 and 23.670 after (vicm 0.5 to 2.5 V)
   * - ``model``
     - Comparator DC sweep in 5 mV steps instead of 0.5 mV
     - 11
     - 23.9
     - 13.1
     - the same to the printed digits: ``sndr_db`` 55.218, ``dnl_lsb``
       0.2115, mismatch ``dnl_lsb`` 0.1494 to 0.1829 over ten samples
   * - ``sha_loop``
     - KLU, and only the measured vectors saved
     - 5
     - 8.2
     - 5.9
     - every figure the same (``cm_pm_deg`` 65, 65, 63.82, 62.53, 62.53)
   * - ``mdac_loop``
     - as ``sha_loop``
     - 5
     - 6.5
     - 4.9
     - every figure the same (``cm_pm_deg`` 63.41, 63.41, 59.66, 58.81,
       58.81)
   * - ``wake``
     - Second case from 4.5 us, VDDA at zero for 1.7 us instead of 3.4 us,
       12.9 us instead of 17.5 us
     - 1
     - 3.0
     - 2.2
     - ``t_valid_us`` 4.0508 and ``bad_codes`` 0, both times
   * - ``agree``
     - Comparator sweep as in ``model``
     - 1
     - 6.6
     - 6.1
     - ``code_diff_lsb`` 0, both times

At ss, ``sha_cm`` at vicm 1.5 V took 3.0 CPU-minutes before and 1.8 after
(``vocm_err_mv`` 6.247 and 6.275 mV), and ``wake`` took 2.6 and 1.9
(``t_valid_us`` 4.0508 and ``bad_codes`` 0 both times).

What each cut gives up
~~~~~~~~~~~~~~~~~~~~~~

``sha_cm`` still warms the loops up with a conversion at the first level,
steps the input CM sample by sample in one transient and makes the jump to
the other end and back, as V1 requires. It gives up the levels between the
125 mV grid points, and it steps the CM by 125 mV between conversions
instead of 50 mV. The five points together still cover 0.5 to 2.5 V on one
125 mV grid, with each window's edges and centre. In the run before, the
worst level of each window lay at its edge, at the jump, or in the flat middle
windows (1.0 and 1.5 V) where neighbouring levels differed by at most 0.8 mV.
The figures moved by at most 0.15 mV, against the 1.4 mV by which the hold-end
CM moves between a 1 ns and a 5 ns step (see Accuracy). The printed
``hold_err_mv``, which no row judges, moved by up to 0.28 mV (1.128 to
1.394 mV at vicm 0.5 V), because it is the worst over a different set of
conversions.

The comparator sweep of ``model`` and ``agree`` gives up nothing that the
fit uses. The preamps are linear over a 5 mV step, so the interpolated
thresholds moved by at most 1.6 uV (tt and samples 1 and 5). The saving is
largest in the six mismatch samples whose sweep needs gmin stepping at every
point. In sample 1 the sweep took 7.3 s instead of 85 s. A nodeset on the
comparators' output latches, which sit at their metastable point in reset,
and a 1 Mohm pull-down on them did not remove the gmin stepping, so its cause
was not found and only the coarser sweep was kept.

The loop benches give up nothing. Each ``ac`` solves its operating point
again from the start, with gmin stepping, and in a test deck of three sweep
points at tt this took 93% of the time (about 950 Newton iterations for each
``ac``). KLU factors these faster, and saving only the vectors that
``loop_pm.py`` reads kept that deck at 195 MB instead of 645 MB. The sweep of
R9 (25 mV steps within 0.25 V of each point) and the 10 points per decade are
kept, since halving the points per decade saved only 3%. Nodesets on the
bias generator's nodes did not shorten the operating point (929 iterations
either way).

``wake`` gives up the second code of its first case (a steady-state code 2 us
after the first, which ``adc_dc`` checks at every corner) and 1.7 us of the
wait with VDDA at zero before the second release. The second case now
powers down during a conversion, 0.15 us after the first code is read. The
release still comes with VDDA absent and VDDA still returns 1 us after it, as
R8 requires. Leaving out the 2.9 us of the second conversion saved only 4 s
at tt (176 s against 180 s), although it removed a fifth of the timepoints,
while shortening the stretch with VDDA at zero by 1.7 us saved 45 s more. A
microsecond with VDDA at zero costs far more CPU time than one of converting.

``adc_dc`` is not cut. Its near-full-scale levels moved from +0.9502 and
-0.9521 V (codes 499 and 12) to +0.9893 and -0.9912 V, the middles of codes
509 and 2 under the ideal transfer, so that a conversion takes the SHA and
MDAC through the full swing (W3). At tt it gave codes 509, 2, 320 and 191 at
every vicm, and at ss as well. At ff, vicm 2.5 V, it gave 508 and 3, an error
of 1 LSB at both ends, which is the limit of ``convert_corners``. The other
ff points gave 0 LSB. The deck at fe2655d, with the old first level, failed
its operating point at tt, vicm 1.5 V, in both of two tries (gmin stepping,
source stepping and the transient operating point all failed), while every
run with the new levels converged.

CPU time by corner
~~~~~~~~~~~~~~~~~~

The table gives each bench's CPU time after the cuts, from ``signoff sim
signoff/adc.toml BENCH --corner tt`` and ``--corner ss,ff`` with one run at a
time, while one other bench ran beside it and other work shared the cores. A
corner's figure for a bench of several runs is the sum of its runs, read
from the end times of the runs in order. ``model`` counts the ten mismatch
samples at tt and one run at ss and at ff, as CI runs it. The last column is
the longest single ngspice run at ss or ff (the runs at tt were timed only
together), and for ``agree`` the longest of its transistor transients.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (min)
     - ss (min)
     - ff (min)
     - Total (min)
     - Longest at ss or ff (min)
   * - ``sha_cm``
     - 8.9
     - 8.5
     - 8.0
     - 25.4
     - 1.8 (ss, 2.0 V)
   * - ``adc_dc``
     - 7.3
     - 6.5
     - 5.9
     - 19.7
     - 2.4 (ss, 1.5 V)
   * - ``agree``
     - 6.1
     - 5.2
     - 5.3
     - 16.6
     - 2.3 (ff, second transient)
   * - ``sha_loop``
     - 5.9
     - 5.9
     - 4.7
     - 16.5
     - 1.5 (ss, 2.0 V)
   * - ``model``
     - 13.1
     - 1.1
     - 1.2
     - 15.4
     - 1.2 (ff, the whole run)
   * - ``mdac_loop``
     - 4.9
     - 3.8
     - 4.0
     - 12.7
     - 1.0 (ff, 2.0 V)
   * - ``wake``
     - 2.2
     - 1.9
     - 1.8
     - 5.9
     - 1.9 (ss), 2.2 at tt

Every gating row held in the runs after the cuts. ``agree`` gave ``code_diff_lsb`` 0 at ss and 1
at ff, the limit that W8 reports, and it was not run at ff before the cuts.
``sha_cm`` gave at most 6.8 mV at ss and 26.985 mV at ff (vicm 2.5 V).

Estimate for CI
~~~~~~~~~~~~~~~

Runs in CI share eight cores eight at a time and take more CPU time than the
runs above, so the estimate scales each bench's CI figure at 5616307 by its
own ratio of after to before at tt: 0.53 for ``sha_cm``, 0.93 for ``agree``,
0.72 for ``sha_loop``, 0.75 for ``mdac_loop`` and 0.73 for ``wake`` (0.75 at
ss). For ``model`` it is 0.55 at tt with the samples, and 0.58 when the runs
at ss and ff are taken to save the 12 s that the sweep saved at tt. This
gives ``sha_cm`` 33.0, ``model`` 15.8, ``adc_dc`` 24.4, ``agree`` 22.0,
``sha_loop`` 16.8, ``mdac_loop`` 13.7 and ``wake`` 10.7 CPU-minutes, with
10.4 for the benches left as they were (``power``, ``sha_cm_ends``,
``flow``, ``mdac_settle``, ``pd``). The sign-off benches then take about 147
CPU-minutes instead of 204, and the whole ``.ci/run`` about 160 instead of
217, or about 170 with the rows still to come. This is an estimate from
single benches, not a measured CI run, so measure the next CI run the same
way before you add to it.

With the select-margin bench and the mismatch rows
--------------------------------------------------

The CI run of commit 5b3398d (``.ci/run`` in a fresh clone, empty HOME, eight
cores) took 148.9 CPU-minutes (8,833.5 s user and 98.3 s system) and 23.9
minutes of wall time. ``make crossings`` ran beside it at the lowest
priority, on the same eight cores, so the CPU time may read a few percent
high. The table reads each run's time from its folder (from the deck written
to the post script's log), which for one-thread runs sharing eight cores is
close to its CPU time. The runs add up to 142 minutes, and the faults (158 s
of wall time, in parallel), the build and the tests take the rest.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (min)
     - Longest run (min)
   * - ``sha_cm``
     - 15
     - 28.6
     - 2.2
   * - ``agree``
     - 3
     - 21.7
     - 7.4 (one command: block runs and two transients)
   * - ``adc_dc``
     - 9
     - 20.4
     - 2.5
   * - ``model``
     - 13
     - 15.6
     - 1.4
   * - ``sha_loop``
     - 15
     - 15.6
     - 1.5
   * - ``mdac_loop``
     - 15
     - 13.3
     - 1.2
   * - ``wake``
     - 3
     - 7.6
     - 2.6
   * - ``ota_cm_dc`` (3 nominal runs, 40 samples at tt and ff)
     - 43
     - 5.6
     - 0.2
   * - ``sha_cm_ends``
     - 3
     - 2.8
     - 1.0
   * - ``ota_offset`` (30 samples at three input CMs)
     - 90
     - 2.7
     - 0.1
   * - ``power``
     - 1
     - 2.2
     - 2.2
   * - ``flow``
     - 1
     - 2.0
     - 2.0
   * - ``mdac_settle``
     - 3
     - 1.9
     - 0.6
   * - ``latch_edge``
     - 3
     - 1.1
     - 0.4
   * - ``pd``
     - 3
     - 0.8
     - 0.3
   * - ``ota_gain``, ``bias_start``, ``logic``
     - 9, 3, 1
     - 0.4
     - under 0.1

On a 2-core machine the same run would take about 75 minutes of simulation
and a few of build and tests, inside CI's 120. A second fresh-clone run, of
commit f5bd68f (the same circuits and benches) alone on the machine, took
160.4 CPU-minutes (9,528.2 s user and 98.6 s system) and 24.0 minutes of wall
time, so the spread between runs is about 8%; about 80 minutes on two cores.

With the drawn levels, the comparators and the reference source
---------------------------------------------------------------

Drawing the SHA and MDAC levels and the comparators, and driving the
reference pins through ``benches/refsource.inc``, changed the decks that every
converter bench simulates. Each variant below is a copy of the ``sha_cm_ends``
deck at tt (commit 2199f20, 100 nF at the pins) run with ``ngspice -b``
without the sign-off's ``.spiceinit``, five at a time beside the crossings
run. CPU time is user time.

.. list-table::
   :header-rows: 1

   * - Variant
     - Accepted, rejected timepoints
     - CPU (s)
   * - drawn levels and comparators, reference source
     - 10,669, 2,781
     - 63.0
   * - drawn levels and comparators, ideal references through 50 ohm
     - 8,143, 1,871
     - 53.4
   * - schematic levels, drawn comparators, ideal references
     - 8,272, 1,849
     - 53.3
   * - schematic levels and comparators, ideal references
     - 8,193, 1,787
     - 52.5
   * - drawn levels, schematic comparators, reference source
     - 10,966, 2,944
     - 65.0

The drawn blocks cost no more than their schematics, while the bond wires add
about 30% of the timepoints and 19% of the time. Damping the wires with
10 ohm instead of 30 ohm took ``adc_dc`` at tt and vicm 0.5 V from 156 to
146 CPU-seconds and left ``sha_cm`` at vicm 1.5 V at 131 s, with the same
figures, so the 30 ohm were kept. ``.option itl4=30`` changed nothing, and
``trtol=10`` saved 13% of ``sha_cm`` but moved ``vocm_err_mv`` from 5.53 to
5.81 mV, so neither was taken. A ``sha_cm`` run at vicm 1.5 V takes 21,279
accepted and 5,504 rejected timepoints, 4.0 Newton iterations each, and 69% of
its time in device load.

Two solver settings were changed:

- The model's block deck (``benches/model/loop.inc``) took 468 CPU-seconds at
  ff with KLU and the reference source, 108 s on the default solver and 61 s
  with KLU and ideal references. At tt it takes 70 s with KLU and 97 s
  without. The deck now uses the default solver, because the ff run alone
  came near the 10 CPU-minutes that a simulation may take.
- The loop benches use KLU again with gmin at 1e-10 S
  (``doc/failures/klu-loop-operating-point.rst``). ``sha_loop`` and
  ``mdac_loop`` at tt, ss and ff gave the same figures in all 30 runs and
  took 13.8 and 10.7 CPU-minutes, four runs at a time. A scratch deck of
  three sweep points took 16.2 CPU-seconds with KLU and 21.7 without.

The CI run of commit 2dff525 (``.ci/run`` in a fresh clone, empty HOME, eight
cores, alone on the machine) took 167.1 CPU-minutes (9,920.9 s user and
105.6 s system) and 27.9 minutes of wall time, with every drawn block
extracted and the reference pins on their source. The table reads each run's
time from its folder with ``python3 benches/run_times.py
build/signoff/NAME/spec`` (the time from a run's command file to its log's
last write, which for one-thread runs sharing eight cores is close to its CPU
time). The runs add up to 165.2 minutes, and the other faults, the layout
checks, the build and the tests take the rest.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - CPU (min)
     - Longest run (min)
   * - ``adc``: ``sha_cm``
     - 15
     - 37.1
     - 3.1
   * - ``adc``: ``model``
     - 13
     - 22.3
     - 1.8
   * - ``adc``: ``agree``
     - 3
     - 20.4
     - 6.9 (one command: block runs and two transients)
   * - ``adc``: ``adc_dc``
     - 9
     - 19.8
     - 2.3
   * - ``adc``: ``sha_loop``
     - 15
     - 13.4
     - 1.2
   * - ``adc``: ``mdac_loop``
     - 15
     - 10.2
     - 1.0
   * - ``adc``: ``wake``
     - 3
     - 6.9
     - 2.4
   * - ``adc``: ``sha_cm_ends``
     - 3
     - 3.0
     - 1.0
   * - ``adc``: ``power``, ``flow``, ``mdac_settle``, ``latch_edge``, ``pd``,
       ``bias_start``, ``logic``
     - 15
     - 6.8
     - 1.9
   * - ``adc`` faults: MDAC capacitor, detector (the reference decoder's and
       the logic fault's runs are not in the folder count)
     - 8
     - 13.7
     - 3.6
   * - ``ota``: ``ota_cm_dc``, ``ota_offset``, ``ota_gain``
     - 142
     - 6.6
     - 0.1
   * - ``sha``: ``sha_hold``
     - 3
     - 2.4
     - 0.9
   * - ``comp``: ``comp_offset``
     - 33
     - 1.9
     - 0.1
   * - ``mdac``: ``mdac_gain``
     - 3
     - 0.6
     - 0.2

Against the run of commit 5b3398d, ``sha_cm`` grew from 28.6 to 37.1
CPU-minutes and ``model`` from 15.6 to 22.3, mostly from the bond wires'
timepoints and the model's block deck on the default solver, while ``agree``
fell from 21.7 to 20.4 and the loop benches from 28.9 to 23.6. No single
simulation took more than 3.6 CPU-minutes. On a 2-core machine the whole run
would take about 84 minutes, inside CI's 120.

With the resized OTA, the bias flag and the release rows
--------------------------------------------------------

The CI run of commit 24d96ef (``.ci/run`` in a fresh clone, empty HOME, eight
cores, alone on the machine) took 210.3 CPU-minutes (12,493.8 s user and
124.0 s system) and 34.3 minutes of wall time. Since 2dff525 the OTA was
resized twice (``doc/failures/sha-cm-hot-input-hold.rst``,
``doc/failures/release-cm-recovery.rst``), ``sha_cm`` converts each level at
both input signs, and the bias flag's mismatch rows, the BIASOK rows and the
wake-up's mismatch and release rows were added. The table is read as above,
with ``python3 benches/run_times.py``; the faults are read from their own
folders.

.. list-table::
   :header-rows: 1

   * - Configuration, bench
     - Runs
     - CPU (min)
     - Longest run (min)
   * - ``adc``: ``sha_cm``
     - 15
     - 44.2
     - 5.2
   * - ``adc``: ``adc_dc``
     - 9
     - 31.8
     - 3.9
   * - ``adc``: ``model``
     - 13
     - 25.5
     - 2.1
   * - ``adc``: ``agree``
     - 3
     - 24.2
     - 8.5 (one command: block runs and two transients)
   * - ``adc``: ``sha_loop``
     - 15
     - 15.2
     - 1.4
   * - ``adc``: ``mdac_loop``
     - 15
     - 12.2
     - 1.1
   * - ``adc``: ``wake`` (3 nominal runs, 3 samples of the first case at tt)
     - 6
     - 12.0
     - 3.0
   * - ``adc``: ``sha_cm_ends``
     - 3
     - 3.5
     - 1.3
   * - ``adc``: ``bias_flag`` (3 nominal runs, 40 samples at each corner)
     - 123
     - 2.3
     - under 0.1
   * - ``adc``: ``power``, ``mdac_settle``, ``flow``, ``latch_edge``,
       ``bias_start`` (63 runs), ``pd``, ``logic``
     - 75
     - 9.5
     - 2.6
   * - ``adc`` faults: MDAC capacitor, detector, reference decoder, logic
     - 10
     - 9.6
     - 2.0
   * - ``ota``: ``ota_cm_dc``, ``ota_offset``, ``ota_gain``
     - 142
     - 6.9
     - 0.1
   * - ``sha``: ``sha_hold``
     - 3
     - 2.6
     - 0.9
   * - ``comp``: ``comp_offset``
     - 33
     - 2.1
     - 0.1
   * - ``mdac``: ``mdac_gain``
     - 3
     - 0.6
     - 0.2

The runs add up to 202.2 minutes, and the layout checks, the build and the
tests take the rest. Against the run of commit 2dff525, ``adc_dc`` grew from
19.8 to 31.8 CPU-minutes, ``sha_cm`` from 37.1 to 44.2 and ``wake`` from 6.9
to 12.0 (twice the runs). The longest single simulation took 5.2
CPU-minutes. The run is over the 170 CPU-minutes set for CI: on a 2-core
machine it would take about 105 minutes, inside CI's 120 with little room.
