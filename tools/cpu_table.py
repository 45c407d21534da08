#!/usr/bin/env python3
"""CPU time of a signoff run, bench by bench."""

import argparse
import os
import sys


class TableError(Exception):
    pass


def run_folders(root):
    """Every folder of one run: it holds the command lines that signoff wrote as each tool started."""
    found = []
    for folder, _, files in os.walk(root):
        if any(name.endswith(".log.cmd") for name in files):
            found.append(folder)
    return sorted(found)


def span(folder):
    """Start and end of a run, from its first command line and the last file that it wrote."""
    start = min(os.path.getmtime(os.path.join(folder, name)) for name in os.listdir(folder) if name.endswith(".log.cmd"))
    end = start
    for parent, _, files in os.walk(folder):
        for name in files:
            path = os.path.join(parent, name)
            if not os.path.islink(path):
                end = max(end, os.path.getmtime(path))
    return start, end


def group_of(root, folder):
    """The bench of a run, with the planted faults apart."""
    parts = os.path.relpath(folder, root).split(os.sep)
    if parts[0] == "spec" and len(parts) >= 3:
        return parts[1]
    if parts[0] == "faults":
        return "planted faults"
    return parts[0]


def load(runs, start, end):
    """Mean number of runs under way while one run was, itself included."""
    if end <= start:
        return 1.0
    overlap = sum(max(0.0, min(end, other_end) - max(start, other_start)) for other_start, other_end in runs)
    return overlap / (end - start)


def table(root):
    folders = run_folders(root)
    if not folders:
        raise TableError(f"{root}: no run folders (no *.log.cmd below it)")
    spans = {folder: span(folder) for folder in folders}
    groups = {}
    for folder, (start, end) in spans.items():
        groups.setdefault(group_of(root, folder), []).append((start, end))
    every = list(spans.values())
    first = min(start for start, _ in every)
    last = max(end for _, end in every)

    rows = []
    for name, runs in groups.items():
        minutes = sum(end - start for start, end in runs) / 60
        slowest = max(end - start for start, end in runs) / 60
        weighted = sum((end - start) * load(every, start, end) for start, end in runs)
        mean_load = weighted / max(sum(end - start for start, end in runs), 1e-9)
        rows.append((name, len(runs), minutes, slowest, mean_load))
    rows.sort(key=lambda row: -row[2])
    return rows, (last - first) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a finished run folder, such as build/signoff/arlen_rms")
    args = parser.parse_args()
    try:
        rows, wall = table(args.folder)
    except (TableError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1

    # print a table for the design notes
    print(f"{'Simulation':<24} {'Runs':>5} {'Core-minutes':>13} {'Slowest run':>12} {'Mean load':>10}")
    for name, count, minutes, slowest, mean_load in rows:
        print(f"{name:<24} {count:>5} {minutes:>13.1f} {slowest:>12.1f} {mean_load:>10.1f}")
    total = sum(row[2] for row in rows)
    print(f"{'total':<24} {sum(row[1] for row in rows):>5} {total:>13.1f}")
    print(f"first run start to last run end: {wall:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
