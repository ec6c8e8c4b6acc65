# ---------------------------------------------------------------------------
# runtime.py : CPU-minutes and span of each bench of a run
# ---------------------------------------------------------------------------
"""Run as `python3 -m meas.runtime SPEC_FOLDER`, for example
build/signoff/nowtune/spec. Each run folder's time is taken from its first
file to its last one, which is the run's CPU time for a one-thread run on a
machine with a core to spare.
"""

import os
import sys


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


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.runtime SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        table = bench_times(argv[1])
    except (TimingError, OSError) as error:
        print(f"runtime failed: {error}", file=sys.stderr)
        return 1
    print("| bench | runs | CPU-minutes | span (min) |")
    print("|---|---|---|---|")
    for bench, (runs, cpu, span) in table.items():
        print(f"| {bench} | {runs} | {cpu:.1f} | {span:.1f} |")
    total = sum(cpu for _, cpu, _ in table.values())
    print(f"| all benches | {sum(r for r, _, _ in table.values())} | {total:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
