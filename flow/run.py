#!/usr/bin/env python3
# Sequencer layout flow and its sign-off figures
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "flow"
WORK = BUILD / "orfs"
RESULTS = WORK / "results" / "sky130hd" / "adc_seq" / "base"
LOGS = WORK / "logs" / "sky130hd" / "adc_seq" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "adc_seq" / "base"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
RC_RULES = PDK_ROOT / "sky130A" / "libs.tech" / "openlane"
SDC = "flow/constraint.sdc"

STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {"slow": ("ss_n40C_1v60", "max"), "fast": ("ff_n40C_1v95", "min")}
TYPICAL = ("tt_025C_1v80", "nom")
DEFAULT_ACTIVITY = 0.1
BENCH_SCOPE = "tb_logic/dut"

STAGE_TIMEOUT = 3600
TOOL_TIMEOUT = 900

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})\s+[\d.]+%\s*$", re.M)
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.", re.M)
PHYSICAL = re.compile(r"__(fill|tapvpwrvgnd|decap)_")


class FlowError(Exception):
    pass


# Report readers

def route_violations(metrics, drc_report):
    """Violations left by the detailed router, from its metrics and its DRC report, which must agree."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no violation count in the router's metrics ({error})") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"violation count {count!r} is not a count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != count:
        raise FlowError(f"the router's metrics give {count} violations, its DRC report lists {listed}")
    return count


def worst_slack(report):
    """The least slack of a report_checks report, in its own unit."""
    values = []
    for match in SLACK.finditer(report):
        try:
            value = float(match.group(1))
        except ValueError:
            raise FlowError(f"unreadable slack line: {match.group(0).strip()}") from None
        verdict = match.group(2)
        if (value > 0 and verdict == "VIOLATED") or (value < 0 and verdict == "MET"):
            raise FlowError(f"slack and verdict disagree: {match.group(0).strip()}")
        values.append(value)
    if not values:
        raise FlowError("no slack in the timing report")
    return min(values)


def power_totals(report):
    """Internal, switching, leakage and total power in watts from report_power."""
    matches = POWER_TOTAL.findall(report)
    if len(matches) != 1:
        raise FlowError(f"expected one Total row in the power report, found {len(matches)}")
    try:
        internal, switching, leakage, total = (float(word) for word in matches[0].split())
    except ValueError:
        raise FlowError(f"unreadable Total row: {matches[0].strip()}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"power terms do not add up to the total: {matches[0].strip()}")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def annotated_pins(log):
    """Pins that read_vcd annotated."""
    match = ANNOTATED.search(log)
    if not match:
        raise FlowError("read_vcd reported no annotation")
    return int(match.group(1))


def logic_cells(report):
    """Cell count and area from report_cell_usage's JSON, without fill, tap and decap cells."""
    try:
        usage = json.loads(report)["cell_usage_info"]
        rows = [(row["name"], int(row["count"]), float(row["area"])) for row in usage]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable cell usage report ({error})") from None
    kept = [(count, count * area) for name, count, area in rows if not PHYSICAL.search(name)]
    if not kept:
        raise FlowError("no logic cells in the cell usage report")
    return sum(count for count, _ in kept), sum(area for _, area in kept)


def power_sentence(power, activity):
    return (f"logic power at 5 MHz, tt: {power['total'] * 1e6:.3g} uW "
            f"(internal {power['internal'] * 1e6:.3g} uW, switching {power['switching'] * 1e6:.3g} uW, "
            f"leakage {power['leakage'] * 1e9:.3g} nW), activity {activity}")


# Tool sessions

def progress(message):
    print(f"flow: {message}", flush=True)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def run_tool(command, log, timeout):
    """Run a tool with its output in log, and fail on a non-zero exit or a time-out."""
    environment = dict(os.environ, NUM_CORES="1")
    with open(log, "a") as handle:
        try:
            result = subprocess.run(command, cwd=ROOT, env=environment, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from None
    if result.returncode != 0:
        tail = "".join(read_text(log).splitlines(keepends=True)[-20:])
        sys.stderr.write(tail)
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_flow():
    if WORK.exists():
        shutil.rmtree(WORK)
    log = BUILD / "orfs.log"
    log.unlink(missing_ok=True)
    for stage in STAGES:
        progress(f"ORFS {stage}")
        run_tool(["make", "-j1", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
                  f"WORK_HOME={WORK}", stage], log, STAGE_TIMEOUT)


def openroad(name, commands):
    """Run an OpenROAD session on the final layout, returning its log."""
    script = BUILD / f"{name}.tcl"
    log = BUILD / f"{name}.log"
    script.write_text("\n".join(commands) + "\n")
    log.unlink(missing_ok=True)
    run_tool(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], log, TOOL_TIMEOUT)
    return read_text(log)


