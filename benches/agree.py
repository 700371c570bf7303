"""Agree bench: model codes against transistor codes at ten DC levels."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.conversions import record  # noqa: E402
from benches.model_blocks import Corner, characterise, run_ngspice, write_params  # noqa: E402
from measure.codes import ideal_code  # noqa: E402
from measure.linearity import code_diff  # noqa: E402
from measure.wrdata import DataError  # noqa: E402
from model import run  # noqa: E402

# Two runs of five levels: four within 5 mV of the first stage's thresholds
# (+-Vref/4), two near full scale, two near the second stage's thresholds
RUNS = ((0.2530, -0.2472, 0.9805, 0.1262, 0.0013),
        (0.2473, -0.2528, -0.9790, -0.6237, 0.3741))
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def transistor_codes(corner, name, levels):
    """Convert five levels on transistors; return the codes in order."""
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    image = ROOT / "build" / "rtl" / "adc_seq_cosim.vvp"
    if not image.exists():
        raise DataError(f"{image} is missing: run make rtl")
    params = " ".join(f"l{i + 1}={x}" for i, x in enumerate(levels))
    lines = [f"adc9 converter at five levels: {name}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / STDCELLS}",
             f".include {ROOT / 'levels' / 'sha.spice'}",
             f".include {ROOT / 'levels' / 'mdac.spice'}",
             f".include {ROOT / 'levels' / 'adc9_core.spice'}",
             f".include {ROOT / 'benches' / 'adc9_harness.inc'}",
             f'.model seq d_cosim simulation="ivlng" sim_args=["{image}"] delay=500p',
             f".param {params}",
             f".include {ROOT / 'benches' / 'model' / 'convert.inc'}",
             ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    run_ngspice(corner, deck)

    _, _, codes, inputs = record(folder / "conversions.txt")
    found = [(code, x) for (_, code), x in zip(codes, inputs) if x is not None]
    if len(found) != len(levels):
        raise DataError(f"{name}: {len(found)} conversions with a known input, "
                        f"{len(levels)} expected")
    for (code, x), level in zip(found, levels):
        if abs(x - level) > 2e-3:
            raise DataError(f"{name}: sampled {x:+.4f} V where {level:+.4f} V was set")
    return [code for code, _ in found]


def main():
    try:
        corner = Corner()
        params = characterise(corner)
        path = corner.folder / "model_params.txt"
        write_params(path, params, corner, "fitted by benches/agree.py")

        levels, transistor = [], []
        for index, run_levels in enumerate(RUNS):
            levels += run_levels
            transistor += transistor_codes(corner, f"convert{index + 1}", run_levels)
        image = run.build(corner.folder)
        model = run.level_codes(image, path, corner.folder, run.DEFAULT_SEED, levels)
        if len(model) != len(levels):
            raise DataError(f"the model gave {len(model)} codes for {len(levels)} levels")
        for level, ours, theirs in zip(levels, model, transistor):
            print(f"level {level:+.4f} V: transistors {theirs}, model {ours}, "
                  f"ideal {ideal_code(level)}")
        difference = code_diff(model, transistor)
    except (DataError, OSError, ValueError) as error:
        print(f"agree: {error}")
        return 1
    print(f"code_diff_lsb = {difference}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
