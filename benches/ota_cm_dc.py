"""Hold-phase output CM error that the CM feed-forward leaves, from the DC sweep."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.cmff import hold_error_mv, read_sweep, worst  # noqa: E402
from measure.wrdata import DataError  # noqa: E402


def main():
    try:
        os.chdir(os.environ["SIGNOFF_DIR"])
        sweep = read_sweep("cm_dc.txt")
        error = hold_error_mv(sweep["icm"], sweep["miss_ua"], sweep["gcm_ms"], sweep["divider"])
    except (DataError, KeyError) as problem:
        print(f"ota_cm_dc: {problem}")
        return 1
    for k, cm in enumerate(sweep["icm"]):
        print(f"at {cm:.3f} V: miss {sweep['miss_ua'][k]:+.2f} uA, G {sweep['gcm_ms'][k]:.3f} mS, "
              f"hold CM error {error[k]:+.2f} mV, fast loop alone {sweep['err_mv'][k]:+.2f} mV")
    print(f"sense_divider = {sweep['divider']:.4f}")
    print(f"cm_error_mv = {abs(worst(error)):.3f}")
    print(f"hold_gcm_ms = {min(sweep['gcm_ms']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
