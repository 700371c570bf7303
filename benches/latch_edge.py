"""Reference selects against the SHA's residue sampling edge, and the comparators' kick on its output CM."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.converter import crossings  # noqa: E402
from measure.timing import edge_steps, select_margins  # noqa: E402
from measure.wrdata import DataError, read_wrdata  # noqa: E402

# CM excursion starts 0.1 ns ahead of the CLK rise and ends when p2e leaves its
# level by 0.2% of VDDA, where the MDAC's own sampling switch starts to move.
LEAD = 0.1e-9
DEPARTURE = 0.002


def main():
    try:
        os.chdir(os.environ["SIGNOFF_DIR"])
        time, columns = read_wrdata("latch_edge.txt")
        vdd = float(np.median(columns["v(vdda)"]))
        half = vdd / 2
        selects = [columns[f"v({name})"] for name in ("selp", "selz", "seln")]
        margins = select_margins(time, columns["v(p1e)"], selects, half)
        cm = (columns["v(soutp)"] + columns["v(soutn)"]) / 2
        rises = crossings(time, columns["v(clk)"], half, rising=True)
        sampling = [edge for edge in rises if np.interp(edge, time, columns["v(sms)"]) > half]
        if len(sampling) < 8:
            raise DataError(f"{len(sampling)} MDAC sampling edges where eight were expected")
        kicks = edge_steps(time, cm, columns["v(p2e)"], sampling, LEAD, DEPARTURE * vdd)
    except (DataError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"latch_edge: {error}")
        return 1
    print("select margin to each residue sample (ns): " + " ".join(f"{m * 1e9:.2f}" for m in margins))
    print("SHA output CM step at each MDAC sampling edge (mV): " + " ".join(f"{k * 1e3:+.2f}" for k in kicks))
    print(f"select_margin_ns = {margins.min() * 1e9:.3f}")
    print(f"comp_kick_mv = {np.abs(kicks).max() * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
