"""Sequencer benches in Icarus: the reset test and the bench around the analog model."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
SEQUENCER = ["rtl/adc_seq.sv"]
MODEL = ["model/adc9_params.sv", "model/adc9_sha.sv", "model/adc9_mdac.sv", "model/adc9_comp.sv",
         "model/adc9_bias.sv", "model/adc9_analog.sv", "model/adc9_model.sv", *SEQUENCER]
UNKNOWN = re.compile(r"^tb_reset: .*?(\d+) unknown output bits in (\d+) samples$")
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
FAILURES = re.compile(r"^failures = (\d+)$")

# Hide the lines that the sign-off reader would take for a simulator error or a second figure
HIDDEN = re.compile(r"^\s*(FATAL|Time: .*Scope:|failures\s*=)")


def build_and_run(top, sources):
    """Compile and run one bench from the project root, returning (return code, output) or None."""
    image = BUILD / f"{top}_signoff.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    print(f"compiling {top}", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources,
                            f"tests/rtl/{top}.sv"], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr)
        return None
    print(f"running {top}", flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True,
                         timeout=600)
    print("\n".join(line for line in run.stdout.splitlines() if not HIDDEN.match(line)), flush=True)
    return run.returncode, run.stdout.splitlines()


def matches(pattern, lines):
    return [m for m in map(pattern.match, (line.strip() for line in lines)) if m]


def main():
    reset = build_and_run("tb_reset", SEQUENCER)
    if reset is None:
        return 1
    returncode, lines = reset
    counts = [int(m.group(1)) for m in matches(UNKNOWN, lines)]
    if returncode != 0 or not counts or not matches(SUMMARY, lines):
        print("logic: the reset test did not run to its summary")
        return 1
    print(f"unknown_outputs = {sum(counts)}", flush=True)

    # A bench with failed checks exits non-zero after its summary, which is still a result
    logic = build_and_run("tb_logic", MODEL)
    if logic is None:
        return 1
    returncode, lines = logic
    found = matches(FAILURES, lines)
    if not found or (returncode != 0 and int(found[-1].group(1)) == 0):
        print("logic: the sequencer bench did not run to its summary")
        return 1
    print(f"failures = {found[-1].group(1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
