"""Squarer/divider core layout."""

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "capm": (89, 44), "via3": (70, 44), "met4": (71, 20),
    "met3_label": (70, 5),
}

# strip, track and trunk sizes in um
SD = 0.31           # source or drain strip between gates
STRIP = 0.26        # met1 over a source or drain strip
TRACK = 0.30        # met2 track width
PITCH = 0.60        # met2 track pitch
TRUNK = 0.40        # met3 trunk width
TRUNK_PITCH = 0.90


def snap(value):
    return round(value * 200) / 200


class Sheet:
    """One cell and its shapes, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.cell.shapes(self.index["met3_label"]).insert(db.DText(text, snap(x), snap(y)))

    def write(self, path):
        self.layout.write(str(path))


def cuts(sheet, layer, x1, y1, x2, y2, size, space, along="y"):
    """A row of square cuts centred in a box, along its long side."""
    if along == "y":
        count = max(1, int((y2 - y1 + space) // (size + space)))
        start = (y1 + y2) / 2 - (count * size + (count - 1) * space) / 2
        centre = (x1 + x2) / 2
        for k in range(count):
            y = start + k * (size + space)
            sheet.box(layer, centre - size / 2, y, centre + size / 2, y + size)
    else:
        count = max(1, int((x2 - x1 + space) // (size + space)))
        start = (x1 + x2) / 2 - (count * size + (count - 1) * space) / 2
        centre = (y1 + y2) / 2
        for k in range(count):
            x = start + k * (size + space)
            sheet.box(layer, x, centre - size / 2, x + size, centre + size / 2)


def via1(sheet, x, y):
    sheet.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    sheet.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(sheet, x, y):
    sheet.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box("met2", x - 0.19, y - 0.15, x + 0.19, y + 0.15)
    sheet.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


class Mos:
    """A transistor of nf gates in one diffusion, gates up and strips down.

    strips[k] is the net of the k-th source or drain strip from the left, gate the net of every gate.
    """

    def __init__(self, kind, w, l, nf, strips, gate):
        self.kind, self.w, self.l, self.nf = kind, w / nf, l, nf
        self.strips, self.gate = strips, gate
        self.width = nf * l + (nf + 1) * SD
        self.height = self.w

    def draw(self, sheet, x, y):
        """Diffusion from (x, y); returns {net: [x of each of its strips]}."""
        w, l = self.w, self.l
        top = y + w
        sheet.box("diff", x, y, x + self.width, top)
        implant = "nsdm" if self.kind.startswith("n") else "psdm"
        sheet.box(implant, x - 0.13, y - 0.13, x + self.width + 0.13, top + 0.13)
        if self.kind.endswith("lvt"):
            sheet.box("lvtn", x - 0.18, y - 0.2, x + self.width + 0.18, top + 0.2)
        ends = {}
        for k in range(self.nf + 1):
            left = x + k * (SD + l)
            centre = left + SD / 2
            if self.strips[k] is None:
                continue
            cuts(sheet, "licon", left, y + 0.1, left + SD, top - 0.1, 0.17, 0.17)
            sheet.box("li", centre - 0.085, y, centre + 0.085, top)
            cuts(sheet, "mcon", left, y + 0.1, left + SD, top - 0.1, 0.17, 0.19)
            sheet.box("met1", centre - STRIP / 2, y, centre + STRIP / 2, top)
            ends.setdefault(self.strips[k], []).append(centre)

        # draw the gates and their bar
        bar = top + 0.2
        for k in range(self.nf):
            left = x + SD + k * (SD + l)
            sheet.box("poly", left, y - 0.13, left + l, bar)
        sheet.box("poly", x + SD, bar, x + self.width - SD, bar + 0.4)
        if self.width - 2 * SD < 0.44:
            # widen a narrow gate's head so that it holds a contact
            middle = x + self.width / 2
            sheet.box("poly", middle - 0.22, bar, middle + 0.22, bar + 0.4)
            head = (middle - 0.22, middle + 0.22)
        else:
            head = (x + SD, x + self.width - SD)
        cuts(sheet, "licon", head[0] + 0.05, bar + 0.115, head[1] - 0.05, bar + 0.285, 0.17, 0.17, along="x")
        sheet.box("npc", head[0] - 0.05, bar + 0.015, head[1] + 0.05, bar + 0.385)
        sheet.box("li", head[0], bar + 0.035, head[1], bar + 0.365)
        cuts(sheet, "mcon", head[0] + 0.05, bar + 0.08, head[1] - 0.05, bar + 0.32, 0.17, 0.19, along="x")
        sheet.box("met1", head[0], bar + 0.05, head[1], bar + 0.35)
        self.gate_top = bar + 0.35
        self.gate_span = head
        self.x, self.y = x, y
        return ends


class Route:
    """Met2 tracks and met3 trunks: a track joins its net's trunk, which is placed by hand."""

    def __init__(self, sheet, trunks):
        self.sheet, self.trunks = sheet, trunks
        self.tracks = {}

    def drop(self, x, y, net, track):
        """Met1 from (x, y) to a track of net, and a via there."""
        self.sheet.box("met1", x - STRIP / 2, min(y, track), x + STRIP / 2, max(y, track))
        via1(self.sheet, x, track)
        self.tracks.setdefault((net, track), []).append(x)

    def strap(self, net, track, x1, x2):
        self.tracks.setdefault((net, track), []).extend([x1, x2])

    def finish(self):
        ends = {}
        for (net, y), xs in self.tracks.items():
            trunks = self.trunks.get(net, [])
            self.sheet.box("met2", min(xs + trunks) - 0.2, y - TRACK / 2, max(xs + trunks) + 0.2, y + TRACK / 2)
            for x in trunks:
                via2(self.sheet, x, y)
                ends.setdefault((net, x), []).append(y)
        for (net, x), ys in ends.items():
            self.sheet.box("met3", x - TRUNK / 2, min(ys) - 0.35, x + TRUNK / 2, max(ys) + 0.35)
        return ends


