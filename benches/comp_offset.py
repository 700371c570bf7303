"""Offset of each comparator from the bisection steps in run.log."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.threshold import decisions, read_steps, threshold  # noqa: E402
from measure.wrdata import DataError  # noqa: E402

# nominal thresholds of comparators H and L at +-Vref/4, and the search resolution
NOMINAL = {"h": 0.25, "l": -0.25}
RESOLUTION = 1.2e-3


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")) as handle:
            lines = handle.readlines()
        offsets = {}
        for name, nominal in NOMINAL.items():
            inputs, high, low = read_steps(lines, name)
            level, width = threshold(inputs, decisions(high, low, vdd))
            if width > RESOLUTION:
                raise DataError(f"comparator {name} bracketed to {width * 1e3:.2f} mV only")
            offsets[name] = level - nominal
            print(f"comparator {name}: threshold {level * 1e3:+.2f} mV within {width * 1e3:.2f} mV"
                  f" after {len(inputs)} steps")
    except (DataError, OSError, KeyError, ValueError) as error:
        print(f"comp_offset: {error}")
        return 1
    for name, offset in offsets.items():
        print(f"vos_{name}_mv = {offset * 1e3:.3f}")
    for offset in offsets.values():
        print(f"vos_mv = {offset * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
