Loop benches' operating point under KLU
=======================================

With the full-scale gain core, ``sha_loop`` at tt gave no margin at ADC input
CM 0.5 and 1.0 V (the differential loop gain at 10 kHz read -34 dB at an OTA
input CM of 0.75 V), and ``mdac_loop`` at ss failed its operating point at
1.5 V with "Transient op failed, timestep too small".

Cause: KLU (``.option klu``) did not converge the operating point that each
sweep point recomputes. Gmin and source stepping failed, and the transient
operating point that ngspice falls back to settled with the SHA's outputs at
1.76 V and its inputs at 1.26 V instead of 1.50 and 0.50 V. In one run at tt
and 0.5 V, 70 of the sweep's operating points fell back so, and the run took
296 CPU-seconds.

Fix: the two loop benches use the default solver again. The same run finds
every operating point directly in 68 CPU-seconds, and ``sha_loop`` at tt and
``mdac_loop`` at ss meet their rows at every point (62.6 and 58.3 deg at
worst). The transient benches keep KLU, which converges there.

With both levels drawn the loop benches raise gmin to 1e-10 S
(``doc/failures/loop-reset-operating-point.rst``). KLU then finds every
operating point, and ``signoff sim signoff/adc.toml sha_loop`` and
``mdac_loop`` at tt, ss and ff gave the same figures in all 30 runs as the
default solver, in 13.8 and 10.7 CPU-minutes (the circuit of commit 2babbf7).
Both loop benches take KLU again.
