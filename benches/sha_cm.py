"""Output common mode and hold error of the SHA benches, from their record."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.holds import judge_record, worst_hold  # noqa: E402
from measure.wrdata import DataError, read_wrdata  # noqa: E402


def read_levels(path):
    """Input CM of each judged conversion, and its differential input where the deck names one."""
    levels = []
    inputs = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) not in (2, 3) or fields[0] != "point":
                raise DataError(f"{path}: unreadable line {line.strip()!r}")
            levels.append(float(fields[1]))
            inputs.append(float(fields[2]) if len(fields) == 3 else None)
    if not levels:
        raise DataError(f"{path}: no levels")
    return levels, inputs


def input_text(value):
    return "" if value is None else f", {value:+.3f} V input"


def main():
    try:
        os.chdir(os.environ["SIGNOFF_DIR"])
        levels, inputs = read_levels("points.txt")
        time, columns = read_wrdata("sha_cm.txt")
        judged = judge_record(time, columns, levels)
        (cm, level, hold_index), hold = worst_hold(judged)
    except (DataError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"sha_cm: {error}")
        return 1
    previous = None
    for number, ((point, errors, hold_error), differential) in enumerate(zip(judged, inputs), start=1):
        jump = previous is not None and abs(point - previous) > 0.5
        worst = errors[abs(errors).argmax()]
        print(f"conversion {number} at {point:.3f} V{input_text(differential)}{' (jump)' if jump else ''}: "
              f"output CM error {worst * 1e3:+.2f} mV worst of {errors.size} holds, "
              f"hold error {hold_error * 1e3:.3f} mV")
        previous = point
    worst_input = next(differential for (_, errors, _), differential in zip(judged, inputs)
                       if float(abs(errors).max()) == cm)
    print(f"worst output CM error at {level:.3f} V{input_text(worst_input)}, hold {hold_index} of its conversion")
    print(f"vocm_err_mv = {cm * 1e3:.3f}")
    print(f"hold_err_mv = {hold * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
