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
d_cosim with Icarus. The datasheet is `doc/datasheet.rst`; the review of the
plan is `doc/design_review.rst`, and `doc/failures/` keeps one note for every
design failure met.

## Results

Figures from `signoff run signoff/adc.toml` at commit c9e0217 (18 minutes on
eight cores, 114 CPU-minutes including the planted fault's rerun), all on the
schematic with estimated wiring and the bias generator's own current; none is
from the model or an extracted layout yet. Worst over the corners tt, ss and ff
and over each row's `at` points. The OTA's own rows come from
`signoff run signoff/ota.toml` at commit aedcdad on the schematic, since the
core is not drawn yet.

| Row | Limit | Worst | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| sha_output_cm | ≤ 30 mV | 24.3 mV | 18.1 | 10.7 | 24.3 | met |
| sha_output_cm_ends (own row) | ≤ 30 mV | 24.3 mV | 17.8 | 10.1 | 24.3 | met |
| sha_cm_loop_pm | ≥ 45° | 60.7° | 64.2 | 64.9 | 60.7 | met |
| sha_dm_loop_pm | ≥ 45° | 75.2° | 75.9 | 78.1 | 75.2 | met |
| mdac_cm_loop_pm | ≥ 45° | 56.3° | 60.3 | 63.0 | 56.3 | met |
| mdac_dm_loop_pm | ≥ 45° | 76.5° | 77.3 | 79.0 | 76.5 | met |
| mdac_settling | ≤ 70 ns | 32.6 ns | 23.2 | 32.6 | 18.6 | met |
| convert_typical | ≤ 1 LSB | 1 LSB | 1 | | | met |
| convert_corners | ≤ 1 LSB | 1 LSB | 1 | 0 | 0 | met |
| bias_startup | ≤ 1.5 µs | 0.60 µs | 0.54 | 0.60 | 0.46 | met |
| wake_first_code | ≤ 5 µs | 4.05 µs | 4.05 | 4.05 | 4.05 | met |
| wake_no_false_code | 0 codes | 0 | 0 | 0 | 0 | met |
| supply_power | ≤ 14 mW | 8.17 mW | 8.17 | | | met |
| powerdown_current | reported | 12.2 µA | 9.9 | 8.3 | 12.2 | stretch |
| sha_output_cm_tight | ≤ 10 mV | 24.3 mV | 18.1 | 10.7 | 24.3 | stretch, missed |
| logic_reset | 0 outputs | 0 | 0 | | | met |
| ota_offset_sigma | ≤ 3 mV | 2.30 mV | 2.30 | | | met on the schematic; judged on the drawn core, not drawn yet |
| ota_dc_gain (own row) | ≥ 69 dB | 72.9 dB | 78.3 | 80.6 | 72.9 | met on the schematic; as above |
| cm_feedforward_error (own row) | ≤ 24 mV | 16.4 mV | 12.1 | 7.2 | 16.4 | met on the schematic; as above |
| ota_dc_gain_full_scale (own row) | ≥ 69 dB | 62.6 dB | 73.9 | 76.7 | 62.6 | stretch, missed at ff |
| model_sndr, model_agreement, logic_bench, flow_* | | | | | | not built |
| model_dnl_mismatch, core_area | | | | | | stretch, not built |

Supply power counts the analog core, the level shifters and the logic output
buffers on transistors; the sequencer itself runs as RTL and its power is not
in the figure. The power-down current is taken with CLK running; with CLK
stopped it is 0.001 to 0.063 µA, and `doc/powerdown_current.rst` shows that
the rest is the clock path. The offset is the sigma of 30 fixed-seed mismatch
samples at tt. `signoff/pending` gives the reason for every open row, and
`doc/attempts.rst` the attempts made on them. `doc/crossings.rst` records each
block's shortest bench at the crossings of the specification's ranges
(`make crossings`).

The whole-converter benches restore ngspice's trtol, which XSPICE devices cut
to 1, and take steps of at most 5 ns between clock edges. An `adc_dc` run
takes about 2.2 CPU-minutes at tt instead of 6.7 with the same codes, and a
`wake` run 3.0 instead of 9.0. `doc/simulation_cost.rst` has the profile and a
table for each bench.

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

The conversion takes about 2.5 CPU-minutes and 2.5 minutes of wall time on one
core. While it runs it prints the simulated time every microsecond and each
code as the sequencer gives it, and at the end the CPU and wall time and the
codes against the ideal transfer. `make setup` adds the time pip takes to
install the packages of `requirements.txt`, which depends on the network.

Run the tests (measurement code and the sequencer's testbenches):

    make test

`make sweep-gm` records the OTA's transconductance against input CM in
`doc/ota_gm_sweep.rst`, and `make cell-checks` runs the comparator, level
shifter, clock generator and switch driver benches at tt, ss and ff and
records their figures and failures in `doc/cell_checks.rst` (about 7
CPU-minutes, three runs at a time). `make cm-dc` records the OTA's CM
feed-forward error against input CM at ss, tt and ff in `doc/ota_cm_dc.rst`
(seconds), and `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges (`signoff/crossings/`) and records
them in `doc/crossings.rst`, failures too (about 40 CPU-minutes, six runs at a
time). `signoff sim signoff/adc.toml BENCH --corner tt` runs one bench at one
corner while you design; `signoff/ota.toml` holds the OTA core's own benches
and rows.

## Tools

ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator, Yosys, Python 3
with numpy and pytest, and the SKY130 PDK under `$PDK_ROOT`, all of which the
machine kind provides; `make setup` installs the Python packages of
`requirements.txt`.
