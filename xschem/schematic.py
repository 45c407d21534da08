"""Schematic writer for the block generators"""

import math
import sys
import textwrap

PDK = "sky130_fd_pr"
COLUMN = 460
ROW = 190
BAND = 4800
NOTE_WIDTH = 60
REASON_WIDTH = 38

sections = []
header = {}


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def quoted(value):
    value = str(value)
    if any(character in value for character in ' "\n'):
        return '"' + value.replace('"', '\\"') + '"'
    return value


def attributes(pairs):
    return escape(" ".join(f"{key}={quoted(value)}" for key, value in pairs))


def begin(cell, ports, title, generator=None):
    """Start a schematic; ports are (name, direction) pairs in the symbol's order."""
    header.update(cell=cell, ports=ports, title=title, generator=generator)


def section(title):
    sections.append({"title": title, "notes": [], "items": []})


def note(text):
    sections[-1]["notes"].append(text)


def add(kind, name, pins, params, why, row):
    sections[-1]["items"].append({"kind": kind, "name": name, "pins": pins, "params": params,
                                  "why": why, "row": row})


def mos(name, d, g, s, b, model, w, l, why, units=1):
    """A kit MOS with its junction areas, and nrd and nrs at the kit's own default."""
    area = round(w * 0.29, 4)
    perim = round(2 * (w + 0.29), 4)

    # parallel units of one group: the kit scales mismatch by mult, and the symbol writes m and mult alike
    params = [("W", w), ("L", l), ("nf", 1), ("ad", area), ("as", area), ("pd", perim), ("ps", perim),
              ("nrd", "'0.14/W'"), ("nrs", "'0.14/W'"), ("sa", 0), ("sb", 0), ("sd", 0), ("mult", units),
              ("model", model), ("spiceprefix", "X")]
    add(model[0] + "fet", name, {"D": d, "G": g, "S": s, "B": b}, params, why, "pfet" if model[0] == "p" else "nfet")


def plain(value):
    return int(value) if float(value).is_integer() else value


def resistor(name, a, b, body, model, w, l, why):
    params = [("W", plain(w)), ("L", plain(l)), ("model", model), ("spiceprefix", "X"), ("mult", 1)]
    add("res", name, {"M": a, "P": b, "B": body}, params, why, "passive")


def mim(name, top, bottom, w, l, why):
    params = [("model", "cap_mim_m3_1"), ("W", plain(w)), ("L", plain(l)), ("MF", 1), ("spiceprefix", "X")]
    add("mim", name, {"c0": top, "c1": bottom}, params, why, "passive")


def pnp(name, collector, base, emitter, model, why):
    params = [("model", model), ("m", 1), ("spiceprefix", "X")]
    add("pnp", name, {"collector": collector, "base": base, "emitter": emitter}, params, why, "passive")


def wire_load(name, net, value, ground="VSS"):
    add("capa", name, {"p": net, "m": ground}, [("m", 1), ("value", value)], "wire load estimate", "passive")


def voltage_probe(name, plus, minus, why):
    add("vsource", name, {"p": plus, "m": minus}, [("value", "dc 0"), ("savecurrent", "false")], why, "passive")


def current_probe(name, plus, minus, why):
    add("isource", name, {"p": plus, "m": minus}, [("value", "dc 0")], why, "passive")


# symbol, rotation, and per pin: offset from the origin, stub direction
SHAPES = {
    "nfet": ("{pdk}/{model}.sym", 0, {"D": (20, -30, 0, -1), "G": (-20, 0, -1, 0), "S": (20, 30, 0, 1),
                                      "B": (20, 0, 1, 0)}),
    "pfet": ("{pdk}/{model}.sym", 0, {"S": (20, -30, 0, -1), "G": (-20, 0, -1, 0), "D": (20, 30, 0, 1),
                                      "B": (20, 0, 1, 0)}),
    "res": ("{pdk}/res_high_po.sym", 2, {"M": (0, -30, 0, -1), "P": (0, 30, 0, 1), "B": (20, 0, 1, 0)}),
    "mim": ("{pdk}/cap_mim_m3_1.sym", 0, {"c0": (0, -30, 0, -1), "c1": (0, 30, 0, 1)}),
    "pnp": ("{pdk}/pnp_05v5.sym", 0, {"emitter": (20, -30, 0, -1), "base": (-20, 0, -1, 0),
                                      "collector": (20, 30, 0, 1)}),
    "capa": ("capa.sym", 0, {"p": (0, -30, 0, -1), "m": (0, 30, 0, 1)}),
    "vsource": ("vsource.sym", 0, {"p": (0, -30, 0, -1), "m": (0, 30, 0, 1)}),
    "isource": ("isource.sym", 0, {"p": (0, -30, 0, -1), "m": (0, 30, 0, 1)}),
}
STUB = 30


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, text, x, y, size, layer=None):
        extra = f"layer={layer}" if layer is not None else ""
        self.lines.append(f"T {{{escape(text)}}} {x} {y} 0 0 {size} {size} {{{extra}}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={escape(net)}}}")

    def instance(self, symbol, x, y, rotation, flip, pairs):
        self.lines.append(f"C {{{symbol}}} {x} {y} {rotation} {flip} {{{attributes(pairs)}}}")

    def label(self, net, x, y, dx, dy):
        self.labels += 1
        flip = 0 if dx < 0 else 1
        self.instance("lab_pin.sym", x, y, 0, flip, [("name", f"l{self.labels}"), ("lab", net)])

    def stubbed(self, net, x, y, dx, dy, length=STUB):
        x2, y2 = x + dx * length, y + dy * length
        self.wire(x, y, x2, y2, net)
        self.label(net, x2, y2, dx, dy)


