#!/usr/bin/env python3
"""Squarer/divider netlist writer."""

N = "nfet_01v8_lvt"
P = "pfet_01v8_lvt"

# loop and mirror sizes, W and L in um
LOOP = (68, 17)
REPLICA = (34, 17)
PMIR = (290, 8)
PMIR_CAS = (290, 1)
PIB = (10, 4)
PIB_CAS = (10, 1)
NFB = (4, 8)
NFB_CAS = (2, 1)
NREV = (40, 4)
NREV_CAS = (80, 1)
LOOP_CAS = (80, 2)
REPLICA_CAS = (40, 2)

lines = []


def fet(name, kind, d, g, s, b, size, note):
    w, l = size
    ad = round(w * 0.29, 4)
    pd = round(2 * (w + 0.29), 4)
    lines.append(f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind} W={w:g} L={l:g} "
                 f"ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g} $ {note}")


def array(prefix, count, kind, d, g, s, b, size, note):
    for index in range(1, count + 1):
        fet(f"{prefix}{index}", kind, d, g, s, b, size, note)


def scaled(size, count):
    return (size[0] * count, size[1])


def text(line=""):
    lines.append(line)


text("* arlen-rms squarer/divider core")
text(".subckt rms_sqdiv VDD VSS io ifb isq ib bias_en bias_enb")
text()
text("* bias from the ib sink")
fet("Mpb", P, "ib", "ib", "VDD", "VDD", (5, 2),
    "Vov near 0.3 V at 10 uA, so its gate doubles as the PMOS cascode bias")
fet("Mpb_off", P, "ib", "bias_en", "VDD", "VDD", (1, 0.35), "switch, carries no DC")
fet("Mnc_src", P, "ncas", "ib", "VDD", "VDD", (1, 8), "one twentieth of the bias diode, 0.5 uA")
fet("Mnc", N, "ncas", "ncas", "VSS", "VSS", (0.5, 7),
    "Vov near 0.25 V, leaves about 0.17 V on every NMOS mirror device")
fet("Mlc_src", P, "nlc", "ib", "VDD", "VDD", (1, 8), "one twentieth of the bias diode, 0.5 uA")
fet("Mlc", N, "nlc", "nlc", "VSS", "VSS", (0.42, 20),
    "Vov near 0.5 V, puts M2 and M3 drains near 0.4 V")
fet("Mnc_off", "nfet_01v8", "ncas", "bias_enb", "VSS", "VSS", (1, 0.15), "switch, carries no DC")
fet("Mlc_off", "nfet_01v8", "nlc", "bias_enb", "VSS", "VSS", (1, 0.15), "switch, carries no DC")
text("Cw_ib ib VSS 20f $ wire load estimate")
text("Cw_ncas ncas VSS 20f $ wire load estimate")
text("Cw_nlc nlc VSS 20f $ wire load estimate")
text()
text("* floor current into the divider stack")
text("* The floor must stay under 15 nA, so it is a long narrow stack of copies of the bias diode.")
chain = ["VDD"] + [f"fl{index}" for index in range(1, 10)] + ["vg"]
for index in range(10):
    fet(f"Mfl{index + 1}", P, chain[index + 1], "ib", chain[index], "VDD", (0.5, 20),
        "one tenth of a W/L near 1/1000 of the bias diode")
