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
OPTIONAL_PARAMS = ("drift",)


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
    unknown = [name for name in params if name not in REQUIRED_PARAMS + OPTIONAL_PARAMS]
    if unknown:
        raise RunError(f"{path}: unknown {', '.join(unknown)}")
    if params.get("drift", 1.0) <= 0:
        raise RunError(f"{path}: drift must be above zero, got {params['drift']:g}")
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


def monotone_slopes(time, values):
    """Slopes of a shape-preserving cubic through the samples (Fritsch and Butland)."""
    widths = numpy.diff(time)
    secants = numpy.diff(values) / widths
    slopes = numpy.zeros_like(values)
    left, right = secants[:-1], secants[1:]
    weight_left = 2 * widths[1:] + widths[:-1]
    weight_right = widths[1:] + 2 * widths[:-1]
    same_sign = left * right > 0
    safe_left = numpy.where(same_sign, left, 1.0)
    safe_right = numpy.where(same_sign, right, 1.0)
    slopes[1:-1] = numpy.where(same_sign, (weight_left + weight_right) / (weight_left / safe_left + weight_right / safe_right), 0.0)
    slopes[0], slopes[-1] = secants[0], secants[-1]
    return slopes


def square_integral(time, values, start, end):
    """Integral of the square of the sampled waveform from start to end.

    The samples are joined by a shape-preserving cubic, so a sine needs far fewer points than with straight
    lines, and a step stays a step.
    """
    slopes = monotone_slopes(time, values)
    inside = (time > start) & (time < end)
    grid = numpy.concatenate(([start], time[inside], [end]))

    # four Gauss-Legendre points a piece integrate the squared cubic exactly
    nodes, weights = numpy.polynomial.legendre.leggauss(4)
    total = 0.0
    for node, weight in zip((nodes + 1) / 2, weights / 2):
        at = grid[:-1] + node * numpy.diff(grid)
        piece = numpy.clip(numpy.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
        width = time[piece + 1] - time[piece]
        fraction = (at - time[piece]) / width
        cubic = ((2 * fraction**3 - 3 * fraction**2 + 1) * values[piece]
                 + (fraction**3 - 2 * fraction**2 + fraction) * width * slopes[piece]
                 + (-2 * fraction**3 + 3 * fraction**2) * values[piece + 1]
                 + (fraction**3 - fraction**2) * width * slopes[piece + 1])
        total += weight * float(numpy.sum(numpy.diff(grid) * cubic**2))
    return total


def window_error(time, vd, iout, params, end, periods):
    """RMS error over a whole number of input periods that end at end."""
    window = periods / params["fin"]
    start = end - window
    if start < time[0]:
        raise RunError(f"window from {start * 1e3:.4f} ms starts before the waveform at {time[0] * 1e3:.4f} ms")

    vrms = math.sqrt(square_integral(time, vd, start, end) / window)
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


def measure(time, vd, iout, params):
    period = 1.0 / params["fin"]
    end = time[-1]

    # refuse a run that stopped early
    if end < params["stop"] * (1 - 1e-6):
        raise RunError(f"waveform ends at {end * 1e3:.4f} ms, before the run's stop at {params['stop'] * 1e3:.4f} ms")
    periods = math.floor((end - params["settle"]) / period + 1e-9)
    if periods < 1:
        raise RunError("less than one input period after settling")
    print(f"window: {periods} periods, {(end - periods * period) * 1e3:.4f} to {end * 1e3:.4f} ms")
    figures = window_error(time, vd, iout, params, end, periods)

    # read the same number of periods one drift interval earlier, to show a window opened too early
    if "drift" in params:
        early_end = end - params["drift"]
        print(f"drift window: {periods} periods ending {params['drift'] * 1e3:.4f} ms earlier, at {early_end * 1e3:.4f} ms")
        early = window_error(time, vd, iout, params, early_end, periods)
        figures["drift_pct"] = figures["err_pct"] - early["err_pct"]
    return figures


def cut(time, vd, iout, params, stop):
    """The run as if it had stopped earlier, with its window as long as before."""
    if not params["stop"] - params["settle"] < stop <= time[-1]:
        raise RunError(f"--stop {stop * 1e3:.4f} ms is not inside the run, which ends at {time[-1] * 1e3:.4f} ms")
    keep = time < stop
    ends = [numpy.interp(stop, time, values) for values in (vd, iout)]
    shorter = dict(params, settle=stop - (params["stop"] - params["settle"]), stop=stop)
    return (numpy.append(time[keep], stop), numpy.append(vd[keep], ends[0]), numpy.append(iout[keep], ends[1]),
            shorter)


def main(argv=None):
    parser = argparse.ArgumentParser(description="RMS error of a transient run of arlen-rms")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the run (default: $SIGNOFF_DIR)")
    parser.add_argument("--stop", type=float, help="end the windows at this time (s), before the run's end")
    args = parser.parse_args(argv)

    try:
        print(f"reading {os.path.join(args.dir, PARAMS_FILE)}")
        params = read_params(os.path.join(args.dir, PARAMS_FILE))
        print(f"reading {os.path.join(args.dir, DATA_FILE)}")
        time, vd, iout = read_waveforms(os.path.join(args.dir, DATA_FILE))
        if args.stop is not None:
            time, vd, iout, params = cut(time, vd, iout, params, args.stop)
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
