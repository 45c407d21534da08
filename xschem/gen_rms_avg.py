#!/usr/bin/env python3
"""Averager schematic writer"""
from schematic import begin, current_probe, mim, mos, note, pnp, resistor, section, voltage_probe, wire_load, write

RATIO = 50
DIV_TOP = 9
DIV_BOTTOM = 8
RES_SEGMENTS = 2
RGL = 125.0
WG = 64.0
LG = 1.0
WCN = 0.42
LCN = 1.2
WCP = 1.0
LCP = 1.0

# first stage, 1:1 at the follower current
WPUSH, LPUSH = 80.0, 10.0
WPULL, LPULL = 80.0, 20.0

# inverting stage units, RATIO in and one out
WPI, LPI = 30.0, 4.0
WNI, LNI = 6.0, 16.0
BOOST = 7

# output copy units: in, to ifb, to iout
WO, LO = 100.0, 12.0
IN_UNITS = 4
IFB_UNITS = 16
IOUT_UNITS = 4

PORTS = [("VDD", "inout"), ("VSS", "inout"), ("isq", "in"), ("ifb", "out"), ("iout", "out"), ("ib", "in"),
         ("boost", "in"), ("boostb", "in"), ("bias_en", "in"), ("bias_enb", "in")]


def main():
    begin("rms_avg", PORTS, "arlen-rms averager", "xschem/gen_rms_avg.py")

    section("Bias input")
    mos("Mib", "ib", "ib", "VDD", "VDD", "pfet_01v8_lvt", 20, 1, "diode for the 10 uA sink, keeps ib near VDD - 0.7 V")
    mos("Mib_off", "ib", "bias_en", "VDD", "VDD", "pfet_01v8", 0.42, 1, "pulls the bias gate up in power-down")

    section("Input level divider")
    node = "ydiv_sw"
    for seg in range(DIV_TOP + DIV_BOTTOM):
        nxt = "tly" if seg == DIV_TOP - 1 else ("VSS" if seg == DIV_TOP + DIV_BOTTOM - 1 else f"ydiv{seg}")
        resistor(f"Ry{seg}", node, nxt, "VSS", "res_high_po", 0.35, 60,
                 f"equal segments, the ratio {DIV_BOTTOM}/{DIV_TOP + DIV_BOTTOM} of VDD sets isq")
        node = nxt
    mos("Mdiv_sw", "ydiv_sw", "bias_enb", "VDD", "VDD", "pfet_01v8", 2, 0.5, "on-resistance under 0.3% of the upper leg")

    section("Translinear bias string, three and seven times the followers, so they idle near 50 nA")
    mos("Mq", "tln", "ib", "VDD", "VDD", "pfet_01v8_lvt", 0.42, 1.4, "about 1/40 of the bias, sets the conveyor quiescent through the string ratios")
    mos("M1", "tln", "tln", "tly", "tly", "nfet_01v8_lvt", 60, 1, "three times Mn, isolated p-well")
    mos("M2", "tlp", "tlp", "tly", "tly", "pfet_01v8_lvt", 280, 1, "seven times Mp, own n-well, the unequal ratios lift isq about 15 mV above tly for margin at 1.62 V")
    mos("Mq_snk", "tlp", "nbias", "VSS", "VSS", "nfet_01v8_lvt", 1, 4, "copy of Mnbias, returns Mq's current so the divider carries little")
    mos("Mtln_off", "tln", "bias_enb", "VSS", "VSS", "nfet_01v8", 0.42, 0.5, "holds Mn off in power-down")
    mos("Mtlp_off", "tlp", "bias_enb", "VSS", "VSS", "nfet_01v8", 0.42, 0.5, "pulls the string low with tly, so no well diode is forward biased in power-down")
    wire_load("Cw_tln", "tln", "10f")
    wire_load("Cw_tlp", "tlp", "10f")
    wire_load("Cw_tly", "tly", "10f")

    section("Sink bias")
    mos("Mnb_src", "nbias", "ib", "VDD", "VDD", "pfet_01v8_lvt", 0.42, 1.4, "same as Mq")
    mos("Mnbias", "nbias", "nbias", "VSS", "VSS", "nfet_01v8_lvt", 1, 4, "diode")
    mos("Mnbias_off", "nbias", "bias_enb", "VSS", "VSS", "nfet_01v8", 0.42, 0.5, "power-down")

    section("Cascode bias")
    mos("Mcn_src", "vcn", "ib", "VDD", "VDD", "pfet_01v8_lvt", 0.42, 1.4, "same as Mq")
    mos("Mcn", "vcn", "vcn", "VSS", "VSS", "nfet_01v8_lvt", WCN, LCN, "sized so the unit VDS is about 0.15 V")
    mos("Mcp_snk", "vcp", "nbias", "VSS", "VSS", "nfet_01v8_lvt", 1, 4, "copy of Mnbias")
    mos("Mcp", "vcp", "vcp", "VDD", "VDD", "pfet_01v8_lvt", WCP, LCP, "sized so the unit VDS is about 0.15 V")
    mos("Mcp1_snk", "vcp1", "nbias", "VSS", "VSS", "nfet_01v8_lvt", 1, 4, "copy of Mnbias")
    mos("Mcp1", "vcp1", "vcp1", "VDD", "VDD", "pfet_01v8_lvt", 0.42, 4, "long, lower than vcp so the pull pair keeps its VSD at the error current peaks")
    mos("Mvcp1_off", "vcp1", "bias_en", "VDD", "VDD", "pfet_01v8", 0.42, 0.5, "power-down")
    wire_load("Cw_vcp1", "vcp1", "10f")
    mos("Mvcn_off", "vcn", "bias_enb", "VSS", "VSS", "nfet_01v8", 0.42, 0.5, "power-down")
    mos("Mvcp_off", "vcp", "bias_en", "VDD", "VDD", "pfet_01v8", 0.42, 0.5, "power-down")
    wire_load("Cw_vcn", "vcn", "10f")
    wire_load("Cw_vcp", "vcp", "10f")

    section("Class-AB input followers")
    mos("Mn", "gpull", "tln", "isq", "isq", "nfet_01v8_lvt", 20, 1, "pull half, isolated p-well with source-tied body, wide so it stays weakly inverted at full scale")
    mos("Mp", "gpush", "tlp", "isq", "isq", "pfet_01v8_lvt", 40, 1, "push half, own n-well with source-tied body, wide so it stays weakly inverted at full scale")
    wire_load("Cw_isq", "isq", "30f")

    section("Push half, 1:1 into the PMOS inverting stage")
    mos("Mpush_in", "npush_in", "gpush", "VSS", "VSS", "nfet_01v8_lvt", WPUSH, LPUSH, "diode through its cascode, area for matching")
    mos("Mpush_inc", "gpush", "vcn", "npush_in", "VSS", "nfet_01v8_lvt", 100, 1, "cascode, same VDS as the output, wide for the error current peaks")
    mos("Mpush_out", "npush", "gpush", "VSS", "VSS", "nfet_01v8_lvt", WPUSH, LPUSH, "twin of Mpush_in")
    mos("Mpush_cas", "gpi", "vcn", "npush", "VSS", "nfet_01v8_lvt", 100, 1, "cascode")
    mos("Mpush_off", "gpush", "bias_enb", "VSS", "VSS", "nfet_01v8", 0.42, 0.5, "power-down")
    wire_load("Cw_gpush", "gpush", "20f")

    section("Pull half, 1:1 into the NMOS inverting stage")
    mos("Mpull_in", "npull_in", "gpull", "VDD", "VDD", "pfet_01v8_lvt", WPULL, LPULL, "diode through its cascode, area for matching")
    mos("Mpull_inc", "gpull", "vcp1", "npull_in", "VDD", "pfet_01v8_lvt", 200, 1, "cascode, same VDS as the output, wide for the error current peaks")
    mos("Mpull_out", "npull", "gpull", "VDD", "VDD", "pfet_01v8_lvt", WPULL, LPULL, "twin of Mpull_in")
    mos("Mpull_cas", "gni", "vcp1", "npull", "VDD", "pfet_01v8_lvt", 200, 1, "cascode")
    mos("Mpull_off", "gpull", "bias_en", "VDD", "VDD", "pfet_01v8", 0.42, 0.5, "power-down")
    wire_load("Cw_gpull", "gpull", "20f")

    section(f"Push inverting stage, {RATIO} units in and one into VC")
    for i in range(RATIO):
        mos(f"Mpi_in{i}", "npi_in", "gpi", "VDD", "VDD", "pfet_01v8", WPI, LPI, "unit, standard VT since gpi has room, for matching")
    mos("Mpi_inc", "gpi", "vcp", "npi_in", "VDD", "pfet_01v8_lvt", 800, 4, f"cascode of the {RATIO} units, same density as Mpi_cas")
    mos("Mpi_out", "npi", "gpi", "VDD", "VDD", "pfet_01v8", WPI, LPI, "unit")
    mos("Mpi_cas", "vc", "vcp", "npi", "VDD", "pfet_01v8_lvt", 16, 4, "cascode, wide so the unit keeps its VSD at the error current peaks")
    mos("Mpi_off", "gpi", "bias_en", "VDD", "VDD", "pfet_01v8", 0.42, 2, "power-down, long for low leakage at 70 C")
    wire_load("Cw_gpi", "gpi", "40f")

    section(f"Pull inverting stage, {RATIO} units in and one out of VC")
    for i in range(RATIO):
        mos(f"Mni_in{i}", "nni_in", "gni", "VSS", "VSS", "nfet_01v8", WNI, LNI, "unit, standard VT for matching")
    mos("Mni_inc", "gni", "vcn", "nni_in", "VSS", "nfet_01v8_lvt", 400, 4, f"cascode of the {RATIO} units, same density as Mni_cas")
    mos("Mni_out", "nni", "gni", "VSS", "VSS", "nfet_01v8", WNI, LNI, "unit")
    mos("Mni_cas", "vc", "vcn", "nni", "VSS", "nfet_01v8_lvt", 8, 4, "cascode, wide so the unit keeps its VDS at the error current peaks")
    mos("Mni_off", "gni", "bias_enb", "VSS", "VSS", "nfet_01v8", 0.42, 2, "power-down, long for low leakage at 70 C")
    wire_load("Cw_gni", "gni", "40f")

    section("Boost legs, seven output units each, so that boost keeps the loop's balance")
    mos("Mbp_top", "tbp", "boostb", "VDD", "VDD", "pfet_01v8", 40, 0.15,
        "source switch, keeps the inverter gate line free of leakage, wide so its drop stays under 0.1 mV")
    mos("Mbp", "nbp", "gpi", "tbp", "VDD", "pfet_01v8", WPI, LPI, "seven output units", units=BOOST)
    mos("Mbp_cas", "sbp", "vcp", "nbp", "VDD", "pfet_01v8_lvt", BOOST * 16, 4, "cascode")
    mos("Mbp_sw", "vc", "boostb", "sbp", "VDD", "pfet_01v8", 0.42, 0.5, "opens the leg at VC, standard VT for low leakage")
    mos("Mbn_bot", "tbn", "boost", "VSS", "VSS", "nfet_01v8", 10, 0.15,
        "source switch, keeps the inverter gate line free of leakage, wide so its drop stays under 0.1 mV")
    mos("Mbn", "nbn", "gni", "tbn", "VSS", "nfet_01v8", WNI, LNI, "seven output units", units=BOOST)
    mos("Mbn_cas", "sbn", "vcn", "nbn", "VSS", "nfet_01v8_lvt", BOOST * 8, 4, "cascode")
    mos("Mbn_sw", "vc", "boost", "sbn", "VSS", "nfet_01v8", 0.42, 0.5, "opens the leg at VC, standard VT for low leakage")

    section("Integrating capacitor")
    mim("Cint", "vc", "VSS", 140, 140, "39 pF, returned to VSS with the transconductor source")
    mos("Mvc_off", "vc", "bias_enb", "VSS", "VSS", "nfet_01v8", 0.42, 2, "parks VC at VSS in power-down, which stops the transconductor")
    wire_load("Cw_vc", "vc", "20f")

    section("Degenerated transconductor")
    node = "sg"
    for seg in range(RES_SEGMENTS):
        nxt = "VSS" if seg == RES_SEGMENTS - 1 else f"rg{seg}"
        resistor(f"Rg{seg}", node, nxt, "VSS", "res_high_po", 0.35, RGL, "degeneration, sets G_o")
        node = nxt
    mos("Mg", "gq", "vc", "sg", "sg", "nfet_01v8_lvt", WG, LG, "isolated p-well with source-tied body, wide for a low VDS at full scale")
    wire_load("Cw_sg", "sg", "10f")

    section("Output cascode bias")
    mos("Mcq_snk", "vcq", "nbias", "VSS", "VSS", "nfet_01v8_lvt", 1, 4, "copy of Mnbias")
    mos("Mcq", "vcq", "vcq", "VDD", "VDD", "pfet_01v8_lvt", 0.42, 8, "long, so vcq clears the unit VSG")
    mos("Mvcq_off", "vcq", "bias_en", "VDD", "VDD", "pfet_01v8", 0.42, 0.5, "power-down")

    section(f"Output mirror, {IN_UNITS} units in, {IFB_UNITS} to ifb and {IOUT_UNITS} to iout")
    for i in range(IN_UNITS):
        mos(f"Mo_in{i}", "no_in", "gq", "VDD", "VDD", "pfet_01v8_lvt", WO, LO, "unit, area for the IFB to Iout ratio, wide for a low VSG at slow_cold")
    mos("Mo_in_cas", "gq", "vcq", "no_in", "VDD", "pfet_01v8_lvt", 2 * IN_UNITS, 1, "cascode, matches the unit VSD to the outputs")
    for i in range(IFB_UNITS):
        mos(f"Mo_fb{i}", "no_fb", "gq", "VDD", "VDD", "pfet_01v8_lvt", WO, LO, "unit")
    mos("Mo_fb_cas", "ifb", "vcq", "no_fb", "VDD", "pfet_01v8_lvt", 2 * IFB_UNITS, 1, "cascode")
    for i in range(IOUT_UNITS):
        mos(f"Mo_out{i}", "no_out", "gq", "VDD", "VDD", "pfet_01v8_lvt", WO, LO, "unit")
    mos("Mo_out_cas", "iout", "vcq", "no_out", "VDD", "pfet_01v8_lvt", 2 * IOUT_UNITS, 1, "cascode")
    mos("Mgq_off", "gq", "bias_en", "VDD", "VDD", "pfet_01v8", 0.42, 0.5, "power-down")
    wire_load("Cw_gq", "gq", "20f")
    wire_load("Cw_ifb", "ifb", "30f")
    wire_load("Cw_iout", "iout", "30f")

    write()


main()
