"""Hold error of the SHA level alone at the MDAC's sampling edge."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.holds import input_hold  # noqa: E402
from measure.wrdata import DataError, read_wrdata  # noqa: E402


def main():
    try:
        os.chdir(os.environ["SIGNOFF_DIR"])
        held, sampled = input_hold(*read_wrdata("sha_hold.txt"))
        settled, _ = input_hold(*read_wrdata("sha_hold_long.txt"))
    except (DataError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"sha_hold: {error}")
        return 1
    print(f"sampled input {sampled * 1e3:.3f} mV, held {held * 1e3:.3f} mV at 45% duty, "
          f"{settled * 1e3:.3f} mV after the long hold")
    print(f"held against the sampled input: {(held - sampled) * 1e3:+.3f} mV")
    print(f"hold_err_mv = {abs(held - settled) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
