"""Closed-loop gain error of the MDAC level alone."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.residue import residue_gain  # noqa: E402
from measure.wrdata import DataError, read_wrdata  # noqa: E402


def main():
    try:
        os.chdir(os.environ["SIGNOFF_DIR"])
        gain, pairs = residue_gain(*read_wrdata("gain.txt"))
    except (DataError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"mdac_gain: {error}")
        return 1
    for taken, residue in pairs:
        print(f"sampled {taken * 1e3:+.3f} mV, residue {residue * 1e3:+.3f} mV")
    print(f"gain = {gain:.6f}")
    print(f"gain_err_pct = {abs(gain / 2 - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
