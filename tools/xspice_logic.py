#!/usr/bin/env python3
"""Write a gate netlist from Yosys as a SPICE subcircuit of ngspice's XSPICE digital models.

Usage: xspice_logic.py NETLIST.json TOP OUT.spice

The input is Yosys's JSON of one flattened module mapped to two-input gates, inverters and flip-flops with
an asynchronous reset to 0 on a low reset ($_DFF_PN0_); see the logic target of the Makefile. Each cell
becomes one XSPICE instance, so ngspice runs the logic in its own event simulator, in the same thread and
state as the analog solution. Any other cell type, a constant or an undriven output stops the script.

The delays are those of sky130_fd_sc_hd cells at the typical corner with a light load, rounded: they only
order the edges, since the clock is 32.768 kHz.
"""

import json
import sys

# Yosys cell type -> (XSPICE model name, input pins in order)
GATES = {
    "$_NOT_": ("lg_inv", ["A"]),
    "$_BUF_": ("lg_buf", ["A"]),
    "$_AND_": ("lg_and", ["A", "B"]),
    "$_NAND_": ("lg_nand", ["A", "B"]),
    "$_OR_": ("lg_or", ["A", "B"]),
    "$_NOR_": ("lg_nor", ["A", "B"]),
    "$_XOR_": ("lg_xor", ["A", "B"]),
    "$_XNOR_": ("lg_xnor", ["A", "B"]),
}

MODELS = """\
* gates: about 0.1 ns, as a two-input cell of sky130_fd_sc_hd with a fan-out of two
.model lg_inv d_inverter(rise_delay=60p fall_delay=40p input_load=2f)
.model lg_buf d_buffer(rise_delay=100p fall_delay=100p input_load=2f)
.model lg_and d_and(rise_delay=120p fall_delay=120p input_load=2f)
.model lg_nand d_nand(rise_delay=70p fall_delay=50p input_load=2f)
.model lg_or d_or(rise_delay=150p fall_delay=150p input_load=2f)
.model lg_nor d_nor(rise_delay=100p fall_delay=60p input_load=2f)
.model lg_xor d_xor(rise_delay=150p fall_delay=150p input_load=2f)
.model lg_xnor d_xnor(rise_delay=150p fall_delay=150p input_load=2f)
* flip-flop with an asynchronous reset (dfrtp): 0.3 ns from CLK, 0.35 ns from the reset
.model lg_dffr d_dff(clk_delay=250p reset_delay=300p rise_delay=50p fall_delay=50p ic=0
+ data_load=2f clk_load=2f reset_load=2f)
"""


def fail(message):
    sys.exit(f"xspice_logic: {message}")


def main():
    if len(sys.argv) != 4:
        fail("usage: xspice_logic.py NETLIST.json TOP OUT.spice")
    source, top, out = sys.argv[1:]
    with open(source) as handle:
        modules = json.load(handle)["modules"]
    if top not in modules:
        fail(f"no module {top} in {source}")
    module = modules[top]

    # name each net bit after its port where it has one, else n<bit>
    names = {}
    inputs, outputs = [], []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                fail(f"port {port} is tied to the constant {bit}")
            name = port if len(bits) == 1 else f"{port}_{index}"
            if info["direction"] == "input":
                inputs.append(name)
                names[bit] = name
            elif info["direction"] == "output":
                outputs.append((name, bit))
            else:
                fail(f"port {port} is {info['direction']}; only inputs and outputs are written")

    def net(bit):
        if isinstance(bit, str):
            fail(f"a cell input is tied to the constant {bit}")
        return names.get(bit, f"n{bit}")

    # an output port names the net that drives it, unless that net is an input or another output
    buffered = []
    for name, bit in outputs:
        if bit in names:
            buffered.append((name, bit))
        else:
            names[bit] = name

    lines = []
    driven = set(bit for bit in names if names[bit] in inputs)
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        pins = {pin: bits[0] for pin, bits in cell["connections"].items()}
        if kind in GATES:
            model, ins = GATES[kind]
            driven.add(pins["Y"])
            if len(ins) == 1:
                lines.append(f"A{number} {net(pins['A'])} {net(pins['Y'])} {model}")
            else:
                lines.append(f"A{number} [{' '.join(net(pins[p]) for p in ins)}] {net(pins['Y'])} {model}")
        elif kind == "$_DFF_PN0_":
            driven.add(pins["Q"])
            # d_dff: data clk set reset out nout; its reset is active high, so the low reset enters inverted
            lines.append(f"A{number} {net(pins['D'])} {net(pins['C'])} NULL ~{net(pins['R'])} "
                         f"{net(pins['Q'])} NULL lg_dffr")
        else:
            fail(f"cell {cell_name} is a {kind}, which this script does not write")
    for number, (name, bit) in enumerate(buffered, start=len(lines) + 1):
        lines.append(f"A{number} {names[bit]} {name} lg_buf")
        driven.add(bit)
    for name, bit in outputs:
        if bit not in driven:
            fail(f"output {name} is driven by no cell")

    port_list = " ".join(inputs + [name for name, _ in outputs])
    with open(out, "w") as handle:
        handle.write(f"* {top} as XSPICE digital models\n")
        handle.write(f"* generated by tools/xspice_logic.py from Yosys's gate netlist {source}; do not edit\n")
        handle.write(f".subckt {top} {port_list}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(MODELS)
        handle.write(f".ends {top}\n")


if __name__ == "__main__":
    main()
