"""Enable margins and switch overlap of the whole-converter enable bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.timing import enable_margins, overlap_time  # noqa: E402
from measure.wrdata import DataError, read_wrdata  # noqa: E402

# each enable with the opposite phase, during which its switch driver's latch is open
GATES = {"in": "p2", "res": "p2", "amp": "p2", "ms": "p1"}


def main():
    try:
        os.chdir(os.environ["SIGNOFF_DIR"])
        time, v = read_wrdata("enables.txt")
        half = 0.5 * float(np.max(v["v(vdda)"]))
        if half < 1.0:
            raise DataError("the analog supply is missing from the record")
        margins = {}
        for name, phase in GATES.items():
            margins[name] = enable_margins(time, v[f"v(xcore.en_{name}_a)"], v[f"v(xcore.{phase})"], half)
        overlap = overlap_time(time, v["v(xcore.sin)"], v["v(xcore.sres)"], half)
        amp_ms = overlap_time(time, v["v(xcore.amp)"], v["v(xcore.sms)"], half)
    except (DataError, KeyError, OSError) as problem:
        print(f"enables: {problem}")
        return 1
    for name, values in margins.items():
        print(f"enable {name}: {values.size} edges, least setup {1e9 * values.min():.1f} ns to the fall of {GATES[name]}")
    print(f"enable_margin_ns = {1e9 * min(m.min() for m in margins.values()):.2f}")
    print(f"input_residue_overlap_ns = {1e9 * overlap:.3f}")
    print(f"amplify_sample_overlap_ns = {1e9 * amp_ms:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
