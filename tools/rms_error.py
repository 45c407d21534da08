#!/usr/bin/env python3
"""RMS error of arlen-rms from a transient run."""

import argparse
import math
import os
import sys

import numpy

GM_SIEMENS = {0: 200e-6, 1: 2.0 / 30e3}
DATA_FILE = "rms_error.txt"
PARAMS_FILE = "params.txt"
REQUIRED_PARAMS = ("fin", "rng", "settle", "stop")


class RunError(Exception):
    pass


def read_params(path):
    try:
        words = " ".join(line for line in open(path).read().splitlines() if not line.startswith("#")).split()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    if len(words) % 2:
        raise RunError(f"{path}: expected name and value pairs, got {len(words)} words")
    params = {}
    for name, text in zip(words[::2], words[1::2]):
        try:
            params[name] = float(text)
        except ValueError:
            raise RunError(f"{path}: {name} has no numeric value ({text!r})")
    missing = [name for name in REQUIRED_PARAMS if name not in params]
    if missing:
        raise RunError(f"{path}: missing {', '.join(missing)}")
    if params["rng"] not in GM_SIEMENS:
        raise RunError(f"{path}: rng must be 0 or 1, got {params['rng']:g}")
    if params["fin"] <= 0 or params["stop"] <= params["settle"]:
        raise RunError(f"{path}: needs fin > 0 and stop > settle")
    return params


def read_waveforms(path):
    try:
        lines = [line for line in open(path).read().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise RunError(f"{path} is empty")

    # find the columns by the header that wrdata writes
    names = lines[0].split()
    columns = {}
    for wanted in ("time", "vd", "iout"):
        hits = [index for index, name in enumerate(names) if name.lower() == wanted]
        if len(hits) != 1:
            raise RunError(f"{path}: header {lines[0]!r} has no single column {wanted}")
        columns[wanted] = hits[0]

    # parse every row, failing on the first bad one
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RunError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise RunError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < 3:
        raise RunError(f"{path}: only {len(rows)} data rows")
    data = numpy.array(rows)
    time = data[:, columns["time"]]
    if numpy.any(numpy.diff(time) <= 0):
        raise RunError(f"{path}: time does not rise strictly")
    return time, data[:, columns["vd"]], data[:, columns["iout"]]


def integrate(time, values, start, end):
    """Trapezoidal integral of a piecewise-linear waveform from start to end."""
    inside = (time > start) & (time < end)
    grid = numpy.concatenate(([start], time[inside], [end]))
    samples = numpy.interp(grid, time, values)
    return float(numpy.sum(numpy.diff(grid) * (samples[1:] + samples[:-1]) / 2))


def measure(time, vd, iout, params):
    period = 1.0 / params["fin"]
    end = time[-1]

    # refuse a run that stopped early
    if end < params["stop"] * (1 - 1e-6):
        raise RunError(f"waveform ends at {end * 1e3:.4f} ms, before the run's stop at {params['stop'] * 1e3:.4f} ms")
    periods = math.floor((end - params["settle"]) / period + 1e-9)
    if periods < 1:
        raise RunError("less than one input period after settling")
    start = end - periods * period
    print(f"window: {periods} periods, {start * 1e3:.4f} to {end * 1e3:.4f} ms")

    # square the piecewise-linear input exactly, segment by segment
    window = periods * period
    inside = (time > start) & (time < end)
    grid = numpy.concatenate(([start], time[inside], [end]))
    samples = numpy.interp(grid, time, vd)
    left, right = samples[:-1], samples[1:]
    square_integral = float(numpy.sum(numpy.diff(grid) * (left**2 + left * right + right**2) / 3))
    vrms = math.sqrt(square_integral / window)
    iout_mean = integrate(time, iout, start, end) / window
    if vrms <= 0:
        raise RunError("input difference is zero over the window")

    ideal = vrms * GM_SIEMENS[int(params["rng"])] / (4 * math.sqrt(2))
    return {
        "vrms_mv": vrms * 1e3,
        "iout_ua": iout_mean * 1e6,
        "ideal_ua": ideal * 1e6,
        "err_pct": 100 * (iout_mean / ideal - 1),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="RMS error of a transient run of arlen-rms")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the run (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        print(f"reading {os.path.join(args.dir, PARAMS_FILE)}")
        params = read_params(os.path.join(args.dir, PARAMS_FILE))
        print(f"reading {os.path.join(args.dir, DATA_FILE)}")
        time, vd, iout = read_waveforms(os.path.join(args.dir, DATA_FILE))
        print(f"{len(time)} samples, fin {params['fin']:g} Hz, range {'AB'[int(params['rng'])]}")
        figures = measure(time, vd, iout, params)
    except RunError as error:
        print(f"rms_error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
