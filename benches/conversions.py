"""Figures of the whole-converter benches, from the record their decks leave."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.codes import ideal_code  # noqa: E402
from measure.converter import crossings, judged_error, sampled_inputs, valid_codes  # noqa: E402
from measure.holds import cm_recovery, first_conversions_cm, worst_first_cm  # noqa: E402
from measure.wrdata import DataError, read_wrdata  # noqa: E402

BITS = [f"v(d{k})" for k in range(8, -1, -1)]
CM_LIMIT = 0.030


def record(path="conversions.txt"):
    time, columns = read_wrdata(path)
    vddd = float(np.median(columns["v(vddd)"]))
    vdda = float(np.max(columns["v(vdda)"]))
    if vddd < 1.0:
        raise DataError("the logic supply is missing from the record")
    threshold = 0.5 * vddd
    codes = valid_codes(time, columns["v(valid)"], [columns[b] for b in BITS], threshold)
    samples = crossings(time, columns["v(xcore.sin)"], 0.5 * vdda, rising=False)
    differential = columns["v(inp)"] - columns["v(inn)"]
    inputs = sampled_inputs([t for t, _ in codes], samples, differential, time)
    return time, columns, codes, inputs


def report_codes(codes, inputs):
    for (edge, code), vd in zip(codes, inputs):
        if vd is None:
            print(f"code {code} at {edge * 1e6:.3f} us, input not known")
        else:
            print(f"code {code} at {edge * 1e6:.3f} us for {vd:+.4f} V, ideal {ideal_code(vd)}")


def adc_dc():
    _, _, codes, inputs = record()
    report_codes(codes, inputs)
    known = sum(x is not None for x in inputs)
    if known < 4:
        raise DataError(f"only {known} conversions with a known input, four levels expected")
    print(f"conversions = {known}")
    print(f"code_err_lsb = {judged_error([c for _, c in codes], inputs)}")


def wake(release):
    time, columns, codes, inputs = record()
    report_codes(codes, inputs)
    if not codes:
        raise DataError("no valid code after the release")
    bad = sum(1 for (_, c), x in zip(codes, inputs) if x is None or abs(c - ideal_code(x)) > 1)
    vddd = float(np.median(columns["v(vddd)"]))
    vdda = float(np.max(columns["v(vdda)"]))
    waves = (time, columns["v(xcore.soutp)"], columns["v(xcore.soutn)"], columns["v(vcm)"],
             columns["v(xcore.sin)"], columns["v(xcore.p2e)"], columns["v(pd)"])
    firsts = first_conversions_cm(*waves, 0.5 * vdda, 0.5 * vddd)
    recoveries = cm_recovery(*waves, 0.5 * vdda, 0.5 * vddd, CM_LIMIT)
    supplied = []
    for (moment, errors), (_, recovery) in zip(firsts, recoveries):
        up = float(np.interp(moment, time, columns["v(vdda)"])) > 0.9 * vdda
        print(f"release at {moment * 1e6:.3f} us, VDDA {'up' if up else 'not up'}: SHA output CM last outside "
              f"{CM_LIMIT * 1e3:.0f} mV at an MDAC sampling edge {recovery * 1e6:.3f} us after it (0: never); "
              "first conversion's holds " + " ".join(f"{e * 1e3:+.1f}" for e in errors) + " mV")
        if up:
            supplied.append(recovery)
    if not supplied:
        raise DataError("no release with VDDA up in the record")
    print(f"t_valid_us = {(codes[0][0] - release) * 1e6:.4f}")
    print(f"bad_codes = {bad}")
    print(f"first_cm_mv = {worst_first_cm(firsts) * 1e3:.3f}")
    print(f"cm_recovery_us = {max(supplied) * 1e6:.4f}")


def main():
    try:
        os.chdir(os.environ["SIGNOFF_DIR"])
        mode = sys.argv[1]
        if mode == "adc_dc":
            adc_dc()
        elif mode == "wake":
            wake(float(sys.argv[2]))
        else:
            raise DataError(f"unknown mode {mode}")
    except (DataError, OSError, KeyError, IndexError, ValueError) as error:
        print(f"conversions: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