def layout_session(corner, rules):
    final = RESULTS / "6_final.odb"
    if not final.is_file():
        raise FlowError(f"no final layout at {final}")
    return [
        f"read_liberty {{{LIBERTY / f'sky130_fd_sc_hd__{corner}.lib'}}}",
        f"read_db {{{final}}}",
        "define_process_corner -ext_model_index 0 X",
        f"extract_parasitics -ext_model_file {{{RC_RULES / f'rules.openrcx.sky130A.{rules}.calibre'}}}",
        "set ::clock_tree_built 1",
        f"source {SDC}",
        "set_timing_derate -early 0.95",
        "set_timing_derate -late 1.05",
    ]


def corner_slacks(name):
    corner, rules = CORNERS[name]
    setup = BUILD / f"setup_{name}.rpt"
    hold = BUILD / f"hold_{name}.rpt"
    for report in (setup, hold):
        report.unlink(missing_ok=True)
    openroad(f"sta_{name}", layout_session(corner, rules) + [
        f"report_checks -path_delay max -group_path_count 3 -digits 3 > {{{setup}}}",
        f"report_checks -path_delay min -group_path_count 3 -digits 3 > {{{hold}}}",
    ])
    return worst_slack(read_text(setup)), worst_slack(read_text(hold))


def typical_power(vcd, scope):
    corner, rules = TYPICAL
    power = BUILD / "power.rpt"
    cells = BUILD / "cells.rpt"
    for report in (power, cells):
        report.unlink(missing_ok=True)
    if vcd:
        activity = [f"read_vcd -scope {scope} {{{vcd}}}"]
    else:
        activity = [f"set_power_activity -input -activity {DEFAULT_ACTIVITY}"]
    log = openroad("power_tt", layout_session(corner, rules) + activity + [
        f"report_power -digits 4 > {{{power}}}",
        f"report_cell_usage -file {{{cells}}}",
    ])
    if vcd:
        pins = annotated_pins(log)
        if pins == 0:
            raise FlowError(f"{vcd} annotates no pin under the scope {scope}")
        source = f"from {vcd.name} ({pins} pins under {scope} annotated)"
    else:
        source = f"by default ({DEFAULT_ACTIVITY} transitions per clock cycle on every input)"
    return power_totals(read_text(power)), logic_cells(read_text(cells)), source


def record_bench_activity():
    """Simulate the sequencer testbench with a VCD dump and return the dump's path."""
    image = BUILD / "tb_logic_vcd.vvp"
    vcd = BUILD / "tb_logic.vcd"
    log = BUILD / "tb_logic.log"
    log.unlink(missing_ok=True)
    vcd.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-s", "tb_logic", "-s", "adc_seq_vcd", "-o", str(image),
              "-c", "model/sources.f", "tests/rtl/tb_logic.sv", "flow/vcd_dump.sv"], log, TOOL_TIMEOUT)
    run_tool(["vvp", "-n", str(image), f"+vcd={vcd}"], log, TOOL_TIMEOUT)
    if not re.search(r"^failures = 0$", read_text(log), re.M):
        raise FlowError(f"the sequencer testbench did not pass, see {log}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError(f"the testbench wrote no VCD at {vcd}")
    return vcd


def main():
    parser = argparse.ArgumentParser(description="Run the sequencer through ORFS and time the result.")
    parser.add_argument("--vcd", help="VCD of the sequencer for the power's switching activity")
    parser.add_argument("--scope", default=BENCH_SCOPE, help="the sequencer's scope in the VCD")
    parser.add_argument("--bench", action="store_true",
                        help="record the VCD from tests/rtl/tb_logic.sv first")
    parser.add_argument("--no-flow", action="store_true", help="judge the layout of the last run again")
    arguments = parser.parse_args()
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "power.txt").unlink(missing_ok=True)

    # Find the switching activity
    vcd = Path(arguments.vcd).resolve() if arguments.vcd else None
    if arguments.bench:
        progress("recording activity from tests/rtl/tb_logic.sv")
        vcd = record_bench_activity()
    if vcd and not vcd.is_file():
        raise FlowError(f"no VCD at {vcd}")

    # Build the layout afresh
    if not arguments.no_flow:
        run_flow()

    # Read the router's result
    progress("reading the router's result")
    violations = route_violations(read_text(LOGS / "5_2_route.json"), read_text(REPORTS / "5_route_drc.rpt"))

    # Time each corner with its own Liberty alone
    slacks = {}
    for name, (corner, rules) in CORNERS.items():
        progress(f"timing at {corner} with {rules} RC, derate 0.95 early and 1.05 late")
        slacks[name] = corner_slacks(name)

    # Estimate power at the typical corner
    progress(f"power at {TYPICAL[0]}")
    power, (cells, area), activity = typical_power(vcd, arguments.scope)
    progress(f"{cells} logic cells, {area:.0f} um2 without fill and taps")

    # Print the figures, then the power as a sentence
    print(f"route_violations = {violations}")
    for name in CORNERS:
        setup, hold = slacks[name]
        print(f"setup_slack_{name}_ns = {setup:.3f}")
        print(f"hold_slack_{name}_ns = {hold:.3f}")
    sentence = power_sentence(power, activity)
    (BUILD / "power.txt").write_text(sentence + "\n")
    print(sentence)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
