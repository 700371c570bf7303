"""Convert four DC levels on transistors at tt and print each code as the run goes."""
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "convert"
RUN = OUT / "spec" / "adc_dc" / "tt_vicm_1.5"


def follow(process):
    """Print the sequencer's progress lines from the run log until signoff sim ends."""
    shown = 0
    while True:
        done = process.poll() is not None
        log = RUN / "run.log"
        if log.exists():
            lines = log.read_text(errors="replace").splitlines()
            for line in lines[shown:]:
                if line.startswith("sequencer:"):
                    print(line, flush=True)
            shown = len(lines)
        if done:
            return process.returncode
        time.sleep(2)


def main():
    start = time.monotonic()
    command = ["signoff", "sim", "signoff/adc.toml", "adc_dc", "--corner", "tt", "--at", "vicm=1.5",
               "--out", str(OUT)]
    print("running: " + " ".join(command), flush=True)
    with open(ROOT / "build" / "convert.log", "w") as record:
        process = subprocess.Popen(command, cwd=ROOT, stdout=record, stderr=subprocess.STDOUT)
        returncode = follow(process)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (cpu.ru_utime + cpu.ru_stime) / 60
    print(f"signoff sim ended after {(time.monotonic() - start) / 60:.1f} minutes, "
          f"{minutes:.1f} CPU minutes", flush=True)
    post = RUN / "post.log"
    codes = [line for line in post.read_text().splitlines() if line.startswith("code")] if post.exists() else []
    for line in codes:
        print(line)
    if returncode != 0 or len(codes) < 4:
        print(f"convert failed: signoff sim returned {returncode}, {len(codes)} codes (build/convert.log)")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
