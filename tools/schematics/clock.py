"""Clock cells: CML latch and divider, clock buffer and dummy load"""

from .xschem import Grid, Sheet, Style, Symbol

STYLE = Style(mos_note=(-60, 50), part_note=(-60, 50), wire_note=(-60, 50))

LATCH_PORTS = [("d", "in"), ("db", "in"), ("ck", "in"), ("ckb", "in"), ("q", "out"), ("qb", "out"),
               ("ib", "in"), ("avdd", "inout"), ("vss", "inout")]


def sheet(ports):
    # Draw the pins in a row, inputs first, then outputs, then supplies
    order = ["in", "out", "inout"]
    sh = Sheet("clock.py", STYLE)
    sh.ports(sorted(ports, key=lambda port: order.index(port[1])), 0, -200, 120, 0)
    return sh, Grid(200, 100, 6, 260, 200)


def cml_latch():
    ports = LATCH_PORTS
    sh, grid = sheet(ports)
    sh.mos(*grid.next(), "nfet_01v8", "M1", "tail", "ib", "vss", "vss", 10, 0.5, mult=12,
           note="1.2 mA tail, 12 units of ib")
    sh.mos(*grid.next(), "nfet_01v8", "M2", "st", "ck", "tail", "vss", 40, 0.15, nf=4,
           note="clock pair, wide for tail headroom at vcm_ck")
    sh.mos(*grid.next(), "nfet_01v8", "M3", "lt", "ckb", "tail", "vss", 40, 0.15, nf=4,
           note="clock pair, wide for tail headroom at vcm_ck")
    sh.mos(*grid.next(), "nfet_01v8", "M4", "qb", "d", "st", "vss", 8, 0.15,
           note="track pair, best bound among transient-confirmed points")
    sh.mos(*grid.next(), "nfet_01v8", "M5", "q", "db", "st", "vss", 8, 0.15,
           note="track pair, best bound among transient-confirmed points")
    sh.mos(*grid.next(), "nfet_01v8", "M6", "qb", "q", "lt", "vss", 8, 0.15,
           note="hold pair, same width as track pair")
    sh.mos(*grid.next(), "nfet_01v8", "M7", "q", "qb", "lt", "vss", 8, 0.15,
           note="hold pair, same width as track pair")
    sh.res(*grid.next(), "res_high_po_2p85", "R1", "avdd", "q", "vss", 5.321,
           note="750 ohm load, best bound among transient-confirmed points")
    sh.res(*grid.next(), "res_high_po_2p85", "R2", "avdd", "qb", "vss", 5.601,
           note="same load 4 percent longer, offsets the operating point so the divider starts without reset")
    for name, net, value in (("C1", "q", "3f"), ("C2", "qb", "3f"), ("C3", "st", "1f"),
                             ("C4", "lt", "1f"), ("C5", "tail", "1f")):
        sh.wire_load(*grid.next(), name, net, value)
    return sh, ports


def cml_div():
    ports = [("ckp", "in"), ("ckn", "in"), ("ip", "out"), ("in", "out"), ("qp", "out"), ("qn", "out"),
             ("ib", "in"), ("avdd", "inout"), ("vss", "inout")]
    sh, grid = sheet(ports)
    latch = Symbol("cml_latch", LATCH_PORTS)
    sh.cell(*grid.next(), latch, "x1", ["qn", "qp", "ckp", "ckn", "ip", "in", "ib", "avdd", "vss"],
            note="master, transparent while ckp is high")
    grid.move(0, 2)
    sh.cell(*grid.next(), latch, "x2", ["ip", "in", "ckn", "ckp", "qp", "qn", "ib", "avdd", "vss"],
            note="slave, transparent while ckn is high")
    grid.move(2, 0)
    sh.wire_load(*grid.next(), "C1", "ckp", "4f")
    sh.wire_load(*grid.next(), "C2", "ckn", "4f")
    return sh, ports


