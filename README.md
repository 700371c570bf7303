# adc9

adc9 is a 9-bit, 500 kS/s cyclic ADC hard macro for the telemetry channel of a
SKY130 power-management chip. It digitises a differential input of 2 V
peak-to-peak full scale whose common mode may sit anywhere from 0.5 V to 2.5 V.
Its sample-and-hold amplifier uses a fully differential folded-cascode OTA
with NMOS and PMOS input pairs, and an input common-mode detector, one pair
sensing a low input CM and one a high one, steers the tail current of the CMFB
amplifier so that the output CM stays at VCM over that range.

```
 INP,INN ─┬─▶ SHA ──────────┬──▶ MDAC ──┐ residue
          │  (ota + caps)   │  (ota+caps)│
          │      ▲          ▼            │
          │      └──── residue ◀─────────┘
          │            comp H, comp L ◀── ladder ◀── VREFP, VREFN
 CLK ──▶ lvlshift ─▶ clkgen ─▶ swdrv, refdec ─▶ switches
 PD ───▶ lvlshift_pd ─▶ bias ─▶ every block;  bias ─▶ BIASOK ─▶ adc_seq
 CLK, PD ─▶ adc_seq (RTL, VDDD) ─▶ enables ─▶ sky130_fd_sc_hd buffers ─▶ lvlshift
                    ◀── comparator copies          ─▶ D[8:0], VALID
```

The analog blocks are hand-written SPICE on g5v0d10v5 devices, cap_mim_m3_1
capacitors and res_high_po resistors (`cells/`, with the levels `sha`, `mdac`
and `adc9_core` in `levels/`). The sequencer with its RSD correction is
SystemVerilog (`rtl/`), run inside the transistor benches through ngspice's
d_cosim with Icarus. A real-number SystemVerilog model of the analog core
(`model/`), fitted at each corner from block runs on transistors, carries the
spectrum and linearity (`doc/model.rst`), and `flow/` takes the sequencer
through the stock OpenROAD flow (`doc/flow.rst`). The datasheet is
`doc/datasheet.rst`; the review of the
plan is `doc/design_review.rst`, and `doc/failures/` keeps one note for every
design failure met.

## Results

Figures from the CI run of commit 24d96ef (`.ci/run` in a fresh clone, empty
HOME, 34 minutes on eight cores, 210 CPU-minutes), in which `signoff run` gave
SIGNOFF PASS for every configuration: `signoff/adc.toml`, `ota.toml`,
`sha.toml`, `mdac.toml` and `comp.toml`. The OTA core, the SHA and MDAC levels
and the comparators are drawn, and the converter's benches simulate their
extracted netlists (`doc/layout.rst`), the other blocks their schematics; the
reference pins are driven through the source that the datasheet states. Model
rows come from the real-number model fitted at each corner from block runs on
the same netlists (`doc/model.rst`), and the flow rows from the sequencer's
routed layout (`doc/flow.rst`). Worst over the corners tt, ss and ff and over
each row's `at` points; a row with samples gives the worst sample.
`doc/datasheet.rst` gives the figures as a user guide.

