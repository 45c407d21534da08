#!/usr/bin/env python3
"""DC-match table of a block."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

# mismatch A_VT of each device kind in mV um, from the kit's vth0_slope parameters
A_VT_MV_UM = {
    "nfet_01v8_lvt": 5.46,
    "pfet_01v8_lvt": 13.9,
    "nfet_01v8": 3.36,
    "pfet_01v8": 5.86,
}

MOS_LINE = re.compile(r"^x(\S+)\s+.*?sky130_fd_pr__(\w+)\s+(.*)$", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class MatchError(Exception):
    pass


def parse_args():
    parser = argparse.ArgumentParser(description="Step each device's threshold by its own sigma, one at a time.")
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--block", required=True, help="subcircuit whose devices are stepped")
    parser.add_argument("--path", required=True, help="instance path of the block in the bench, such as xdut")
    parser.add_argument("--figure", action="append", required=True, help="figure to tabulate, repeatable")
    parser.add_argument("--at", action="append", default=[], help="NAME=VALUE for signoff sim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--rows", type=int, default=12, help="largest contributors listed in the table")
    parser.add_argument("--label", default="", help="run name printed under each table")
    return parser.parse_args()


def base_deck(args):
    base = os.path.join(args.out, "base")
    command = ["signoff", "sim", args.config, args.bench, "--corner", args.corner,
               "--samples", "0", "--schematic", "--out", base]
    for item in args.at:
        command += ["--at", item]
    print("run:", " ".join(command), flush=True)
    # a missed row exits non-zero too, so only the deck is taken from this run
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    runs = []
    for root, _dirs, files in os.walk(os.path.join(base, "spec", args.bench)):
        if "run.sp" in files:
            runs.append(root)
    if len(runs) != 1:
        print(result.stdout[-2000:], file=sys.stderr)
        raise MatchError(f"expected one run of {args.bench}, found {len(runs)}; pin it down with --at")
    return runs[0]


def devices(cells_path, block):
    found = []
    inside = False
    for line in open(cells_path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == block.lower()
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        match = MOS_LINE.match(line.strip())
        if not match or match.group(2) not in A_VT_MV_UM:
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", match.group(3)))
        params = {key.lower(): float(value) for key, value in params.items()}
        if "w" not in params or "l" not in params:
            raise MatchError(f"{cells_path}: no W or L on x{match.group(1)}")
        sigma_mv = A_VT_MV_UM[match.group(2)] / math.sqrt(params["w"] * params["l"])
        found.append(("x" + match.group(1).lower(), match.group(2), params["w"], params["l"], sigma_mv))
    if not found:
        raise MatchError(f"{cells_path}: no devices in subcircuit {block}")
    return found


def run_one(run_dir, deck_text, alter, folder):
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(run_dir):
        if name not in ("run.sp", "run.log") and not os.path.isdir(os.path.join(run_dir, name)):
            shutil.copy(os.path.join(run_dir, name), folder)
    # repeat the step after every reset, which takes the circuit back to its netlist values
    lines = []
    for line in deck_text.splitlines():
        lines.append(line)
        if line.strip().lower() in (".control", "reset"):
            lines.append(alter)
    if alter not in lines:
        raise MatchError("the bench has no .control block")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if result.returncode != 0 or "error" in result.stdout.lower() and not figures:
        raise MatchError(f"ngspice failed in {folder}")
    return figures


def main():
    args = parse_args()
    try:
        run_dir = base_deck(args)
        deck_text = open(os.path.join(run_dir, "run.sp")).read()
        found = devices(os.path.join(run_dir, "cells.spice"), args.block)
        print(f"{len(found)} devices in {args.block}, {args.jobs} at a time", flush=True)

        base = run_one(run_dir, deck_text, "* no step", os.path.join(args.out, "steps", "none"))
        missing = [name for name in args.figure if name not in base]
        if missing:
            raise MatchError(f"the bench printed no {', '.join(missing)}")

        # step each device by its own sigma, one at a time
        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {}
            for name, model, _w, _l, sigma_mv in found:
                alter = f"alter @m.{args.path}.{name}.msky130_fd_pr__{model}[delvto] = {sigma_mv / 1000:.6g}"
                folder = os.path.join(args.out, "steps", name)
                jobs[pool.submit(run_one, run_dir, deck_text, alter, folder)] = name
            for done, job in enumerate(concurrent.futures.as_completed(jobs), 1):
                results[jobs[job]] = job.result()
                if done % 10 == 0 or done == len(jobs):
                    print(f"  {done} of {len(jobs)} stepped", flush=True)
    except MatchError as error:
        sys.exit(f"dcmatch: {error}")

    # one table per figure, largest contributors first
    report = []
    for figure in args.figure:
        rows = []
        for name, model, w, l, sigma_mv in found:
            if figure not in results[name]:
                sys.exit(f"dcmatch: {name} printed no {figure}")
            rows.append((results[name][figure] - base[figure], name, model, w, l, sigma_mv))
        rows.sort(key=lambda row: -abs(row[0]))
        total = math.sqrt(sum(row[0] ** 2 for row in rows))
        shown = rows[:args.rows]
        rest = math.sqrt(sum(row[0] ** 2 for row in rows[args.rows:]))
        title = f"{args.block}: {figure}"
        report += [title, "^" * len(title), ""]
        report.append(f"Run: {args.label or 'tools/dcmatch.py'}, {args.bench} at {args.corner}"
                      f"{' with ' + ', '.join(args.at) if args.at else ''}, schematic. "
                      f"Nominal {base[figure]:.4g}, predicted sigma {total:.4g} from {len(rows)} devices.")
        report += ["", ".. list-table::", "   :header-rows: 1", "",
                   "   * - Device", "     - Kind", "     - W/L (um)", "     - sigma VT (mV)", "     - Change"]
        for delta, name, model, w, l, sigma_mv in shown:
            report += [f"   * - {name}", f"     - {model}", f"     - {w:g}/{l:g}",
                       f"     - {sigma_mv:.2f}", f"     - {delta:+.4g}"]
        if rows[args.rows:]:
            report += [f"   * - {len(rows) - len(shown)} others", "     -", "     -", "     -",
                       f"     - {rest:.4g} (root sum of squares)"]
        report.append("")
    text = "\n".join(report)
    path = os.path.join(args.out, f"{args.block}.rst")
    with open(path, "w") as handle:
        handle.write(text)
    print(text)
    print(f"wrote {path}")


main()
