"""Block runs on transistors that give the converter's model its parameters."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.converter import crossings  # noqa: E402
from measure.modelfit import (fit_mdac, fit_sha, loop_points, sampled_noise,  # noqa: E402
                              settling, threshold)
from measure.wrdata import DataError, read_wrdata  # noqa: E402

BLOCKS = ROOT / "benches" / "model"
LEVELS = (0.93, -0.61, 0.07)
SAMPLING_CAP = 0.5e-12
MDAC_CAP = 1.0e-12
CLIP = 2.0
BIAS_DELAY = 0.6e-6
NOISE = re.compile(r"^(hold|amplify)_noise_v2 = ([-+0-9.eE]+)$")


class Corner:
    """The corner that signoff gives a command bench, from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.name = environ["SIGNOFF_CORNER"]
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise DataError(f"{error.args[0]} is not set: run this under signoff") from error
        seed = environ.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed else None


def write_deck(corner, name, body, levels=False, params=""):
    """Write a deck of header, netlist, bias and one block body; return its path."""
    lines = [f"model block: {name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    if levels:
        lines += [f".include {ROOT / 'levels' / 'sha.spice'}",
                  f".include {ROOT / 'levels' / 'mdac.spice'}"]
    if params:
        lines.append(params)
    lines += [f".include {BLOCKS / 'bias.inc'}",
              f".include {BLOCKS / body}",
              ".end", ""]
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def run_ngspice(corner, deck):
    """Run one deck in its own folder, one thread; return its output."""
    print(f"running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True, timeout=1800)
    log = deck.parent / (deck.stem + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stderr:
        raise DataError(f"{deck.name} failed, see {log.name}")
    return result.stdout


def loop_parameters(corner):
    """SHA and MDAC gains, offsets and settling from three conversions."""
    levels = " ".join(f"x{i + 1}={x}" for i, x in enumerate(LEVELS))
    deck = write_deck(corner, "loop", "loop.inc", levels=True, params=f".param {levels}")
    run_ngspice(corner, deck)
    time, columns = read_wrdata(corner.folder / "loop.txt")
    points = loop_points(time, columns, len(LEVELS))

    # SHA from the input levels; the MDAC as the SHA takes its residues, so the
    # reference switches' kick at the sampling edge is in the MDAC's figures
    sha_gain, sha_offset, sha_rms = fit_sha([p["input"] for p in points],
                                            [p["held"][0] for p in points])
    before, decisions, after = [], [], []
    for p in points:
        before += p["held"][0:8]
        decisions += p["decision"][1:9]
        after += p["held"][1:9]
    gain, up, down, offset, mdac_rms = fit_mdac(before, decisions, after)
    params = {"sha_gain": sha_gain, "sha_offset": sha_offset,
              "mdac_gain": gain / sha_gain, "mdac_ref_up": up / sha_gain,
              "mdac_ref_down": down / sha_gain,
              "mdac_offset": (offset - sha_offset) / sha_gain}
    print(f"fit: SHA residual {sha_rms * 1e3:.3f} mV rms over {len(points)} levels, "
          f"MDAC residual {mdac_rms * 1e3:.3f} mV rms over {len(after)} residues", flush=True)

    # settling of each phase from its reset state
    threshold_v = 0.5 * max(columns["v(vdda)"])
    phases = {}
    for amplifier, phase, early, plus, minus in (("mdac", "v(p1)", "v(p1e)", "v(moutp)", "v(moutn)"),
                                                 ("sha", "v(p2)", "v(p2e)", "v(soutp)", "v(soutn)")):
        starts = crossings(time, columns[phase], threshold_v, rising=True)
        opens = crossings(time, columns[early], threshold_v, rising=False)
        ends = [next((e for e in opens if e > s), None) for s in starts]
        pairs = [(s, e) for s, e in zip(starts, ends) if e is not None]
        slew, tau = settling(time, columns[plus] - columns[minus],
                             [s for s, _ in pairs], [e for _, e in pairs])
        params[f"{amplifier}_slew"] = slew
        params[f"{amplifier}_tau"] = tau
        phases[amplifier] = sum(e - s for s, e in pairs) / len(pairs)
    params["gap"] = 100e-9 - 0.5 * (phases["mdac"] + phases["sha"])
    return params


def comparator_parameters(corner):
    """Thresholds of both comparators on the SHA output."""
    run_ngspice(corner, write_deck(corner, "comp", "comp.inc"))
    sweep, columns = read_wrdata(corner.folder / "comp.txt")
    return {"comp_high": threshold(sweep, columns["v(xcmph.x)"], columns["v(xcmph.y)"]),
            "comp_low": threshold(sweep, columns["v(xcmpl.x)"], columns["v(xcmpl.y)"]),
            "comp_noise": 0.0}


def amplifier_noise(corner, name):
    """Integrated output noise of one amplifier network, volts rms."""
    output = run_ngspice(corner, write_deck(corner, name, f"{name}.inc"))
    values = [NOISE.match(line.strip()) for line in output.splitlines()]
    values = [float(m.group(2)) for m in values if m]
    if len(values) != 1 or not values[0] > 0:
        raise DataError(f"{name}: no positive integrated noise in the output")
    return values[0]


def noise_parameters(corner):
    """Noise of a hold and of a residue: .noise plus kT/C, an estimate."""
    kelvin = corner.temp + 273.15
    hold = amplifier_noise(corner, "noise_sha")
    amplify = amplifier_noise(corner, "noise_mdac")
    print(f"noise from .noise: hold {hold * 1e6:.1f} uV rms, "
          f"residue {amplify * 1e6:.1f} uV rms", flush=True)
    return {"sha_noise": sampled_noise(hold, SAMPLING_CAP, 1.0, kelvin),
            "mdac_noise": sampled_noise(amplify, MDAC_CAP, 2.0, kelvin)}


def characterise(corner):
    """Every model parameter at this corner, from the block runs."""
    params = loop_parameters(corner)
    params.update(comparator_parameters(corner))
    params.update(noise_parameters(corner))
    params["clip"] = CLIP
    params["bias_delay"] = BIAS_DELAY
    return params


def write_params(path, params, corner, origin):
    """Write a parameter file that the model loads."""
    lines = [f"# adc9 model parameters at corner {corner.name}, {origin}",
             "# sha_noise and mdac_noise are estimates: .noise of the amplifier network plus kT/C,",
             "# because ngspice has no periodic noise analysis",
             "# clip is the OTA's output range and bias_delay the bias start-up, not fitted here"]
    lines += [f"{name} {value:.6e}" for name, value in sorted(params.items())]
    Path(path).write_text("\n".join(lines) + "\n")