def ring(sheet, x1, y1, x2, y2, kind):
    """A tap ring with its outer edge on the box; returns the x of its tie strap on the left side."""
    side, implant = 0.41, ("psdm" if kind == "p" else "nsdm")
    sides = [(x1, y1, x2, y1 + side), (x1, y2 - side, x2, y2), (x1, y1, x1 + side, y2), (x2 - side, y1, x2, y2)]
    for box in sides:
        sheet.box("tap", *box)
        sheet.box("li", *box)
    sheet.box(implant, x1 - 0.13, y1 - 0.13, x2 + 0.13, y1 + side + 0.13)
    sheet.box(implant, x1 - 0.13, y2 - side - 0.13, x2 + 0.13, y2 + 0.13)
    sheet.box(implant, x1 - 0.13, y1 - 0.13, x1 + side + 0.13, y2 + 0.13)
    sheet.box(implant, x2 - side - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    cuts(sheet, "licon", x1 + 0.6, y1, x2 - 0.6, y1 + side, 0.17, 0.17, along="x")
    cuts(sheet, "licon", x1 + 0.6, y2 - side, x2 - 0.6, y2, 0.17, 0.17, along="x")
    cuts(sheet, "licon", x1, y1 + 0.6, x1 + side, y2 - 0.6, 0.17, 0.17)
    cuts(sheet, "licon", x2 - side, y1 + 0.6, x2, y2 - 0.6, 0.17, 0.17)
    cuts(sheet, "mcon", x1, y1 + 0.6, x1 + side, y2 - 0.6, 0.17, 0.19)
    sheet.box("met1", x1 + side / 2 - STRIP / 2, y1, x1 + side / 2 + STRIP / 2, y2)
    return x1 + side / 2


def nwell(sheet, x1, y1, x2, y2):
    sheet.box("nwell", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)


def gate_tracks(sheet, route, devices, above):
    """Gate tracks over a row of placed transistors; returns the y above the last one.

    A supply track runs the whole row, so that it also shields the tracks on either side of it.
    """
    top = max(device.gate_top for device in devices)
    tracks = {}
    for k, net in enumerate(above):
        tracks.setdefault(net, top + 0.8 + k * PITCH)
        if net in ("VDD", "VSS"):
            route.strap(net, top + 0.8 + k * PITCH, devices[0].x, devices[-1].x + devices[-1].width)
    for device in devices:
        route.drop(sum(device.gate_span) / 2, device.gate_top - 0.1, device.gate, tracks[device.gate])
    return top + 0.8 + len(above) * PITCH


def tap(sheet, x1, y1, x2, y2, kind, inset=0.3):
    """A contacted tap strip, p or n, its contacts kept inset from the ends."""
    sheet.box("tap", x1, y1, x2, y2)
    sheet.box("li", x1, y1, x2, y2)
    sheet.box("psdm" if kind == "p" else "nsdm", x1 - 0.13, y1 - 0.13, x2 + 0.13, y2 + 0.13)
    along = "x" if x2 - x1 > y2 - y1 else "y"
    if along == "x":
        cuts(sheet, "licon", x1 + inset, y1, x2 - inset, y2, 0.17, 0.17, along)
    else:
        cuts(sheet, "licon", x1, y1 + inset, x2, y2 - inset, 0.17, 0.17, along)


def place(sheet, route, x, y, devices, below, gap, kind, right):
    """One row of transistors from (x, y), with a tap strip under it and drains and sources dropped to the tracks
    below; returns the tracks. A row taller than 20 um also gets a tap strip in every gap, to stay within the
    latch-up reach."""
    tracks = {net: y - 0.8 - k * PITCH for k, net in enumerate(below)}
    tap(sheet, x - 1.6, y - 0.85, right, y - 0.44, kind, 1.0)
    tall = max(device.height for device in devices) > 20
    for device in devices:
        ends = device.draw(sheet, x, y)
        for net, xs in ends.items():
            for centre in xs:
                route.drop(centre, y + 0.1, net, tracks[net])
        x += device.width + gap
        if tall and device is not devices[-1]:
            tap(sheet, x - gap / 2 - 0.205, y - 0.85, x - gap / 2 + 0.205, y + device.height, kind, 0.8)
    return tracks


def group(sheet, route, name, x0, y0, rows, kind, tie, gap=1.0):
    """Rows of transistors inside one tap ring whose lower left corner is (x0, y0); returns the ring's box.

    Each row is (transistors from the left, nets of its tracks below from the top down, nets of its gate tracks
    from the bottom up); the first row's tracks hold the ring's own net.
    """
    right = x0 + 1.6 + max(sum(device.width + gap for device in devices) for devices, _, _ in rows) - gap + 1.2
    y, first = y0 + 0.41, None
    for devices, below, above in rows:
        y += 0.6 + len(below) * PITCH + 0.4
        tracks = place(sheet, route, x0 + 1.6, y, devices, below, gap, kind, right)
        first = first or tracks
        heads = max(device.gate_top for device in devices)
        tap(sheet, x0, heads + 0.2, right, heads + 0.61, kind, 1.0)
        y = gate_tracks(sheet, route, devices, above)
    box = (x0, y0, right, y + 0.6)
    strap = ring(sheet, *box, kind)
    route.drop(strap, y0 + 0.3, tie, first[tie])
    if kind == "n":
        nwell(sheet, *box)
    print(f"placed {name}, {sum(len(devices) for devices, _, _ in rows)} transistors, up to y = {box[3]:.1f} um")
    return box


def islands(sheet, route, name, x0, y0, holes, below, above, gap=3.0):
    """Isolated p-wells in one deep n-well, each with its transistor and a tap ring at its source.

    holes are (transistor, source net) from the left; returns the box of the outer n-well.
    """
    y = y0 + 0.6 + len(below) * PITCH + 3.4
    tracks = {net: y - 3.4 - k * PITCH for k, net in enumerate(below)}
    x, boxes = x0 + 3.0, []
    for device, source in holes:
        ends = device.draw(sheet, x + 1.41, y + 1.41)
        for net, xs in ends.items():
            for centre in xs:
                route.drop(centre, y + 1.5, net, tracks[net])
        box = (x, y, x + device.width + 2.82, device.gate_top + 1.01)
        strap = ring(sheet, *box, "p")
        route.drop(strap, y + 0.3, source, tracks[source])
        boxes.append(box)
        x = box[2] + gap
    x1, y1 = x0 + 3.0, y
    x2, y2 = x - gap, max(box[3] for box in boxes)
    sheet.box("dnwell", x1 - 2, y1 - 2, x2 + 2, y2 + 2)
    well = db.Region(db.DBox(x1 - 3, y1 - 3, x2 + 3, y2 + 3).to_itype(0.001))
    for box in boxes:
        # each hole clears its p+ tap ring by 0.2 um, over the kit's 0.13 um from p+ tap to n-well (difftap.11)
        well -= db.Region(db.DBox(*box).enlarged(0.2, 0.2).to_itype(0.001))
    sheet.cell.shapes(sheet.index["nwell"]).insert(well)
    strap = ring(sheet, x1 - 2.6, y1 - 2.6, x2 + 2.6, y2 + 2.6, "n")
    route.drop(strap, y1 - 2.5, "VDD", tracks["VDD"])
    gate_tracks(sheet, route, [device for device, _ in holes], above)
    print(f"placed {name}, {len(holes)} p-wells, up to y = {y2 + 3:.1f} um")
    return (x1 - 3, y1 - 3, x2 + 3, y2 + 3)


def mims(sheet, route, name, x0, y0, caps, below, size=30.0, gap=4.0):
    """MIM capacitors of size x size um side by side over their tracks; caps are (top plate, bottom plate) nets."""
    tracks = {net: y0 + 1.0 + k * PITCH for k, net in enumerate(reversed(below))}
    y, x = y0 + 2.0 + len(below) * PITCH, x0 + 1.6
    for top, bottom in caps:
        sheet.box("met3", x - 0.5, y - 0.5, x + size + 0.5, y + size + 0.5)
        sheet.box("capm", x, y, x + size, y + size)
        sheet.box("met4", x + 0.5, y + 0.5, x + size - 0.5, y + size - 0.5)
        for k in range(1, int(size / 2)):
            cuts(sheet, "via3", x + 2.0 * k - 0.1, y + 1.0, x + 2.0 * k + 0.1, y + size - 1.0, 0.2, 1.8)

        # drop the bottom plate on met3, and the top plate on met4 to a met3 pad beside it
        sheet.box("met3", x + 0.8, tracks[bottom] - 0.2, x + 1.2, y)
        via2(sheet, x + 1.0, tracks[bottom])
        route.strap(bottom, tracks[bottom], x + 1.0, x + 1.0)
        pad = tracks[top]
        sheet.box("met3", x + size - 2.1, pad - 0.3, x + size - 0.9, pad + 0.3)
        sheet.box("met4", x + size - 1.5, pad - 0.3, x + size - 0.9, y + 1.0)
        sheet.box("via3", x + size - 1.3, pad - 0.1, x + size - 1.1, pad + 0.1)
        via2(sheet, x + size - 1.8, pad)
        route.strap(top, pad, x + size - 1.8, x + size - 1.8)
        x += size + gap
    print(f"placed {name}, {len(caps)} capacitors, up to y = {y + size + 0.5:.1f} um")
    return (x0, y0, x - gap, y + size + 0.5)


# device kinds
N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
NS, PS = "nfet_01v8", "pfet_01v8"


def fet(kind, size, nf, drain, gate, source):
    """A transistor of nf gates, its sources on the outer strips."""
    strips = [source if k % 2 == 0 else drain for k in range(nf + 1)]
    return Mos(kind, size[0], size[1], nf, strips, gate)


def dummy(kind, w, l):
    rail = "VSS" if kind.startswith("n") else "VDD"
    return Mos(kind, w, l, 1, [rail, rail], rail)


# trunk order from the left
# The chop nets swing rail to rail against each other, and ncs and pcs take a step at every edge, so each of
# them has a VSS trunk on either side.
NETS = """VDD VSS io_a io_b ifb isq ib bias_en bias_enb ncas nlc nref VSS ncs VSS pcs VSS vg s4 d6 pga pgb pda
poa pdb pob nrev z1 z2 d2a d3a d2b d3b fb rs cp nib xb yb VSS chop VSS chopb VSS g_ra VSS g_rb VSS
g_qa VSS g_va VSS g_qb VSS g_vb VSS g_d1 VSS g_s1 VSS g_d2 VSS g_s2 VSS""".split()
PORTS = "VDD VSS io_a io_b ifb isq ib bias_en bias_enb chop chopb".split()


def main(path):
    sheet = Sheet("rms_sqdiv")
    trunks = {}
    for k, net in enumerate(NETS):
        trunks.setdefault(net, []).append(0.5 + k * TRUNK_PITCH)
    route = Route(sheet, trunks)
    x0, y = len(NETS) * TRUNK_PITCH + 3.0, 0.0

    # place the PMOS bias diode, floor stack and switches
    floor = Mos(P, 5, 20, 10, ["VDD"] + [None] * 9 + ["vg"], "ib")
    small = [fet(P, (5, 2), 1, "ib", "ib", "VDD"), fet(P, (1, 0.35), 1, "ib", "bias_en", "VDD"),
             fet(P, (1, 8), 1, "ncas", "ib", "VDD"), fet(P, (1, 8), 1, "nlc", "ib", "VDD"),
             fet(P, (1, 2), 1, "nref", "ib", "VDD"), fet(P, (1, 2), 1, "pcs", "ib", "VDD"),
             fet(PS, (1, 0.15), 1, "pcs", "bias_en", "VDD")]
    for node, live in [("g_ra", "chop"), ("g_rb", "chopb"), ("g_d1", "chopb"), ("g_s1", "chop"), ("g_d2", "chop"),
                       ("g_s2", "chopb")]:
        small.append(fet(PS, (1, 0.15), 1, "ncs", live, node))
    box = group(sheet, route, "PMOS bias and switches", x0, y, [
        ([floor], ["VDD", "vg"], ["ib"]),
        (small, ["VDD", "ib", "ncas", "nlc", "nref", "pcs", "ncs", "g_ra", "g_rb", "g_d1", "g_s1", "g_d2", "g_s2"],
         ["ib", "bias_en", "chop", "chopb"]),
    ], "n", "VDD")
    y = box[3] + 2.0

    # place the NMOS bias and switches
    switches = [fet(N, (2.5, 7), 1, "ncas", "ncas", "VSS"), fet(N, (0.84, 20), 1, "nlc", "nlc", "VSS"),
                fet(NS, (1, 0.15), 1, "ncas", "bias_enb", "VSS"), fet(NS, (1, 0.15), 1, "nlc", "bias_enb", "VSS"),
                fet(N, (20, 1), 2, "nref", "nref", "ncas"), fet(N, (20, 1), 2, "VDD", "nref", "ncs"),
                fet(N, (2, 7), 1, "ncs", "ncas", "VSS"), fet(NS, (1, 0.15), 1, "nref", "bias_enb", "VSS"),
                fet(N, (1.5, 2), 1, "pcs", "pcs", "pcd"), fet(NS, (2, 0.15), 1, "pcd", "bias_en", "VSS")]
    for node, live in [("g_ra", "chopb"), ("g_rb", "chop"), ("g_d1", "chop"), ("g_s1", "chopb"), ("g_d2", "chopb"),
                       ("g_s2", "chop")]:
        switches.append(fet(NS, (1, 0.15), 1, "ncs", live, node))
    for node, gate in [("g_ra", "chop"), ("g_rb", "chopb"), ("g_d1", "chopb"), ("g_s1", "chop"),
                       ("g_d2", "chop"), ("g_s2", "chopb")]:
        switches.append(fet(NS, (1, 0.15), 1, node, gate, "VSS"))
    box = group(sheet, route, "NMOS bias and switches", x0, y, [
        (switches, ["VSS", "ncas", "nlc", "nref", "ncs", "pcs", "pcd", "VDD", "g_ra", "g_rb", "g_d1", "g_s1", "g_d2",
                    "g_s2"], ["ncas", "nlc", "bias_enb", "bias_en", "nref", "pcs", "chop", "chopb"]),
    ], "p", "VSS")
    y = box[3] + 2.0

    # hold ncs and pcs through the edges
    box = mims(sheet, route, "cascode bias capacitors", x0, y, [("ncs", "VSS"), ("pcs", "VSS")], ["VSS", "ncs", "pcs"])
    y = box[3] + 2.0

    # interleave the IFB array, 12 units to the input diode, 17 to I_R and 1 to the Ib copy
    unit = {"f": ("fb", "ifb"), "r": ("rs", "ifb"), "c": ("cp", "ifb")}
    rows = [[fet(N, (48, 1), 4, "ifb", "ncs", "fb"), fet(N, (68, 1), 4, "io_a", "g_ra", "rs"),
             fet(N, (68, 1), 4, "io_b", "g_rb", "rs"), fet(N, (4, 1), 1, "nib", "ncs", "cp")]]
    for pattern in ("rfrfrrfcfrrfrfr", "rfrrfrfrfrfrrfr"):
        rows.append([dummy(N, 16, 16)] + [fet(N, (16, 16), 1, unit[k][0], unit[k][1], "VSS") for k in pattern]
                    + [dummy(N, 16, 16)])
    box = group(sheet, route, "IFB array", x0, y, [
        (rows[0], ["VSS", "fb", "ifb", "rs", "io_a", "io_b", "cp", "nib"], ["ncs", "g_ra", "g_rb"]),
        (rows[1], ["VSS", "fb", "rs", "cp"], ["ifb", "VSS"]),
        (rows[2], ["VSS", "fb", "rs"], ["ifb", "VSS"]),
    ], "p", "VSS")
    y = box[3] + 1.0

    # place the reversal halves in common centroid
    half = {"1": "z1", "2": "z2"}
    box = group(sheet, route, "reversal mirror", x0, y, [
        ([fet(N, (160, 4), 4, "nrev", "g_d1", "z1"), fet(N, (160, 4), 4, "isq", "g_s2", "z2"),
          fet(N, (160, 4), 4, "nrev", "g_d2", "z2"), fet(N, (160, 4), 4, "isq", "g_s1", "z1")],
         ["VSS", "z1", "z2", "nrev", "isq"], ["g_d1", "g_s2", "g_d2", "g_s1"]),
        ([dummy(N, 40, 4)] + [fet(N, (80, 4), 2, half[k], "nrev", "VSS") for k in "1221"] + [dummy(N, 40, 4)],
         ["VSS", "z1", "z2"], ["nrev", "VSS"]),
    ], "p", "VSS")
    y = box[3] + 1.0

    # interdigitate loops A and B with the shared M6
    cascode = {"2a": ("io_a", "d2a"), "3a": ("pga", "d3a"), "2b": ("io_b", "d2b"), "3b": ("pgb", "d3b"),
               "6": ("s4", "d6")}
    loop = {"2a": ("d2a", "io_a", 34), "3a": ("d3a", "io_a", 34.3), "2b": ("d2b", "io_b", 34),
            "3b": ("d3b", "io_b", 34.3), "6": ("d6", "s4", 34)}
    order = "2a 3b 3a 2b 6 6 2b 3a 3b 2a".split()
    box = group(sheet, route, "loop array", x0, y, [
        ([dummy(N, 40, 2)] + [fet(N, (40, 2), 1, cascode[k][0], "nlc", cascode[k][1]) for k in order]
         + [dummy(N, 40, 2)],
         ["VSS", "d2a", "io_a", "d3a", "pga", "d2b", "io_b", "d3b", "pgb", "d6", "s4"], ["nlc", "VSS"]),
        ([dummy(N, 34, 17)] + [fet(N, (loop[k][2], 17), 1, loop[k][0], loop[k][1], "VSS") for k in order]
         + [dummy(N, 34, 17)],
         ["VSS", "d2a", "d3a", "d2b", "d3b", "d6"], ["io_a", "io_b", "s4", "VSS"]),
    ], "p", "VSS", gap=1.4)
    y = box[3] + 2.0

    # put M1 of each loop and M4 in their own p-wells
    box = islands(sheet, route, "deep n-well row", x0, y, [
        (fet(N, (32, 17), 1, "pga", "vg", "io_a"), "io_a"), (fet(N, (32, 17), 1, "pgb", "vg", "io_b"), "io_b"),
        (fet(N, (34, 17), 1, "vg", "vg", "s4"), "s4"), (fet(N, (34, 17), 1, "vg", "vg", "s4"), "s4"),
        (fet(N, (32, 17), 1, "pgb", "vg", "io_b"), "io_b"), (fet(N, (32, 17), 1, "pga", "vg", "io_a"), "io_a"),
    ], ["VDD", "io_a", "io_b", "s4", "pga", "pgb", "vg"], ["vg"])
    y = box[3] + 3.0

    # keep the NMOS switches of the mirror cascodes next to the cascodes they steer
    box = group(sheet, route, "NMOS cascode switches", x0, y, [
        ([fet(NS, (1, 0.15), 1, "pcs", live, node) for node, live in
          [("g_qa", "chop"), ("g_va", "chopb"), ("g_qb", "chopb"), ("g_vb", "chop")]],
         ["VSS", "pcs", "g_qa", "g_va", "g_qb", "g_vb"], ["chop", "chopb"]),
    ], "p", "VSS")
    y = box[3] + 2.0

    # place the loop mirrors in common centroid, and their cascodes with the PMOS switches
    mirror = {"da": ("pda", "pga"), "oa": ("poa", "pga"), "db": ("pdb", "pgb"), "ob": ("pob", "pgb")}
    rows = [([fet(PS, (1, 0.15), 1, "pcs", live, node) for node, live in
               [("g_qa", "chopb"), ("g_va", "chop"), ("g_qb", "chop"), ("g_vb", "chopb")]]
             + [fet(PS, (1, 0.15), 1, node, gate, "VDD") for node, gate in
                [("g_qa", "chop"), ("g_va", "chopb"), ("g_qb", "chopb"), ("g_vb", "chop")]]
             + [fet(P, (160, 2), 4, "pga", "pcs", "pda"), fet(P, (160, 2), 4, "isq", "g_qa", "poa"),
                fet(P, (160, 2), 4, "nrev", "g_va", "poa"), fet(P, (160, 2), 4, "pgb", "pcs", "pdb"),
                fet(P, (160, 2), 4, "isq", "g_qb", "pob"), fet(P, (160, 2), 4, "nrev", "g_vb", "pob")],
             ["VDD", "pcs", "g_qa", "g_va", "g_qb", "g_vb", "pda", "pga", "poa", "isq", "nrev", "pdb", "pgb", "pob"],
             ["chop", "chopb", "VDD", "pcs", "VDD", "g_qa", "VDD", "g_va", "VDD", "g_qb", "VDD", "g_vb", "VDD"])]
    # Two rows of eight units, each device's four at the array's centre; three gates a unit rather than fifteen
    # keep the extracted core to fewer devices, which sets the time of every whole-detector run.
    for line in ("da oa ob db db ob oa da", "db ob oa da da oa ob db"):
        units = [fet(P, (290, 8), 3, *mirror[k], "VDD") for k in line.split()]
        rows.append(([dummy(P, 290 / 3, 8)] + units + [dummy(P, 290 / 3, 8)],
                     ["VDD", "pda", "poa", "pdb", "pob"], ["pga", "pgb", "VDD"]))
    box = group(sheet, route, "loop mirrors", x0, y, rows, "n", "VDD")
    y = box[3] + 2.0

    # place the Ib source with its diode unit in the middle
    box = group(sheet, route, "Ib source", x0, y, [
        ([fet(P, (10, 1), 1, "nib", "ib", "xb"), fet(P, (120, 1), 4, "vg", "ib", "yb")],
         ["VDD", "xb", "nib", "yb", "vg"], ["ib"]),
        ([dummy(P, 10, 4)] + [fet(P, (10, 4), 1, "yb", "nib", "VDD") for _ in range(6)]
         + [fet(P, (10, 4), 1, "xb", "nib", "VDD")] + [fet(P, (10, 4), 1, "yb", "nib", "VDD") for _ in range(6)]
         + [dummy(P, 10, 4)], ["VDD", "yb", "xb"], ["nib", "VDD"]),
    ], "n", "VDD")

    # draw the trunks and label the ports
    ends = route.finish()
    for net in PORTS:
        x = route.trunks[net][0]
        sheet.label(net, x, ends[net, x][0])
    sheet.write(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    import sys
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rms_sqdiv.gds")
