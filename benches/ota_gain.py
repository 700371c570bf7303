"""DC gain of the OTA from the two output steps its bench records."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.cmff import step_gain_db  # noqa: E402
from measure.wrdata import DataError  # noqa: E402


def read_steps(path):
    steps = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) != 6 or fields[0] != "step":
                    raise DataError(f"{path}: a garbled line: {line.strip()}")
                steps[float(fields[1])] = [float(x) for x in fields[2:]]
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    except ValueError as error:
        raise DataError(f"{path}: {error}") from error
    if sorted(steps) != [0.0, 0.5]:
        raise DataError(f"{path}: steps at {sorted(steps)}, 0 and 0.5 V expected")
    return steps


def main():
    try:
        os.chdir(os.environ["SIGNOFF_DIR"])
        steps = read_steps("gain.txt")
        rest = step_gain_db(*steps[0.0])
        full = step_gain_db(*steps[0.5])
    except (DataError, KeyError) as problem:
        print(f"ota_gain: {problem}")
        return 1
    print(f"gain_db = {rest:.2f}")
    print(f"gain_fs_db = {full:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
