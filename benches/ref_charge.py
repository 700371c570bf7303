"""Charge and error of the reference pins in a bench run."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.converter import crossings  # noqa: E402
from measure.refcharge import charge_summary, period_charges  # noqa: E402
from measure.wrdata import DataError, read_wrdata  # noqa: E402

PINS = {"vrefp": 2.0, "vrefn": 1.0, "vcm": 1.5}
LEAD = 2e-9


def pin_vectors(pin):
    # the bond wire's inductance and its damping resistor carry the pin current together
    return [f"v({pin})", f"l.x{pin}.lbond#branch", f"@r.x{pin}.rdamp[i]"]


def make_copy(run, folder, edge):
    """Copy of the run's deck that also records the pins and the clock edges."""
    deck = (run / "run.sp").read_text()
    if "refpin" not in deck:
        raise DataError(f"{run / 'run.sp'} drives no pin through benches/refsource.inc")
    vectors = [f"v({edge})"] + [v for pin in PINS for v in pin_vectors(pin)]
    record = ("set wr_singlescale\nset wr_vecnames\n"
              f"wrdata ref_charge.txt {' '.join(vectors)}\n")
    deck, found = re.subn(r"(?m)^(tran\s.*)$",
                          lambda match: f"save {' '.join(vectors)}\n{match[1]}\n{record}", deck, count=1)
    if found != 1:
        raise DataError(f"{run / 'run.sp'} has no tran line")

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for item in run.iterdir():
        if item.name == "cells.spice" or item.name.startswith("cosim"):
            (folder / item.name).symlink_to(item.resolve())
    init = run.parents[2] / "spice" / ".spiceinit"
    if init.exists():
        shutil.copy(init, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)


def main():
    if len(sys.argv) not in (2, 3):
        print("usage: python3 benches/ref_charge.py build/DIR/spec/BENCH/CORNER [sampling-edge node]")
        return 2
    run = Path(sys.argv[1]).resolve()
    edge = sys.argv[2] if len(sys.argv) == 3 else "xcore.p1e"
    folder = ROOT / "build" / "ref_charge" / "_".join(run.parts[-2:])
    try:
        make_copy(run, folder, edge)
        print(f"ref_charge: running {folder / 'run.sp'}", flush=True)
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise DataError(f"ngspice returned {done.returncode} ({folder / 'run.log'})")

        time, columns = read_wrdata(folder / "ref_charge.txt")
        clock = columns[f"v({edge})"]
        half = 0.5 * float(np.max(clock))

        # periods between the sampling edges after the first, so that the start-up is left out
        edges = crossings(time, clock, half, rising=False)[1:]
        if edges.size < 3:
            raise DataError(f"{edges.size} falling edges of {edge} after the first")
        instants = edges - LEAD
        errors = {}
        for pin, volts in PINS.items():
            voltage, wire, damp = (columns[v] for v in pin_vectors(pin))

            # a pin current into the macro is positive
            charges, steady = period_charges(time, wire + damp, edges, LEAD)
            worst, swing = charge_summary(charges)
            errors[pin] = np.interp(instants, time, voltage) - volts
            print(f"{pin}: steady {np.mean(steady) * 1e6:.2f} uA, worst period {worst * 1e12:+.3f} pC, "
                  f"swing {swing * 1e12:.3f} pC, error at the sampling edges "
                  f"{np.min(errors[pin]) * 1e3:+.3f} to {np.max(errors[pin]) * 1e3:+.3f} mV")
        difference = errors["vrefp"] - errors["vrefn"]
        print(f"vrefp - vrefn: error at the sampling edges {np.min(difference) * 1e3:+.3f} to "
              f"{np.max(difference) * 1e3:+.3f} mV over {edges.size} edges")
    except (DataError, OSError, KeyError) as error:
        print(f"ref_charge: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
