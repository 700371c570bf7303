"""Run benches at a list of corners and record their figures in doc/: the cell checks and the crossings."""
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = {
    "comp_check": "comparator decisions within 25 mV of both thresholds, decision time, current",
    "lvlshift_delay": "level shifter delay and duty, power-up state, static current",
    "clkgen_check": "non-overlap gaps, early and delayed phases, edges, power-down",
    "swdrv_check": "switch drivers and reference decoder behind clkgen, select overlap",
}
CORNERS = ["tt", "ss", "ff"]
OUT = ROOT / "build" / "cell-checks"
DOC = ROOT / "doc" / "cell_checks.rst"

# each block's shortest bench, with the configuration that holds it
CROSSING_BENCHES = {
    "bias_start": ("signoff/crossings/adc.toml", "bias generator start-up by supply ramp and by PD release"),
    "ota_gain": ("signoff/crossings/ota.toml", "OTA DC gain in hold at rest and at full scale"),
    "ota_cm_dc": ("signoff/crossings/ota.toml", "OTA CM feed-forward error in hold, DC"),
    "sha_cm_ends": ("signoff/crossings/adc.toml", "SHA output CM in conversions at input CM 0.5 V, then 2.5 V"),
    "sha_cm": ("signoff/crossings/adc.toml", "SHA output CM over input CM 0.5 to 2.5 V with inputs of both "
               "signs"),
    "sha_loop": ("signoff/crossings/adc.toml", "SHA CM and differential loop margins over the OTA input CM"),
    "mdac_loop": ("signoff/crossings/adc.toml", "MDAC CM and differential loop margins over the OTA input CM"),
    "mdac_settle": ("signoff/crossings/adc.toml", "MDAC residue settling after a 2 V step"),
    "latch_edge": ("signoff/crossings/adc.toml", "reference selects against the SHA's residue sampling edge, "
                   "and the comparators' kick on the SHA output CM"),
    "adc_dc": ("signoff/crossings/adc.toml", "whole converter: code error at DC levels near full scale and near "
               "the RSD thresholds, for each input CM"),
    "wake": ("signoff/crossings/adc.toml", "whole converter: first valid code after power-down release, "
             "wrong codes with VDDA late, and the SHA output CM from each release through its first conversion"),
    "comp_check": ("signoff/crossings/adc.toml", BENCHES["comp_check"]),
    "lvlshift_delay": ("signoff/crossings/adc.toml", BENCHES["lvlshift_delay"]),
    "clkgen_check": ("signoff/crossings/adc.toml", BENCHES["clkgen_check"]),
    "swdrv_check": ("signoff/crossings/adc.toml", BENCHES["swdrv_check"]),
    "enables": ("signoff/crossings/adc.toml", "whole converter: each enable's setup to the latch that holds it, "
                "and input against residue switch overlap"),
}
CROSSINGS = ["ss_hot", "ff_cold", "ff_hot_low", "ss_cold_r5", "ss_passive_low", "ff_passive_high"]
# benches that also run at the other crossings of VDDA and temperature with each process:
# the SHA output CM in conversions and after a release, and the CM feed-forward
EVERY_CROSSING = ("sha_cm", "ota_cm_dc", "wake")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
COUNTS = ("decision_errors", "errors")
FLAGS = ("pd_ok", "pd_powerup_ok", "pd_vddd_loss_ok")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    return head + ("-dirty" if status.strip() else "")


def netlists(config=ROOT / "signoff" / "adc.toml"):
    """Say which blocks the converter's configuration simulates from their layouts."""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    if not drawn:
        return "on the schematic"
    names = ", ".join(f"``{name}``" for name in drawn)
    return f"with the extracted netlists of the drawn blocks ({names}) and the other blocks on their schematics"


def table_rows(text):
    """Rows of the table that signoff sim leaves in spec/table.md, split into
    (failed, stretch rows missed).

    A row fails unless its status is met or measured. A stretch row gates
    nothing, so a stretch row that is missed is listed apart. A bench that
    carries no row leaves the header alone. A table without its header, or a
    row without all eight cells, fails.
    """
    failed, stretch = [], []
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not lines[1].startswith("|---"):
        return ["signoff's table has no header"], []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            failed.append(f"unreadable table row: {line.strip()}")
            continue
        about, limit, worst, unit, where, _, _, status = cells
        if status.startswith(("met", "measured")):
            continue
        text = f"{about}: {worst} {unit} ({limit}) at {where}, {status}"
        (stretch if "(stretch)" in status else failed).append(text)
    return failed, stretch


