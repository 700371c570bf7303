"""Datasheet plots from the progress lines that a signoff run leaves.

Run as ``python3 doc/plots/make_plots.py build/signoff/adc`` after
``signoff run signoff/adc.toml``; it writes the PNG files beside itself.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.linearity import dnl_inl_ramp  # noqa: E402
from measure.plots import plot_linearity, plot_spectrum  # noqa: E402
from measure.spectrum import sndr  # noqa: E402
from model.run import SAMPLE_RATE, SINE_CYCLES  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ("ss", "tt", "ff")
CM_LINE = re.compile(r"^conversion \d+ at ([0-9.]+) V(?:, [-+0-9.]+ V input)?(?: \(jump\))?: output CM error ([-+0-9.]+) mV worst of \d+ holds, "
                     r"hold error ([-0-9.]+) mV")
LOOP_LINE = re.compile(r"^at ([0-9.]+) V: dm ([-0-9.]+) deg at [0-9.]+ MHz, cm \(cmfb\) ([-0-9.]+) deg"
                       r" at [0-9.]+ MHz, cm \(out\) ([-0-9.]+) deg")


def collect(folder, bench, pattern):
    points = {corner: {} for corner in CORNERS}
    for log in sorted((folder / "spec" / bench).glob("*/post.log")):
        corner = log.parent.name.split("_")[0]
        if corner not in points:
            continue
        for line in log.read_text().splitlines():
            match = pattern.match(line)
            if match:
                values = [float(x) for x in match.groups()]
                # a level met more than once (both input signs, the jump back) keeps its larger figures
                known = points[corner].get(values[0], [0.0] * (len(values) - 1))
                points[corner][values[0]] = [max(abs(v), k) for v, k in zip(values[1:], known)]
    if not any(points.values()):
        raise SystemExit(f"make_plots: no {bench} progress lines under {folder}")
    return points


def plot_cm(folder):
    points = collect(folder, "sha_cm", CM_LINE)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        xs = sorted(points[corner])
        ax.plot(xs, [points[corner][x][0] for x in xs], marker=".", label=corner)
    ax.axhline(30, color="grey", linestyle="--", linewidth=0.8)
    ax.set_xlabel("ADC input common mode (V)")
    ax.set_ylabel("SHA output CM error (mV)")
    ax.set_title("Worst output CM error over the nine holds")
    ax.legend()
    fig.tight_layout()
    fig.savefig(HERE / "sha_output_cm.png")


def plot_loops(folder):
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for bench, style in (("sha_loop", "-"), ("mdac_loop", "--")):
        points = collect(folder, bench, LOOP_LINE)
        for corner in CORNERS:
            xs = sorted(points[corner])
            ax.plot(xs, [min(points[corner][x][1:]) for x in xs], style, label=f"{bench} {corner}")
    ax.axhline(45, color="grey", linestyle=":", linewidth=0.8)
    ax.set_xlabel("OTA input common mode (V)")
    ax.set_ylabel("CM loop phase margin (deg)")
    ax.set_title("Lower of the CMFB and output breaks, hold")
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(HERE / "cm_loop_margin.png")


def read_codes(path):
    return [int(line) for line in path.read_text().split()]


def plot_model(folder):
    runs = {}
    for corner in CORNERS:
        path = folder / "spec" / "model" / corner / "sine_codes.txt"
        if not path.is_file():
            raise SystemExit(f"make_plots: no model codes at {path}")
        runs[corner] = sndr(read_codes(path), SINE_CYCLES)
    worst = min(runs, key=runs.get)
    print(f"model SNDR {', '.join(f'{c} {v:.2f} dB' for c, v in runs.items())}; worst {worst}")
    codes = read_codes(folder / "spec" / "model" / worst / "sine_codes.txt")
    plot_spectrum(HERE / "model_spectrum.png", codes, SINE_CYCLES, SAMPLE_RATE,
                  title=f"Model at {worst}, 100.2 kHz, -0.5 dBFS")
    linearity = dnl_inl_ramp(read_codes(folder / "spec" / "model" / worst / "ramp_codes.txt"))
    plot_linearity(HERE / "model_linearity.png", linearity, title=f"Model at {worst}, ramp")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: make_plots.py SIGNOFF_OUT_FOLDER")
    folder = Path(sys.argv[1])
    print("plotting the SHA output CM", flush=True)
    plot_cm(folder)
    print("plotting the CM loop margins", flush=True)
    plot_loops(folder)
    print("plotting the model's spectrum and linearity", flush=True)
    plot_model(folder)


if __name__ == "__main__":
    main()