| Row | Limit | Worst | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| sha_output_cm | ≤ 30 mV | 12.4 mV | 10.1 | 12.4 | 10.4 | met, extracted, inputs of +0.985 V and -0.985 V |
| sha_output_cm_margin (own row) | ≤ 24 mV | 12.4 mV | 10.1 | 12.4 | 10.4 | met, extracted |
| sha_output_cm_ends (own row) | ≤ 30 mV | 11.4 mV | 8.4 | 11.4 | 7.3 | met, extracted |
| sha_cm_loop_pm | ≥ 45° | 59.8° | 60.1 | 59.8 | 60.1 | met, extracted |
| sha_dm_loop_pm | ≥ 45° | 67.1° | 67.4 | 67.1 | 67.8 | met, extracted |
| mdac_cm_loop_pm | ≥ 45° | 55.5° | 55.9 | 55.5 | 56.1 | met, extracted |
| mdac_dm_loop_pm | ≥ 45° | 70.3° | 70.4 | 70.4 | 70.3 | met, extracted |
| mdac_settling | ≤ 70 ns | 35.2 ns | 25.1 | 35.2 | 19.9 | met, extracted |
| select_margin (own row) | ≥ 1 ns | 2.54 ns | 2.56 | 2.71 | 2.54 | met, extracted |
| comp_kick (own row) | ≤ 1.36 mV | 0.62 mV | 0.48 | 0.44 | 0.62 | met, extracted |
| convert_typical | ≤ 1 LSB | 0 LSB | 0 | | | met, extracted |
| convert_corners | ≤ 1 LSB | 1 LSB | 0 | 0 | 1 | met, extracted |
| bias_startup | ≤ 1.5 µs | 0.61 µs | 0.49 | 0.61 | 0.42 | met, schematic (bias) |
| biasok_time (own row) | ≤ 0.6 µs | 0.46 µs | 0.36 | 0.46 | 0.31 | met, schematic (bias) |
| biasok_time_mismatch (own row) | ≤ 0.6 µs, 20 samples | 0.50 µs | 0.38 | 0.50 | 0.32 | met, schematic (bias) |
| biasok_start_mismatch (own row) | ≥ 90 %, 20 samples | 107.9 % | 109.3 | 109.0 | 107.9 | met, schematic (bias) |
| bias_flag_mismatch (own row) | 0 parts, 40 samples | 0 | 0 | 0 | 0 | met, schematic (bias) |
| bias_flag_margin (own row) | sigma/mean ≤ 0.2, 40 samples | 0.167 | 0.108 | 0.167 | 0.069 | met, schematic (bias) |
| bias_flag_pd, bias_flag_vdda_absent (own rows) | 0 parts | 0 | 0 | 0 | 0 | met, schematic (bias) |
| wake_first_code | ≤ 5 µs | 4.05 µs | 4.05 | 4.05 | 4.05 | met, extracted |
| wake_first_code_mismatch (own row) | ≤ 5 µs, 3 samples | 4.05 µs | 4.05 | | | met, extracted |
| wake_no_false_code | 0 codes | 0 | 0 | 0 | 0 | met, extracted |
| wake_first_cm (own row) | ≤ 30 mV | 9.9 mV | 4.5 | 9.9 | 5.4 | met, extracted, first conversion after each release |
| wake_first_cm_mismatch (own row) | ≤ 30 mV, 3 samples | 8.1 mV | 8.1 | | | met, extracted |
| wake_cm_recovery (own row) | ≤ 1.5 µs | 1.05 µs | 1.05 | 1.05 | 0.65 | met, extracted |
| wake_cm_recovery_mismatch (own row) | ≤ 1.5 µs, 3 samples | 1.05 µs | 1.05 | | | met, extracted |
| supply_power | ≤ 14 mW | 8.52 mW | 8.52 | | | met, extracted |
| powerdown_current | reported | 15.7 µA | 12.5 | 10.3 | 15.7 | stretch, extracted |
| sha_output_cm_tight | ≤ 10 mV | 12.4 mV | 10.1 | 12.4 | 10.4 | stretch, missed at tt, ss and ff |
| logic_reset | 0 outputs | 0 | 0 | | | met, RTL |
| logic_bench | 0 failures | 0 | 0 | | | met, RTL around the model |
| model_sndr | ≥ 49 dB | 54.39 dB | 54.85 | 54.79 | 54.39 | met, model |
| model_agreement | ≤ 1 LSB | 1 LSB | 1 | 1 | 1 | met, model and extracted |
| model_dnl_mismatch | ≤ 0.5 LSB | 0.25 LSB | 0.25 | | | stretch, model, 10 samples |
| flow_routed | 0 violations | 0 | | | | met, flow |
| flow_setup_slow, flow_hold_slow | ≥ 0 ns | 8.13, 0.631 ns | | | | met, flow |
| flow_setup_fast, flow_hold_fast | ≥ 0 ns | 9.36, 0.154 ns | | | | met, flow |
| ota_offset_sigma | ≤ 3 mV | 1.99 mV | 1.99 | | | met, extracted (vicm 2.5 V; 1.80 and 1.70 mV at 0.5 and 1.5 V) |
| ota_dc_gain (own row) | ≥ 69 dB | 75.7 dB | 78.7 | 79.4 | 75.7 | met, extracted |
| ota_dc_gain_full_scale (own row) | ≥ 69 dB | 69.8 dB | 76.6 | 78.2 | 69.8 | met, extracted |
| cm_feedforward_error (own row) | ≤ 24 mV | 5.7 mV | 5.7 | 4.1 | 5.6 | met, extracted |
| cm_feedforward_error_mismatch (own row) | ≤ 24 mV, 20 samples | 18.3 mV | 17.8 | | 18.3 | met, extracted |
| core_area | reported | 127,442 µm² | | | | stretch, drawn core |
| sha_hold_error (sha.toml) | ≤ 1 mV | 0.083 mV | 0.063 | 0.083 | 0.004 | met, extracted level |
| mdac_gain_error (mdac.toml) | ≤ 0.1% | 0.047% | 0.041 | 0.023 | 0.047 | met, extracted level |
| comp_decision_time (comp.toml) | ≤ 2 ns | 1.61 ns | 1.47 | 1.54 | 1.61 | met, extracted |
| comp_offset_sigma_high, _low (comp.toml) | ≤ 30 mV | 13.0 mV | 11.5, 13.0 | | | met, extracted, 30 samples |
| sha_area, mdac_area, comp area | reported | 166,393, 195,345, 18,712 µm² | | | | stretch, drawn |