text()
text("* IFB input diode, 24 units")
fet("Mfb_cas", N, "ifb", "ncas", "fb", "VSS", scaled(NFB_CAS, 24), "cascode at the density of every array cascode")
array("Mfb", 24, N, "fb", "ifb", "VSS", "VSS", NFB, "unit of the IFB array")
text("Cw_ifb ifb VSS 30f $ wire load estimate")
text()
text("* replica current, 17 units, half of (17/12) IFB")
fet("Mrs_cas", N, "arep", "ncas", "rs", "VSS", scaled(NFB_CAS, 17), "cascode at array density")
array("Mrs", 17, N, "rs", "ifb", "VSS", "VSS", NFB, "unit of the IFB array")
text()
text("* Ib copy, 2 units, IFB/12")
fet("Mcp_cas", N, "nib", "ncas", "cp", "VSS", scaled(NFB_CAS, 2), "cascode at array density")
array("Mcp", 2, N, "cp", "ifb", "VSS", "VSS", NFB, "unit of the IFB array")
text()
text("* Ib source, 1 to 12 PMOS mirror")
fet("Mbd_cas", P, "nib", "ib", "xb", "VDD", PIB_CAS, "cascode of the diode unit")
fet("Mbd", P, "xb", "nib", "VDD", "VDD", PIB, "unit, 1.2 uA at full scale")
fet("Mbo_cas", P, "vg", "ib", "yb", "VDD", scaled(PIB_CAS, 12), "cascode at the diode's density")
array("Mbo", 12, P, "yb", "nib", "VDD", "VDD", PIB, "unit of the Ib mirror")
text("Cw_nib nib VSS 20f $ wire load estimate")
text()
text("* shared Ib stack, M4 over M6")
text("* M1, M1r and M4 sit in isolated p-wells (deep n-well), so their bodies are tied to their sources.")
fet("M4", N, "vg", "vg", "s4", "s4", LOOP, "loop device, Vov near 0.17 V at 14.1 uA, the most that headroom allows")
fet("M6c", N, "s4", "nlc", "d6", "VSS", LOOP_CAS, "matches M2c, so M6 sees M2's VDS")
fet("M6", N, "d6", "s4", "VSS", "VSS", LOOP, "loop device")
text("Cw_vg vg VSS 30f $ wire load estimate")
text()
text("* signal loop")
text("* M2 and M3 get matched cascodes, so that M3 copies I2 at M2's own VDS over the whole swing.")
fet("M1", N, "nsig", "vg", "io", "io", LOOP, "loop device, 1156 um2, the most that keeps node A above 700 kHz")
fet("M2c", N, "io", "nlc", "d2", "VSS", LOOP_CAS, "wide, low VGS keeps M2 out of triode")
fet("M2", N, "d2", "io", "VSS", "VSS", LOOP, "loop device")
fet("M3c", N, "nsig", "nlc", "d3", "VSS", LOOP_CAS, "matches M2c")
fet("M3", N, "d3", "io", "VSS", "VSS", LOOP, "loop device")
text("Cw_io io VSS 50f $ wire load estimate")
text()
text("* replica loop at half width")
fet("M1r", N, "nrep", "vg", "arep", "arep", REPLICA, "half of the signal loop device")
fet("M2rc", N, "arep", "nlc", "d2r", "VSS", REPLICA_CAS, "half of M2c")
fet("M2r", N, "d2r", "arep", "VSS", "VSS", REPLICA, "half of the signal loop device")
fet("M3rc", N, "nrep", "nlc", "d3r", "VSS", REPLICA_CAS, "half of M3c")
fet("M3r", N, "d3r", "arep", "VSS", "VSS", REPLICA, "half of the signal loop device")
text("Cw_arep arep VSS 20f $ wire load estimate")
text()
text("* signal unity mirror, 4 units a side")
fet("Msd_cas", P, "nsig", "ib", "xs", "VDD", scaled(PMIR_CAS, 2), "wide, keeps M1's drain high")
array("Msd", 4, P, "xs", "nsig", "VDD", "VDD", PMIR, "Vov near 0.08 V at 57 uA, sets the headroom of M1")
fet("Mso_cas", P, "isq", "ib", "ys", "VDD", scaled(PMIR_CAS, 2), "wide, output compliance to 0.95 V")
array("Mso", 4, P, "ys", "nsig", "VDD", "VDD", PMIR, "unit of the signal mirror")
text("Cw_nsig nsig VSS 50f $ wire load estimate")
text()
text("* replica unity mirror, 2 units a side")
fet("Mrd_cas", P, "nrep", "ib", "xr", "VDD", PMIR_CAS, "cascode at the signal mirror's density")
array("Mrd", 2, P, "xr", "nrep", "VDD", "VDD", PMIR, "unit of the signal mirror")
fet("Mro_cas", P, "nrev", "ib", "yr", "VDD", PMIR_CAS, "cascode at the signal mirror's density")
array("Mro", 2, P, "yr", "nrep", "VDD", "VDD", PMIR, "unit of the signal mirror")
text()
text("* replica reversal, 1 to 2, sinks the replica's I_SA at isq")
fet("Mvd_cas", N, "nrev", "ncas", "zr", "VSS", NREV_CAS, "wide, keeps the unit above its Vdsat")
fet("Mvd", N, "zr", "nrev", "VSS", "VSS", NREV, "unit, 16 uA at full scale")
fet("Mvo_cas", N, "isq", "ncas", "wr", "VSS", scaled(NREV_CAS, 2), "cascode at the diode's density")
array("Mvo", 2, N, "wr", "nrev", "VSS", "VSS", NREV, "unit of the reversal mirror")
text("Cw_isq isq VSS 30f $ wire load estimate")
text(".ends")
print("\n".join(lines))
