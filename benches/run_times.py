"""Print the CPU minutes of each bench of a sign-off run."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.runtimes import bench_times  # noqa: E402
from measure.wrdata import DataError  # noqa: E402


def main():
    if len(sys.argv) != 2:
        print("usage: python3 benches/run_times.py build/signoff/NAME/spec")
        return 2
    try:
        times = bench_times(sys.argv[1])
    except (DataError, OSError) as error:
        print(f"run_times: {error}")
        return 1

    # each run is one ngspice or command thread, so its wall time is close to its CPU time
    print(f"{'bench':16} {'runs':>5} {'minutes':>8} {'longest':>8}")
    for bench, (runs, total, longest) in sorted(times.items(), key=lambda item: -item[1][1]):
        print(f"{bench:16} {runs:5d} {total / 60:8.1f} {longest / 60:8.1f}")
    print(f"{'all':16} {sum(t[0] for t in times.values()):5d} {sum(t[1] for t in times.values()) / 60:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