Supply power counts the analog core, the level shifters and the logic output
buffers on transistors. The sequencer itself runs as RTL there, and its routed
layout draws about 30 uW at 5 MHz by OpenROAD's estimate with the logic
bench's activity (30.2 uW in the same CI run). The power-down current is taken with CLK running; with CLK
stopped it is 0.002 to 0.065 µA, and `doc/powerdown_current.rst` shows that
the rest is the clock path. The offset is the sigma of 30 fixed-seed mismatch
samples at tt. `signoff/pending` gives the reason for every open row, and
`doc/attempts.rst` the attempts made on them. `doc/crossings.rst` records each
block's shortest bench and the converter's benches at the crossings of the
specification's ranges (`make crossings`), and `doc/sha_cm_mismatch.rst` the
SHA output CM with fixed-seed mismatch (`make cm-mismatch`).

The whole-converter benches restore ngspice's trtol, which XSPICE devices cut
to 1, and take steps of at most 5 ns between clock edges. The extracted blocks
join each device's parallel fingers into one transistor with a multiplier
(the OTA simulates 76 transistors, not 532). In the CI run of commit 24d96ef
an `adc_dc` run took 3.5 CPU-minutes on average and 3.9 at most, the longest
single deck was a `sha_cm` run of 5.2 CPU-minutes, and the agree command,
which makes its block runs and two transients one after the other, took 8.5.
`doc/simulation_cost.rst` has the profile and the CPU time of each bench.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the build
machines (read `signoff help`). `.ci/run` runs `signoff run` on every
configuration in `signoff/`. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`
with its reason, which `.ci/run` prints.

## Use

Set up a fresh machine of the project's kind and convert four DC levels on
transistors at the typical corner, printing the codes against the ideal
transfer:

    make setup convert

`make convert` first draws the OTA core, the comparator and the SHA and
MDAC levels and extracts them (`make layout`, about a minute in Magic), so
that the conversion runs on the extracted blocks. While it runs
it prints the simulated time every microsecond and each code as the sequencer
gives it, and at the end the CPU and wall time and the codes against the ideal
transfer. `make setup` adds the time pip takes to install the packages of
`requirements.txt`, which depends on the network.

Take a quick look at the converter's spectrum and linearity on the model at
tt, from the committed parameter file `model/params/tt.txt` (a few seconds;
the plots go to `build/model`):

    make model

`make model-params` fits that file again on transistors (about 1.5
CPU-minutes), and `make flow` takes the sequencer through the stock OpenROAD
flow and prints its routing violations, slack and power (about 2
CPU-minutes).

Run the tests (measurement code, the model and the sequencer's testbenches):

    make test

`make sweep-gm` records the OTA's transconductance against input CM in
`doc/ota_gm_sweep.rst`, and `make cell-checks` runs the comparator, level
shifter, clock generator and switch driver benches at tt, ss and ff and
records their figures and failures in `doc/cell_checks.rst` (about 7
CPU-minutes, three runs at a time). `make cm-dc` records the OTA's CM
feed-forward error against input CM at ss, tt and ff in `doc/ota_cm_dc.rst`
(seconds), and `make crossings` runs each block's shortest bench and the
converter's benches at the crossings of the specification's ranges
(`signoff/crossings/`) and records them in `doc/crossings.rst`, failures too
(570 CPU-minutes and 87 minutes of wall time at commit 667a228, up to twelve
runs at a time); `python3 benches/cell_checks.py crossings --reuse COMMIT` judges
the folders of the last such run, made at COMMIT, again and rewrites the
record without simulating. `make cm-mismatch` runs
`sha_cm_ends` for 20 fixed-seed mismatch samples at tt and ff and records them
in `doc/sha_cm_mismatch.rst` (93 CPU-minutes at commit 24d96ef, eight runs at a time). `signoff sim signoff/adc.toml BENCH --corner tt` runs one bench at one
corner while you design; `signoff/ota.toml` holds the OTA core's own benches
and rows, its layout checks and its layout fault, and `signoff/sha.toml`,
`mdac.toml` and `comp.toml` those of the other drawn blocks. `make layout`
builds `build/gds/NAME.gds` and the extracted netlist `build/pex/NAME.spice`
of each drawn block (ota, comp, sha, mdac), and `make layout-png` redraws
`doc/plots/NAME_layout.png` (`doc/layout.rst`).
`python3 benches/ref_charge.py build/signoff/adc/spec/adc_dc/tt_vicm_0.5`
reruns a converter run with the reference pins recorded and prints their
charge and error (`doc/datasheet.rst`, Reference pins), and
`python3 benches/run_times.py build/signoff/adc/spec` prints the CPU minutes
of each bench of a sign-off run.

## Tools

ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, Yosys,
OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), Magic, Netgen, KLayout, Python 3 with numpy and pytest, and the SKY130 PDK under
`$PDK_ROOT`, all of which the machine kind provides; `make setup` installs the
Python packages of `requirements.txt`.