def judge(log, returncode):
    """Figures of one run's logs and the reasons it failed; the rows are judged from signoff's table."""
    figures, failures = {}, []
    if returncode != 0:
        failures.append(f"signoff sim exited with {returncode}")
    if log is None:
        return figures, failures + ["no run.log"]
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
        elif line.startswith(("error", "mismatch")):
            failures.append(line.strip())
    if not figures:
        failures.append("no figure printed")
    for name, value in figures.items():
        try:
            number = float(value)
        except ValueError:
            failures.append(f"{name} is not a number ({value})")
            continue
        if not math.isfinite(number):
            failures.append(f"{name} = {value}")
            continue
        if name in COUNTS and number != 0:
            failures.append(f"{name} = {value}")
        if name in FLAGS and number != 1:
            failures.append(f"{name} = {value}")
    return figures, failures


def read_logs(folder):
    """A run's simulator log followed by its post script's log, if it has one."""
    text = (folder / "run.log").read_text(errors="replace")
    post = folder / "post.log"
    return text + post.read_text(errors="replace") if post.exists() else text


def run_bench(bench, config="signoff/adc.toml", corners=CORNERS, out_root=OUT, reuse=False):
    """Start one signoff sim per corner, all at once, and judge each run.

    The rows are judged from the table that each signoff sim leaves. With
    reuse, no simulation runs: the folders of an earlier run are judged again,
    whose exit status is not known, and a folder without a table fails.
    Returns, for each corner, (figures, failures, stretch rows missed).
    """
    processes = {}
    for corner in corners:
        out = out_root / f"{bench}-{corner}"
        if reuse:
            processes[corner] = (None, out)
            continue
        # nominal runs only: the mismatch rows have their own records
        command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
                   "--out", str(out)]
        processes[corner] = (subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                              stderr=subprocess.STDOUT, text=True), out)
    results = {}
    for corner, (process, out) in processes.items():
        returncode = 0
        if process is not None:
            process.communicate()
            returncode = process.returncode
        folders = sorted(path.parent for path in out.glob(f"spec/{bench}/*/run.log"))
        if len(folders) <= 1:
            figures, failures = judge(read_logs(folders[0]) if folders else None, returncode)
        else:
            # one run for each at-point: name its figures after the point
            figures, failures = {}, []
            for folder in folders:
                point = folder.name[len(corner) + 1:]
                found, missed = judge(read_logs(folder), returncode)
                figures.update({f"{name} ({point})": value for name, value in found.items()})
                failures += [f"{point}: {reason}" for reason in missed]
        table_file = out / "spec" / "table.md"
        if table_file.exists():
            missed, stretch = table_rows(table_file.read_text(errors="replace"))
        else:
            missed, stretch = ["signoff left no table"], []
        results[corner] = (figures, list(dict.fromkeys(failures + missed)), stretch)
        state = "failed" if results[corner][1] else "passed"
        print(f"{bench} at {corner}: {state}", flush=True)
    return results


