"""Run times of a sign-off folder's benches, from the times of their logs."""
from collections import defaultdict
from pathlib import Path

from measure.wrdata import DataError


def run_seconds(command_file):
    """Seconds from a run's command file (written at its start) to its log's last write."""
    command_file = Path(command_file)
    log = command_file.with_suffix("")
    if not log.exists():
        raise DataError(f"{command_file} has no log {log.name}")
    seconds = log.stat().st_mtime - command_file.stat().st_mtime
    if seconds < 0:
        raise DataError(f"{log} is older than {command_file.name}")
    return seconds


def bench_times(spec_folder):
    """Runs, total seconds and longest run of each bench under spec_folder.

    A run is a simulator or command log with its command file (run.log and
    run.log.cmd, command.log and command.log.cmd). Post scripts' logs are not
    runs.
    """
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise DataError(f"no folder {spec_folder}")
    times = defaultdict(list)
    for command_file in sorted(spec_folder.glob("*/**/*.log.cmd")):
        if command_file.name not in ("run.log.cmd", "command.log.cmd"):
            continue
        bench = command_file.relative_to(spec_folder).parts[0]
        times[bench].append(run_seconds(command_file))
    if not times:
        raise DataError(f"no run under {spec_folder}")
    return {bench: (len(values), sum(values), max(values)) for bench, values in times.items()}
