"""Front-end cells: termination, bias and CTLE"""

from .xschem import Sheet, Style

STYLE = Style(mos_note=(50, 40), part_note=(30, 40), wire_note=(20, 40),
              wire_text="wire-load estimate, {net}")


def sheet(ports):
    sh = Sheet("front.py", STYLE)
    sh.ports(ports, -400, -400, 0, 40)
    return sh


def term():
    ports = [("inp", "inout"), ("inn", "inout"), ("vcm", "inout"), ("vss", "inout")]
    sh = sheet(ports)
    sh.res(0, 0, "res_high_po", "RP", "inp", "vcm", "vss", 2.25, W=5.73, mult=4,
           note="50 ohm with heads, four legs for pad current")
    sh.res(300, 0, "res_high_po", "RN", "inn", "vcm", "vss", 2.25, W=5.73, mult=4,
           note="50 ohm with heads, four legs for pad current")
    sh.mim(600, 0, "CD", "vcm", "vss", 30, 30, mf=2, note="3.6 pF tap decap, holds CM under kicks")
    sh.wire_load(0, 200, "CW1", "inp", "2f")
    sh.wire_load(300, 200, "CW2", "inn", "2f")
    sh.wire_load(600, 200, "CW3", "vcm", "5f")
    return sh, ports


def bias():
    ports = [("iref", "in"), ("ib", "out"), ("vcm_rx", "out"), ("vcm_ck", "out"),
             ("avdd", "inout"), ("vss", "inout")]
    sh = sheet(ports)
    sh.mos(0, 0, "nfet_01v8", "MREF", "iref", "ib", "vss", "vss", 10, 0.5,
           note="unit reference, every tail copies it")
    sh.res(250, 0, "res_generic_po", "RLINK", "iref", "ib", None, 1, W=1,
           note="short poly link, 5 mV at 100 uA")
    sh.mim(450, 0, "CIB", "ib", "vss", 22, 22, note="1 pF on the bias line")

    # Draw the vcm_rx string, three units up and six down
    nodes = ["avdd", "rx1", "rx2", "vcm_rx"] + [f"rx{i}" for i in range(3, 8)] + ["vss"]
    for i in range(9):
        sh.res(80 * i, 300, "res_high_po", f"RX{i}", nodes[i], nodes[i + 1], "vss", 1.9, W=1,
               note="1 k unit, 9 units set 200 uA and 2/3" if i == 0 else "")

    # Draw the vcm_ck string, seven units up and eleven down
    nodes = ["avdd"] + [f"ck{i}" for i in range(1, 7)] + ["vcm_ck"] + [f"ck{i}" for i in range(7, 17)] + ["vss"]
    for i in range(18):
        sh.res(80 * i, 600, "res_high_po", f"RC{i}", nodes[i], nodes[i + 1], "vss", 1.9, W=1,
               note="1 k unit, 18 units set 100 uA and 11/18" if i == 0 else "")

    sh.mim(0, 900, "CRX", "vcm_rx", "vss", 30, 30, mf=3, note="5.4 pF, data tap decap")
    sh.mim(300, 900, "CCK", "vcm_ck", "vss", 30, 30, mf=3, note="5.4 pF, clock tap decap")
    sh.wire_load(600, 900, "CW1", "ib", "20f")
    sh.wire_load(800, 900, "CW2", "vcm_rx", "10f")
    sh.wire_load(1000, 900, "CW3", "vcm_ck", "10f")
    return sh, ports


def ctle():
    ports = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("cal", "in"),
             ("ib", "in"), ("vcm", "in"), ("avdd", "inout"), ("vss", "inout")]
    sh = sheet(ports)

    # Place the calibration inverter and input switches
    sh.mos(0, -300, "pfet_01v8", "MCP", "calb", "cal", "avdd", "avdd", 2, 0.15, note="cal inverter, static")
    sh.mos(0, -150, "nfet_01v8", "MCN", "calb", "cal", "vss", "vss", 1, 0.15, note="cal inverter, static")
    for k, (pad, gate, x) in enumerate((("inp", "gp", 300), ("inn", "gn", 800)), start=1):
        sh.mos(x, -300, "pfet_01v8", f"MSP{k}", gate, "cal", pad, "avdd", 80, 0.15, nf=8,
               note="series pass, PMOS carries it at 1.2 V CM")
        sh.mos(x, -150, "nfet_01v8", f"MSN{k}", gate, "calb", pad, "vss", 20, 0.15, nf=4,
               note="series pass, NMOS half")
        sh.mos(x + 250, -300, "pfet_01v8", f"MHP{k}", gate, "calb", "vcm", "avdd", 2, 0.15,
               note="cal clamp to vcm, static")
        sh.mos(x + 250, -150, "nfet_01v8", f"MHN{k}", gate, "cal", "vcm", "vss", 1, 0.15,
               note="cal clamp to vcm, static")

    # Place the degenerated pair
    sh.res(300, 100, "res_high_po", "RL1", "avdd", "outn", "vss", 3.41, W=5.73,
           note="265 ohm, 0.5 V drop at the 1.88 mA tail")
    sh.res(800, 100, "res_high_po", "RL2", "avdd", "outp", "vss", 3.41, W=5.73,
           note="265 ohm, 0.5 V drop at the 1.88 mA tail")
    sh.mos(300, 300, "nfet_01v8", "M1", "outn", "gp", "sp", "vss", 120, 0.15, nf=12,
           note="wide pair, low Vgs leaves the tail its headroom")
    sh.mos(800, 300, "nfet_01v8", "M2", "outp", "gn", "sn", "vss", 120, 0.15, nf=12,
           note="wide pair, low Vgs leaves the tail its headroom")
    sh.res(550, 450, "res_high_po", "RS", "sp", "sn", "vss", 3.4, W=2.85,
           note="530 ohm, sets the -2 dB DC gain")
    sh.mim(700, 450, "CS", "sp", "sn", 17, 16,
           note="0.54 pF, zero near 550 MHz, set by the lane pulse response")
    sh.mos(300, 600, "nfet_01v8", "MT1", "sp", "ib", "vss", "vss", 10, 0.5, mult=20,
           note="20 units of the 100 uA mirror, 1.88 mA at 0.37 V")
    sh.mos(800, 600, "nfet_01v8", "MT2", "sn", "ib", "vss", "vss", 10, 0.5, mult=20,
           note="20 units of the 100 uA mirror, 1.88 mA at 0.37 V")

    loads = (("outp", "10f"), ("outn", "10f"), ("sp", "5f"), ("sn", "5f"), ("gp", "3f"),
             ("gn", "3f"), ("inp", "5f"), ("inn", "5f"), ("calb", "2f"))
    for i, (net, value) in enumerate(loads):
        sh.wire_load(1200 + 150 * i, 800, f"CW{i + 1}", net, value)
    return sh, ports


CELLS = {"term": term, "bias": bias, "ctle": ctle}