def table(bench, results, about, corners=CORNERS):
    names = []
    for corner in corners:
        for name in results[corner][0]:
            if name not in names:
                names.append(name)
    lines = [bench, "-" * len(bench), "", about[0].upper() + about[1:] + ".", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    for name in names:
        lines.append(f"   * - ``{name}``")
        lines += [f"     - {results[corner][0].get(name, 'missing')}" for corner in corners]
    lines.append("")
    for corner in corners:
        failures = results[corner][1]
        if failures:
            lines.append(f"Failed at {corner}: " + "; ".join(failures) + ".")
            lines.append("")
    if not any(results[corner][1] for corner in corners):
        lines += ["Passed at every corner.", ""]
    for corner in corners:
        stretch = results[corner][2]
        if stretch:
            lines.append(f"Stretch aim missed at {corner}, which gates nothing: " + "; ".join(stretch) + ".")
            lines.append("")
    return lines


def cell_checks():
    revision = commit()
    print(f"cell checks at {revision}", flush=True)
    all_results = {bench: run_bench(bench) for bench in BENCHES}
    lines = ["Cell checks", "===========", "",
             ".. Generated by make cell-checks (benches/cell_checks.py). Do not edit by hand.", "",
             f"These figures come from ``make cell-checks`` at commit {revision}, which runs each",
             "cell bench through ``signoff sim`` at tt, ss and ff. A run fails when it exits",
             "with an error, prints an error or mismatch line, prints no figure, counts a wrong",
             "decision or output, or reports a state check other than 1.", ""]
    for bench, results in all_results.items():
        lines += table(bench, results, BENCHES[bench])
    return finish(DOC, lines, all_results, CORNERS)


def crossing_corners(config=ROOT / "signoff" / "crossings" / "adc.toml"):
    """The corners that a crossings configuration adds, in its order."""
    with open(config, "rb") as handle:
        return tomllib.load(handle).get("corner", [])


def crossings(ran_at=None):
    """Run the crossings and write their record. With ran_at, the commit at
    which an earlier make crossings ran, judge its folders again instead."""
    revision = commit()
    reuse = ran_at is not None
    print(f"crossings at {revision}{f' from the folders of the run at {ran_at}' if reuse else ''}", flush=True)
    out = ROOT / "build" / "crossings"
    corners = crossing_corners()
    every = [corner["name"] for corner in corners]
    lists = {bench: every if bench in EVERY_CROSSING else CROSSINGS for bench in CROSSING_BENCHES}
    all_results = {bench: run_bench(bench, config, lists[bench], out, reuse)
                   for bench, (config, _) in CROSSING_BENCHES.items()}
    lines = ["Crossings", "=========", "",
             ".. Generated by make crossings (benches/cell_checks.py). Do not edit by hand.", "",
             f"These figures come from ``make crossings`` at commit {ran_at if reuse else revision}, {netlists()}."
             + (" The runs' folders were judged again by ``benches/cell_checks.py crossings --reuse``"
                f" at commit {revision}, with no new simulation." if reuse else ""),
             "Each block's shortest bench runs through ``signoff sim`` at the crossings of the",
             "specification's ranges that ``signoff/crossings/adc.toml`` adds to the corners:",
             "", ".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Process",
             "     - VDDA (V)", "     - VDDD (V)", "     - Temperature (C)", "     - Resistors and capacitors"]
    for corner in corners:
        lines.append(f"   * - ``{corner['name']}``")
        lines += [f"     - {x}" for x in (corner["process"], f"{corner['vdd']:.1f}", corner["params"]["vddd"],
                                         corner["temp"], corner.get("res", "typical"))]
    every_bench = f"{', '.join(EVERY_CROSSING[:-1])} and {EVERY_CROSSING[-1]}"
    lines += ["", f"Every bench runs at {', '.join(CROSSINGS)}, and {every_bench} at every",
              "crossing. A run fails as a cell check does, and also when a row that its bench",
              "carries is not met in the table that ``signoff sim`` leaves; a stretch row that is",
              "missed is listed apart and fails nothing.", ""]
    for bench, results in all_results.items():
        lines += table(bench, results, CROSSING_BENCHES[bench][1], lists[bench])
    return finish(ROOT / "doc" / "crossings.rst", lines, all_results, lists)


def finish(doc, lines, all_results, corners):
    """Write the record; corners is one list for every bench or a list for each."""
    doc.write_text("\n".join(lines).rstrip() + "\n")
    each = corners if isinstance(corners, dict) else {bench: corners for bench in all_results}
    failed = [f"{b} at {c}" for b, r in all_results.items() for c in each[b] if r[c][1]]
    print(f"wrote {doc.relative_to(ROOT)}; failed: {', '.join(failed) if failed else 'none'}")
    return 1 if failed else 0


def main():
    if sys.argv[1:] == ["crossings"]:
        return crossings()
    if len(sys.argv) == 4 and sys.argv[1:3] == ["crossings", "--reuse"]:
        return crossings(ran_at=sys.argv[3])
    if sys.argv[1:]:
        raise SystemExit("usage: cell_checks.py [crossings [--reuse COMMIT]]")
    return cell_checks()


if __name__ == "__main__":
    sys.exit(main())
