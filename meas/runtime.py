# ---------------------------------------------------------------------------
# runtime.py : CPU time of each bench in reference points
# ---------------------------------------------------------------------------
"""Run as `python3 -m meas.runtime SPEC_FOLDER [--whole CPU_MINUTES]`, for
example build/signoff/nowtune/spec. Each run folder's time is taken from its
first file to its last one, which is the run's CPU time for a one-thread run
on a machine with a core to spare.

The reference point is the CPU time of one frequency point of the coverage
bench's typical runs (each writes one .wrdata file a point), measured in the
same run, so the table reads the same on a fast machine and a slow one.
"""

import os
import sys

REFERENCE_BENCH = "coverage"
REFERENCE_CORNER = "tt"


class TimingError(Exception):
    pass


def run_times(folder):
    """Start and end of one run folder, from its files' modification times."""
    # lstat, because a run folder can hold a link to a file built long before
    stamps = [os.lstat(os.path.join(folder, name)).st_mtime for name in os.listdir(folder)
              if os.path.isfile(os.path.join(folder, name))]
    if not stamps:
        raise TimingError(f"{folder}: no files")
    return min(stamps), max(stamps)


def run_folders(bench_folder):
    """Leaf folders that hold a run's files."""
    found = []
    for root, folders, files in os.walk(bench_folder):
        if files and not folders:
            found.append(root)
    return sorted(found)


def bench_times(spec_folder):
    if not os.path.isdir(spec_folder):
        raise TimingError(f"{spec_folder}: no such folder")
    table = {}
    for bench in sorted(os.listdir(spec_folder)):
        path = os.path.join(spec_folder, bench)
        if not os.path.isdir(path):
            continue
        runs = [run_times(folder) for folder in run_folders(path)]
        if not runs:
            raise TimingError(f"{path}: no run folders")
        cpu = sum(end - start for start, end in runs)
        span = max(end for _, end in runs) - min(start for start, _ in runs)
        table[bench] = (len(runs), cpu / 60, span / 60)
    if not table:
        raise TimingError(f"{spec_folder}: no benches")
    return table


def reference_point(spec_folder):
    """CPU seconds of one point of the coverage bench's typical runs, and their count."""
    bench = os.path.join(spec_folder, REFERENCE_BENCH)
    if not os.path.isdir(bench):
        raise TimingError(f"{bench}: no coverage runs for the reference point")
    seconds = 0.0
    points = 0
    runs = 0
    for folder in run_folders(bench):
        corner = os.path.relpath(folder, bench).split(os.sep)[0]
        if corner != REFERENCE_CORNER and not corner.startswith(REFERENCE_CORNER + "_"):
            continue
        written = [name for name in os.listdir(folder) if name.endswith(".wrdata")]
        if not written:
            raise TimingError(f"{folder}: a coverage run with no point written")
        start, end = run_times(folder)
        seconds += end - start
        points += len(written)
        runs += 1
    if not points:
        raise TimingError(f"{bench}: no typical run")
    if seconds <= 0:
        raise TimingError(f"{bench}: typical runs took no time")
    return seconds / points, runs


def main(argv):
    args = argv[1:]
    whole = None
    if len(args) == 3 and args[1] == "--whole":
        try:
            whole = float(args[2])
        except ValueError:
            whole = -1.0
        if not whole > 0:
            print(f"--whole takes the run's CPU-minutes, not {args[2]}", file=sys.stderr)
            return 2
        args = args[:1]
    if len(args) != 1:
        print("usage: python3 -m meas.runtime SPEC_FOLDER [--whole CPU_MINUTES]", file=sys.stderr)
        return 2
    try:
        table = bench_times(args[0])
        point, runs = reference_point(args[0])
    except (TimingError, OSError) as error:
        print(f"runtime failed: {error}", file=sys.stderr)
        return 1
    print(f"reference point: {point:.1f} CPU-s, one point of the coverage bench's {runs} tt runs")
    print("| bench | runs | CPU-minutes | reference points | span (min) |")
    print("|---|---|---|---|---|")
    for bench, (count, cpu, span) in table.items():
        print(f"| {bench} | {count} | {cpu:.1f} | {60 * cpu / point:.0f} | {span:.1f} |")
    total = sum(cpu for _, cpu, _ in table.values())
    print(f"| all benches | {sum(r for r, _, _ in table.values())} | {total:.1f} "
          f"| {60 * total / point:.0f} | |")
    if whole is not None:
        print(f"| whole run | | {whole:.1f} | {60 * whole / point:.0f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
