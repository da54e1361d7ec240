import argparse
import os
import subprocess
import sys
from pathlib import Path

CORES = 2  # the CI machine's share, for the wall-time estimate


class CpuTimeError(Exception):
    pass


LOGS = ("run.log", "command.log")  # opened when the simulation itself starts


def birth_time(path):
    """Creation time of a file in seconds, or None where the file system keeps none."""
    result = subprocess.run(["stat", "--format=%W", str(path)], capture_output=True, text=True)
    if result.returncode != 0:
        raise CpuTimeError(f"{path}: stat failed: {result.stderr.strip()}")
    value = result.stdout.strip()
    return None if value in ("0", "-", "") else float(value)


def run_seconds(folder):
    """Span of one run folder in seconds, from the start of its run to its newest file.

    signoff writes a run's deck and cells when it queues the run, up to one
    run ahead of a free worker, so the run starts when its log is created,
    not at the oldest file. Times are taken with lstat and links are not
    followed, because the system bench links the compiled FSM, whose time is
    the build's.
    """
    times = []
    for parent, folders, files in os.walk(folder, followlinks=False):
        for name in files + [entry for entry in folders if os.path.islink(os.path.join(parent, entry))]:
            times.append(os.lstat(os.path.join(parent, name)).st_mtime)
    if not times:
        raise CpuTimeError(f"{folder}: no file in the run folder")
    start = min(times)
    for log in LOGS:
        if (Path(folder) / log).is_file():
            created = birth_time(Path(folder) / log)
            if created is not None:
                start = max(start, created)
            break
    return max(times) - start


def bench_runs(folder):
    """Seconds of each run folder of one bench, by run name."""
    runs = {path.name: run_seconds(path) for path in sorted(Path(folder).iterdir())
            if path.is_dir() and not path.is_symlink()}
    if not runs:
        raise CpuTimeError(f"{folder}: no run folder")
    return runs


def spec_folder(path):
    """The folder of bench folders, given either it or the output folder above it."""
    path = Path(path)
    if not path.is_dir():
        raise CpuTimeError(f"{path}: no such folder")
    if (path / "spec").is_dir():
        path = path / "spec"
    return path


def collect(path):
    """Run seconds by bench and run, for every bench folder of a sign-off output."""
    folder = spec_folder(path)
    benches = {entry.name: bench_runs(entry) for entry in sorted(folder.iterdir())
               if entry.is_dir() and not entry.is_symlink()}
    if not benches:
        raise CpuTimeError(f"{folder}: no bench folder")
    return benches


def table(benches, cores=CORES, runs=False):
    """Lines of the report: runs and CPU minutes per bench, the total and the estimate on cores."""
    width = max(len("total"), *(len(name) for name in benches))
    lines = [f"{'bench':<{width}}  {'runs':>5}  {'CPU min':>8}"]
    total = 0.0
    count = 0
    for name, seconds in sorted(benches.items(), key=lambda item: -sum(item[1].values())):
        lines.append(f"{name:<{width}}  {len(seconds):>5}  {sum(seconds.values()) / 60:>8.2f}")
        if runs:
            lines += [f"{'':<{width}}    {run:<24} {value:>8.1f} s" for run, value in seconds.items()]
        total += sum(seconds.values())
        count += len(seconds)
    lines.append(f"{'total':<{width}}  {count:>5}  {total / 60:>8.2f}")
    lines.append(f"wall time on {cores} cores, about {total / 60 / cores:.1f} min")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="CPU time per bench of a sign-off output folder")
    parser.add_argument("folder", type=Path, help="build/signoff/NAME/spec, or any --out folder")
    parser.add_argument("--runs", action="store_true", help="list the seconds of every run too")
    options = parser.parse_args(arguments)
    try:
        lines = table(collect(options.folder), runs=options.runs)
    except CpuTimeError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
