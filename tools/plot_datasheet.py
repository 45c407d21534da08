#!/usr/bin/env python3
"""Datasheet plots from a signoff run."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ACCURACY_ROWS = ["rms_err_typ", "rms_err_a10m", "rms_err_a100m", "rms_err_b30m", "rms_err_b300m", "rms_err_a10m_100k", "rms_err_b30m_100k"]
CORNERS = ["tt", "slow_cold", "fast_hot"]


def read_values(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def label(where):
    fields = dict(part.split("=") for part in where.split()[1:])
    level = float(fields["vrms"]) * 1e3
    return f"{level:g} mV\n{float(fields['fin']) / 1e3:g} kHz\n{'AB'[int(float(fields['rng']))]}"


def plot_accuracy(values, output, run_name):
    points = {}
    for entry in values:
        if entry["row"] in ACCURACY_ROWS and "sample" not in entry["where"]:
            corner = entry["where"].split()[0]
            points.setdefault(label(entry["where"]), {})[corner] = float(entry["value"])
    if not points:
        raise SystemExit("plot_datasheet: no accuracy rows in the values file")
    names = sorted(points, key=lambda name: (name.split("\n")[2], float(name.split()[0]), float(name.split("\n")[1].split()[0])))
    figure, axes = plt.subplots(figsize=(7, 3.2))
    for offset, corner in zip((-0.2, 0, 0.2), CORNERS):
        found = [(index, points[name][corner]) for index, name in enumerate(names) if corner in points[name]]
        if found:
            axes.bar([index + offset for index, _ in found], [value for _, value in found], width=0.2, label=corner)
    axes.axhline(8, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-8, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(names)), names, fontsize=7)
    axes.set_ylabel("RMS error (%)")
    axes.set_title(f"RMS error, squarer/divider extracted, other blocks schematic, {run_name}", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"wrote {output}")


def plot_settling(data_file, output, run_name):
    rows = numpy.loadtxt(data_file, skiprows=1)
    time, iout = rows[:, 0], rows[:, 2]

    # average over each input period so that the ripple does not hide the settling
    period = 20e-6
    edges = numpy.arange(0, time[-1], period)
    means = [iout[(time >= start) & (time < start + period)].mean() for start in edges[:-1]]
    figure, axes = plt.subplots(figsize=(7, 3.0))
    axes.plot(time * 1e3, iout * 1e6, linewidth=0.4, color="lightsteelblue", label="IOUT")
    axes.plot((edges[:-1] + period / 2) * 1e3, numpy.array(means) * 1e6, color="navy", label="mean over each period")
    axes.set_xlabel("time after the start of the run (ms)")
    axes.set_ylabel("IOUT (uA)")
    axes.set_title(f"Start-up at 100 mV rms, 50 kHz, range A, tt, squarer/divider extracted, {run_name}", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet's plots from a signoff run")
    parser.add_argument("run", help="the run's output folder, for example build/signoff/arlen_rms")
    parser.add_argument("--name", default="signoff run of signoff/arlen_rms.toml", help="how the plots name the run")
    args = parser.parse_args()

    values = os.path.join(args.run, "spec", "values.csv")
    settling = os.path.join(args.run, "spec", "rms_error", "tt_fin_50000.0_rng_0_vrms_0.1", "rms_error.txt")
    for path in (values, settling):
        if not os.path.isfile(path):
            print(f"plot_datasheet: {path} is missing", file=sys.stderr)
            return 1
    os.makedirs("doc", exist_ok=True)
    plot_accuracy(read_values(values), "doc/rms_error.png", args.name)
    plot_settling(settling, "doc/startup.png", args.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