def ckbuf():
    ports = [("inp", "in"), ("inn", "in"), ("ck", "out"), ("ckb", "out"), ("ib", "in"),
             ("avdd", "inout"), ("vss", "inout")]
    sh, grid = sheet(ports)

    # Place the preamplifier
    sh.mos(*grid.next(), "nfet_01v8", "M1", "tail", "ib", "vss", "vss", 10, 0.5, mult=4,
           note="400 uA preamp tail, 4 units of ib")
    sh.mos(*grid.next(), "nfet_01v8", "M2", "pan", "inp", "tail", "vss", 4, 0.15,
           note="preamp pair, full steering at divider swing")
    sh.mos(*grid.next(), "nfet_01v8", "M3", "pap", "inn", "tail", "vss", 4, 0.15,
           note="preamp pair, full steering at divider swing")
    sh.res(*grid.next(), "res_high_po_1p41", "R1", "avdd", "pan", "vss", 3.13, note="1 kohm load, 400 mV swing")
    sh.res(*grid.next(), "res_high_po_1p41", "R2", "avdd", "pap", "vss", 3.13, note="1 kohm load, 400 mV swing")

    # Place one AC-coupled inverter chain per output
    for side, preamp, out in (("p", "pap", "ck"), ("n", "pan", "ckb")):
        s1, s2, s3, sb = (f"{node}{side}" for node in ("s1", "s2", "s3", "sb"))
        sh.mim(*grid.next(), f"C{side}1", preamp, sb, 7, 7, note="100 fF coupling, large against inverter gate")
        sh.res(*grid.next(), "res_xhigh_po_0p35", f"R{side}3", s1, sb, "vss", 10,
               note="about 60 kohm feedback, holds input at trip point")
        sh.mos(*grid.next(), "pfet_01v8", f"M{side}4", s1, sb, "avdd", "avdd", 2, 0.15,
               note="self-biased inverter, small crowbar current")
        sh.mos(*grid.next(), "nfet_01v8", f"M{side}5", s1, sb, "vss", "vss", 1, 0.15,
               note="self-biased inverter, small crowbar current")
        sh.mos(*grid.next(), "pfet_01v8", f"M{side}6", s2, s1, "avdd", "avdd", 2, 0.15, note="restoring inverter")
        sh.mos(*grid.next(), "nfet_01v8", f"M{side}7", s2, s1, "vss", "vss", 1, 0.15, note="restoring inverter")
        sh.mos(*grid.next(), "pfet_01v8", f"M{side}8", s3, s2, "avdd", "avdd", 6.5, 0.15, note="fanout of about three")
        sh.mos(*grid.next(), "nfet_01v8", f"M{side}9", s3, s2, "vss", "vss", 3, 0.15, note="fanout of about three")
        sh.mos(*grid.next(), "pfet_01v8", f"M{side}10", out, s3, "avdd", "avdd", 20, 0.15, nf=2,
               note="driver, 80 fF edges under 60 ps at ss")
        sh.mos(*grid.next(), "nfet_01v8", f"M{side}11", out, s3, "vss", "vss", 8, 0.15, nf=2,
               note="driver, 80 fF edges under 60 ps at ss")
        sh.wire_load(*grid.next(), f"C{side}2", s1, "1f")
        sh.wire_load(*grid.next(), f"C{side}3", s2, "1f")
        sh.wire_load(*grid.next(), f"C{side}4", s3, "2f")
        sh.wire_load(*grid.next(), f"C{side}5", out, "5f")

    # Place the cross-coupled keepers
    for a, b, index in (("ck", "ckb", 12), ("ckb", "ck", 13)):
        sh.mos(*grid.next(), "pfet_01v8", f"M{index}", b, a, "avdd", "avdd", 2, 0.15,
               note="weak keeper, one tenth of driver")
        sh.mos(*grid.next(), "nfet_01v8", f"M{index + 10}", b, a, "vss", "vss", 0.8, 0.15,
               note="weak keeper, one tenth of driver")
    sh.wire_load(*grid.next(), "C1", "pan", "2f")
    sh.wire_load(*grid.next(), "C2", "pap", "2f")
    return sh, ports


def ckload():
    ports = [("ck", "inout"), ("ckb", "inout"), ("vss", "inout")]
    sh, grid = sheet(ports)
    sh.mim(*grid.next(), "C1", "ck", "vss", 6.2, 6.2,
           note="80 fF, stands for the ck_e slicer, divider and demux clock load")
    sh.mim(*grid.next(), "C2", "ckb", "vss", 6.2, 6.2,
           note="80 fF, stands for the ck_o slicer and demux clock load")
    return sh, ports


CELLS = {"cml_latch": cml_latch, "cml_div": cml_div, "ckbuf": ckbuf, "ckload": ckload}
