"""Run the converter's model and measure its codes."""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.linearity import dnl_inl_ramp  # noqa: E402
from measure.spectrum import enob, sndr  # noqa: E402
from measure.wrdata import DataError  # noqa: E402

SOURCES = ROOT / "model" / "sources.f"
SAMPLE_RATE = 500e3
SINE_SAMPLES = 4096
SINE_CYCLES = 821
SINE_AMPLITUDE = 0.944
RAMP_SAMPLES = 16384
RAMP_SPAN = 1.05
DEFAULT_SEED = 1


def build(folder):
    """Compile the model and its run driver into folder; return the image."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_model.vvp"
    print(f"compiling the model into {image}", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_model", "-o", str(image),
                             "-c", str(SOURCES), "model/tb_model.sv"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DataError(f"the model does not compile:\n{result.stdout}{result.stderr}")
    return image


def convert(image, params, codes, seed, *stimulus):
    """Run one stimulus through the model; return the codes as a list."""
    codes = Path(codes)
    command = ["vvp", "-n", str(image), f"+params={params}", f"+codes={codes}",
               f"+seed={seed}", *stimulus]
    print("running", " ".join(command[3:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1200)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise DataError(f"the model run failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    try:
        values = [int(line) for line in codes.read_text().split()]
    except (OSError, ValueError) as error:
        raise DataError(f"cannot read codes from {codes}: {error}") from error
    return values


def sine_codes(image, params, folder, seed):
    return convert(image, params, Path(folder) / "sine_codes.txt", seed, "+mode=sine",
                   f"+samples={SINE_SAMPLES}", f"+cycles={SINE_CYCLES}",
                   f"+amplitude={SINE_AMPLITUDE}")


def ramp_codes(image, params, folder, seed):
    return convert(image, params, Path(folder) / "ramp_codes.txt", seed, "+mode=ramp",
                   f"+samples={RAMP_SAMPLES}", f"+from={-RAMP_SPAN}", f"+to={RAMP_SPAN}")


def level_codes(image, params, folder, seed, levels):
    path = Path(folder) / "levels.txt"
    path.write_text("".join(f"{x:.6f}\n" for x in levels))
    return convert(image, params, Path(folder) / "level_codes.txt", seed, "+mode=levels",
                   f"+levels={path}")


def measure(image, params, folder, seed):
    """SNDR of the sine and linearity of the ramp; return (sine codes, SNDR, linearity)."""
    codes = sine_codes(image, params, folder, seed)
    return codes, sndr(codes, SINE_CYCLES), dnl_inl_ramp(ramp_codes(image, params, folder, seed))


def main():
    parser = argparse.ArgumentParser(description="Spectrum and linearity of the model.")
    parser.add_argument("params", help="parameter file")
    parser.add_argument("--folder", default="build/model", help="work folder")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED)
    parser.add_argument("--plots", action="store_true", help="write spectrum and DNL plots")
    args = parser.parse_args()
    try:
        image = build(args.folder)
        codes, sndr_db, linearity = measure(image, args.params, args.folder, args.seed)
    except DataError as error:
        print(f"model: {error}")
        return 1
    frequency = SINE_CYCLES * SAMPLE_RATE / SINE_SAMPLES
    print(f"{SINE_SAMPLES}-point sine of {frequency / 1e3:.2f} kHz at {SINE_AMPLITUDE} V peak")
    print(f"SNDR {sndr_db:.2f} dB, ENOB {enob(sndr_db):.2f} bits")
    print(f"DNL {linearity.worst_dnl:.3f} LSB at code {linearity.worst_dnl_code}, "
          f"INL {linearity.worst_inl:.3f} LSB at code {linearity.worst_inl_code}")
    if args.plots:
        from measure.plots import plot_linearity, plot_spectrum
        folder = Path(args.folder)
        plot_spectrum(folder / "spectrum.png", codes, SINE_CYCLES, SAMPLE_RATE)
        plot_linearity(folder / "linearity.png", linearity)
        print(f"plots in {folder / 'spectrum.png'} and {folder / 'linearity.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