def place_item(sheet, item, x, y):
    symbol, rotation, pins = SHAPES[item["kind"]]
    model = dict(item["params"]).get("model", "")
    sheet.instance(symbol.format(pdk=PDK, model=model), x, y, rotation, 0,
                   [("name", item["name"])] + item["params"])
    for pin, net in item["pins"].items():
        px, py, dx, dy = pins[pin]
        length = STUB if item["kind"] not in ("nfet", "pfet", "pnp") or pin != "B" else 2 * STUB
        sheet.stubbed(net, x + px, y + py, dx, dy, length)
    if item["why"]:
        reason = "\n".join(textwrap.wrap(item["why"], REASON_WIDTH))
        sheet.text(reason, x + 130, y - 28, 0.18, layer=8)


def section_size(entry):
    count = len(entry["items"])
    columns = max(1, min(5, math.ceil(math.sqrt(count / 2)) if count > 8 else min(count, 3)))
    rows = 0
    for row in ("pfet", "passive", "nfet"):
        members = [item for item in entry["items"] if item["row"] == row]
        rows += math.ceil(len(members) / columns)
    notes = sum(len(textwrap.wrap(text, NOTE_WIDTH)) for text in entry["notes"])
    return columns, rows, 80 + 22 * notes


def place_section(sheet, entry, x, y):
    columns, rows, top = section_size(entry)
    sheet.text(entry["title"], x, y, 0.4, layer=4)
    line = y + 45
    for text in entry["notes"]:
        wrapped = textwrap.wrap(text, NOTE_WIDTH)
        sheet.text("\n".join(wrapped), x, line, 0.25)
        line += 22 * len(wrapped)
    row_y = y + top
    for row in ("pfet", "passive", "nfet"):
        members = [item for item in entry["items"] if item["row"] == row]
        for index, item in enumerate(members):
            column, offset = index % columns, index // columns
            place_item(sheet, item, x + 90 + column * COLUMN, row_y + 80 + offset * ROW)
        row_y += ROW * math.ceil(len(members) / columns)
    return columns * COLUMN + 60, row_y - y


def place_ports(sheet, x, y):
    kinds = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    sheet.text("Ports", x, y, 0.4, layer=4)
    for index, (name, direction) in enumerate(header["ports"]):
        px, py = x + 40, y + 70 + 40 * index
        sheet.instance(kinds[direction], px, py, 0, 0, [("name", f"p{index + 1}"), ("lab", name)])
    return 260, 70 + 40 * len(header["ports"])


def render():
    sheet = Sheet()
    if header.get("generator"):
        sheet.text(f"Generated by {header['generator']}, do not edit by hand", 0, -260, 0.3)
    sheet.text(header["title"], 0, -200, 0.8)
    x, y, band_height = 0, 0, 0
    width, height = place_ports(sheet, x, y)
    x, band_height = width, height
    for entry in sections:
        columns, rows, top = section_size(entry)
        wide = columns * COLUMN + 60
        if x > 0 and x + wide > BAND:
            x, y, band_height = 0, y + band_height + 120, 0
        width, height = place_section(sheet, entry, x, y)
        x += width
        band_height = max(band_height, height)
    return sheet


def write():
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUTPUT.sch")
    sheet = render()
    head = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    with open(sys.argv[1], "w") as handle:
        handle.write("\n".join(head + sheet.lines) + "\n")
    devices = sum(len(entry["items"]) for entry in sections)
    print(f"wrote {sys.argv[1]}, {devices} instances")
