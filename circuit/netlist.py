"""Netlist lines for the block generators."""

import sys

lines = []


def add(text=""):
    lines.append(text)


def mos(name, d, g, s, b, model, w, l, why):
    area = round(w * 0.29, 4)
    perim = round(2 * (w + 0.29), 4)
    lines.append(f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} W={w} L={l} "
                 f"ad={area} as={area} pd={perim} ps={perim} $ {why}")


def write():
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUTPUT.spice")
    with open(sys.argv[1], "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {sys.argv[1]}, {sum(1 for line in lines if line.startswith('X'))} instances")
