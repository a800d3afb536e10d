#!/usr/bin/env python3
"""Wall time of each simulation run in a sign-off folder

  run_times.py FOLDER   one line for each bench and corner: runs, mean and total seconds

A run's time is from the oldest to the newest file in its folder. That is the CPU time of its one
single-threaded simulator on a machine with a core for each run; the model bench runs two at a time
for part of its run.
"""

import os
import re
import sys
from collections import defaultdict

SAMPLE = re.compile(r"_sample_\d+$")


def run_folders(top):
    """Folders of single runs; the block benches inside a command bench's folder count as its own."""
    for folder, subfolders, files in os.walk(top):
        if "run.log" in files or "command.log" in files:
            subfolders.clear()
            yield folder


def span(folder):
    times = [os.path.getmtime(os.path.join(base, name)) for base, _, names in os.walk(folder) for name in names]
    return max(times) - min(times)


def main(top):
    groups = defaultdict(list)
    for folder in run_folders(top):
        key = SAMPLE.sub("", os.path.relpath(folder, top))
        groups[key].append(span(folder))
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
