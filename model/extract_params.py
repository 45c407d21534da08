#!/usr/bin/env python3
"""Model parameters of arlen-rms from block simulations at one corner."""

import argparse
import math
import os
import subprocess
import sys

import numpy

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
SQDIV_SPAN = 4.5
SQDIV_STEP = 0.25


class ExtractError(Exception):
    pass


def run_deck(name, work, header, netlist, params=None, marker=None):
    """Write a run deck from a deck body and run ngspice on it in work."""
    body = open(os.path.join(DECKS, name + ".sp")).read().splitlines()
    tag = name + "".join(f"_{key}_{value}" for key, value in (params or {}).items())
    deck = os.path.join(work, tag + ".sp")
    lines = [f"* {body[0]}", f".include {header}", f".include {netlist}"]
    lines += body[1:]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    # parameters given here follow the deck's own defaults, and ngspice takes the last
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log = os.path.join(work, tag + ".log")
    print(f"model: running {tag}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0:
        raise ExtractError(f"{tag}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line or "doAnalyses:" in line:
            raise ExtractError(f"{tag}: {line.strip()} ({log})")
    if marker and f"{marker} = 1" not in text:
        raise ExtractError(f"{tag}: the deck did not finish ({log})")
    return text


def printed(text, name, tag):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise ExtractError(f"{tag}: no value printed for {name}")


def load(path, columns):
    if not os.path.exists(path):
        raise ExtractError(f"{path} was not written")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] < columns or data.shape[0] < 2:
        raise ExtractError(f"{path}: expected {columns} columns of data, got shape {data.shape}")
    return data


def converter(work, header, netlist, rng):
    text = run_deck("rms_vi_gain", work, header, netlist, {"rng": rng})
    offset = printed(text, "io_dc", f"rms_vi_gain rng {rng}")
    data = load(os.path.join(work, "vi_gain.txt"), 3)
    os.rename(os.path.join(work, "vi_gain.txt"), os.path.join(work, f"vi_gain_rng_{rng}.txt"))
    freq = data[:, 0]
    gain = data[:, 1] + 1j * data[:, 2]

    # fit the gain's magnitude with one pole above the band
    low = numpy.abs(gain[freq <= 20e3])
    if not len(low):
        raise ExtractError("rms_vi_gain: no point below 20 kHz")
    g0 = float(numpy.median(low))
    sign = 1.0 if numpy.real(gain[0]) > 0 else -1.0
    band = (freq >= 20e3) & (freq <= 1.2e6)
    excess = (g0 / numpy.abs(gain[band])) ** 2 - 1.0
    weight = numpy.sum(freq[band] ** 2 * excess)
    if weight <= 0:
        raise ExtractError("rms_vi_gain: the gain does not fall above the band")
    pole = math.sqrt(numpy.sum(freq[band] ** 4) / weight)
    return sign * g0, pole, offset


def averager(work, header, netlist):
    tables = {}
    c_vc = None
    output = None
    for boost in (0, 1):
        text = run_deck("rms_avg_transfer", work, header, netlist, {"boost": boost}, marker="avg_done")
        if boost == 0:
            c_vc = printed(text, "c_vc", "rms_avg_transfer")
            output = load(os.path.join(work, "avg_output.txt"), 4)[:, 1:4]
        data = load(os.path.join(work, "avg_conveyor.txt"), 3)[:, 1:3]
        for name in ("avg_output.txt", "avg_conveyor.txt"):
            if os.path.exists(os.path.join(work, name)):
                os.rename(os.path.join(work, name), os.path.join(work, f"boost_{boost}_{name}"))
        order = numpy.argsort(data[:, 0], kind="stable")
        data = data[order]
        keep = numpy.concatenate(([True], numpy.diff(data[:, 0]) > 0))
        tables[boost] = data[keep]
    if not 10e-12 < c_vc < 100e-12:
        raise ExtractError(f"rms_avg_transfer: capacitance at VC of {c_vc:g} F is not believable")
    return c_vc, output, tables


def reference(work, header, netlist):
    run_deck("rms_gref_transfer", work, header, netlist, marker="gref_done")
    data = load(os.path.join(work, "gref_transfer.txt"), 3)[:, 1:3]
    return data[numpy.argsort(data[:, 0])]


def squarer(work, header, netlist):
    run_deck("rms_sqdiv_table", work, header, netlist, marker="sqdiv_table_done")
    data = load(os.path.join(work, "sqdiv_table.txt"), 6)

    # keep the outward legs of the walk
    data = data[data[:, 5] > 0.5, 1:5]
    rows = sorted(set(numpy.round(data[:, 2], 15)))
    if len(rows) < 2:
        raise ExtractError(f"rms_sqdiv_table: {len(rows)} IFB rows on the walk's outward legs")
    ratios = numpy.round(numpy.arange(-SQDIV_SPAN, SQDIV_SPAN + SQDIV_STEP / 2, SQDIV_STEP), 6)
    table = {}
    short = 0
    for phase in (1, 0):
        table[phase] = numpy.zeros((len(rows), len(ratios)))
        for row, ifb in enumerate(rows):
            pick = (data[:, 3] == phase) & (numpy.abs(data[:, 2] - ifb) < 1e-15)
            ratio = numpy.round(data[pick, 0] / ifb, 6)
            isq = data[pick, 1] / ifb
            for column, target in enumerate(ratios):
                hit = numpy.nonzero(numpy.abs(ratio - target) < 1e-4)[0]
                if len(hit):
                    table[phase][row, column] = isq[hit[0]]
                else:
                    short += 1
                    table[phase][row, column] = numpy.nan
            # hold the last converged value beyond a sweep that stopped early
            values = table[phase][row]
            good = numpy.nonzero(~numpy.isnan(values))[0]
            if len(good) < len(ratios) // 2:
                raise ExtractError(f"rms_sqdiv_table: phase {phase}, IFB {ifb:g}: only {len(good)} points")
            table[phase][row] = numpy.interp(numpy.arange(len(ratios)), good, values[good])
    if short:
        print(f"model: rms_sqdiv_table: {short} points missing, held at the last converged value", flush=True)
    return numpy.array(rows), ratios, table, short


def write_params(path, label, gm, c_vc, output, conveyor, gref, sqdiv):
    rows, ratios, table, short = sqdiv
    with open(path, "w") as handle:
        handle.write(f"# arlen-rms model parameters, {label}\n")
        handle.write("# generated by model/extract_params.py from block simulations; do not edit\n")
        for rng in (0, 1):
            handle.write(f"gm {rng} {gm[rng][0]:.9e} {gm[rng][1]:.6e} {gm[rng][2]:.6e}\n")
        handle.write(f"c_vc {c_vc:.6e}\n")
        handle.write(f"output {len(output)}\n")
        for vc, ifb, iout in output:
            handle.write(f"{vc:.4f} {ifb:.9e} {iout:.9e}\n")
        for boost in (0, 1):
            handle.write(f"conveyor {boost} {len(conveyor[boost])}\n")
            for isq, ic in conveyor[boost]:
                handle.write(f"{isq:.9e} {ic:.9e}\n")
        handle.write(f"gref {len(gref)}\n")
        for iavg, iout in gref:
            handle.write(f"{iavg:.9e} {iout:.9e}\n")
        handle.write(f"sqdiv {len(rows)} {len(ratios)}\n")
        handle.write(" ".join(f"{ifb:.6e}" for ifb in rows) + "\n")
        handle.write(" ".join(f"{ratio:g}" for ratio in ratios) + "\n")
        for phase in (1, 0):
            for row in range(len(rows)):
                handle.write(" ".join(f"{value:.7e}" for value in table[phase][row]) + "\n")
        handle.write("end\n")


def extract(work, header, netlist, out, label):
    os.makedirs(work, exist_ok=True)
    gm = {rng: converter(work, header, netlist, rng) for rng in (0, 1)}
    c_vc, output, conveyor = averager(work, header, netlist)
    gref = reference(work, header, netlist)
    sqdiv = squarer(work, header, netlist)
    write_params(out, label, gm, c_vc, output, conveyor, gref, sqdiv)
    for rng in (0, 1):
        print(f"model: range {'AB'[rng]}: gm {gm[rng][0] * 1e6:.3f} uS, pole {gm[rng][1] / 1e6:.2f} MHz, "
              f"offset at IO {gm[rng][2] * 1e9:.2f} nA", flush=True)
    print(f"model: capacitance at VC {c_vc * 1e12:.2f} pF, parameters in {out}", flush=True)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True, help="models, temperature and supply of the corner")
    parser.add_argument("--netlist", required=True, help="the blocks' subcircuits")
    parser.add_argument("--work", required=True, help="folder for the runs")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--label", default="one corner", help="corner and run named in the file")
    args = parser.parse_args()
    try:
        extract(os.path.abspath(args.work), os.path.abspath(args.header), os.path.abspath(args.netlist),
                os.path.abspath(args.out), args.label)
    except (ExtractError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
