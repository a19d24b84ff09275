#!/usr/bin/env python3
"""Time of every bench run of the last signoff run, from its run folders.

usage: profile.py FOLDER [FOLDER ...], each a signoff run folder (build/signoff/NAME). A run's
time is from its command line's file (written when it starts) to its log's last change. Each
run is one process on one thread, so on a machine with a core for each it is also its CPU time.
"""
import sys
from collections import defaultdict
from pathlib import Path


def runs(folder):
    """(bench, point, seconds) of every bench run below a run folder."""
    found = []
    for started in sorted(Path(folder).glob("spec/*/*/*.log.cmd")):
        log = started.with_suffix("")
        if not log.exists():
            raise ValueError(f"{log} is missing: the run did not finish")
        seconds = log.stat().st_mtime - started.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{log} is older than its command line")
        found.append((started.parent.parent.name, started.parent.name, seconds))
    return found


def main(folders):
    if not folders:
        print("usage: profile.py FOLDER [FOLDER ...]")
        return 2
    total = defaultdict(float)
    counts = defaultdict(int)
    longest = defaultdict(float)
    try:
        for folder in folders:
            found = runs(folder)
            if not found:
                raise ValueError(f"no bench runs below {folder}")
            for bench, _, seconds in found:
                total[bench] += seconds
                counts[bench] += 1
                longest[bench] = max(longest[bench], seconds)
    except (OSError, ValueError) as failure:
        print(f"Error: {failure}")
        return 1
    print("| bench | runs | minutes | longest run (minutes) |")
    print("|---|---|---|---|")
    for bench in sorted(total, key=total.get, reverse=True):
        print(f"| {bench} | {counts[bench]} | {total[bench] / 60:.1f} | {longest[bench] / 60:.1f} |")
    print(f"| all | {sum(counts.values())} | {sum(total.values()) / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
