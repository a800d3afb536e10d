#!/usr/bin/env python3
"""Wall time of each simulation run in a sign-off folder

  run_times.py FOLDER   one line for each bench and corner: runs, mean and total seconds

A run's time is from the oldest to the newest file in its folder, which is the time of its one
single-threaded simulator, so on a machine with a core for each run it is also its CPU time.
"""

import os
import re
import sys
from collections import defaultdict

SAMPLE = re.compile(r"_sample_\d+$")


def run_folders(top):
    for folder, _, files in os.walk(top):
        if "run.log" in files or "command.log" in files:
            yield folder, files


def span(folder, files):
    times = [os.path.getmtime(os.path.join(folder, name)) for name in files]
    return max(times) - min(times)


def main(top):
    groups = defaultdict(list)
    for folder, files in run_folders(top):
        key = SAMPLE.sub("", os.path.relpath(folder, top))
        groups[key].append(span(folder, files))
    if not groups:
        raise SystemExit(f"{top}: no run folders")

    total = 0.0
    print(f"{'bench and corner':60s} {'runs':>5s} {'mean s':>8s} {'total s':>8s}")
    for key in sorted(groups):
        seconds = groups[key]
        total += sum(seconds)
        print(f"{key:60s} {len(seconds):5d} {sum(seconds) / len(seconds):8.0f} {sum(seconds):8.0f}")
    print(f"{'all runs':60s} {sum(len(s) for s in groups.values()):5d} {'':8s} {total:8.0f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    sys.exit(main(sys.argv[1]))
