"""Digital cells: decoder, TSPC divider and demultiplexer"""

from .xschem import Sheet, Style

STYLE = Style(mos_note=(-40, 42), part_note=(-40, 42), wire_note=(20, 20))

TSPC_WIDTHS = dict(p1=1, n1=0.5, p2=1, n2=1, p3=1, n3=1)


def sheet(title, ports):
    sh = Sheet("digital.py", STYLE)
    sh.text(0, -160, title, size=0.5)
    sh.ports(ports, -200, 0, 0, 40)
    return sh


def nfet(sh, x, y, name, drain, gate, source, width, note):
    sh.mos(x, y, "nfet_01v8", name, drain, gate, source, "vss", width, 0.15, note=note)


def pfet(sh, x, y, name, drain, gate, source, width, note):
    sh.mos(x, y, "pfet_01v8", name, drain, gate, source, "dvdd", width, 0.15, note=note)


def inverter(sh, x, y, name, a, z, wp, wn, note):
    pfet(sh, x, y, f"MP{name}", z, a, "dvdd", wp, note)
    nfet(sh, x, y + 130, f"MN{name}", z, a, "vss", wn, "minimum width" if wn <= 0.42 else "half the pmos width")


def tspc(sh, x, y, tag, ck, d, q, w):
    # Positive-edge nine-transistor stage, q is d inverted and held dynamically while ck is low
    pull_up, first, second, evaluate, pull_down = (f"{tag.lower()}_{node}" for node in ("pu", "x", "y", "ev", "dn"))
    pfet(sh, x, y, f"M{tag}1", pull_up, d, "dvdd", w["p1"], "input pull-up, series pair")
    pfet(sh, x, y + 130, f"M{tag}2", first, ck, pull_up, w["p1"], "series pair with the input pull-up")
    nfet(sh, x, y + 260, f"M{tag}3", first, d, "vss", w["n1"], "input pull-down")
    pfet(sh, x + 160, y, f"M{tag}4", second, ck, "dvdd", w["p2"], "precharge")
    nfet(sh, x + 160, y + 130, f"M{tag}5", second, first, evaluate, w["n2"], "evaluate, series pair")
    nfet(sh, x + 160, y + 260, f"M{tag}6", evaluate, ck, "vss", w["n2"], "series pair, evaluate")
    pfet(sh, x + 320, y, f"M{tag}7", q, second, "dvdd", w["p3"], "output pull-up")
    nfet(sh, x + 320, y + 130, f"M{tag}8", q, second, pull_down, w["n3"], "output pull-down, series pair")
    nfet(sh, x + 320, y + 260, f"M{tag}9", pull_down, ck, "vss", w["n3"], "series pair, output pull-down")
    sh.wire_load(x + 480, y + 130, f"C{tag}", q, "1f")


def transmission_gate(sh, x, y, name, a, z, gate_n, gate_p, wn, wp, note):
    nfet(sh, x, y, f"MN{name}", a, gate_n, z, wn, note)
    pfet(sh, x, y + 130, f"MP{name}", z, gate_p, a, wp, "minimum width" if wp <= 0.42 else "same width as the nmos")


def therm2gray():
    ports = [("tlo", "in"), ("tmid", "in"), ("thi", "in"), ("msb", "out"), ("lsb", "out"),
             ("dvdd", "inout"), ("vss", "inout")]
    sh = sheet("Thermometer to Gray decoder", ports)
    sh.text(0, -100, "lsb = tlo and not thi, msb = tmid, two gate delays on each output", size=0.3)
    inverter(sh, 0, 0, "LO", "tlo", "tlo_b", 1, 0.5, "minimum inverter, slicer load")
    pfet(sh, 200, 0, "MPNOR1", "nor_mid", "thi", "dvdd", 2, "series pair, double width")
    pfet(sh, 200, 130, "MPNOR2", "lsb", "tlo_b", "nor_mid", 2, "late input next to the output")
    nfet(sh, 200, 260, "MNNOR1", "lsb", "tlo_b", "vss", 0.5, "matches inverter pull-down")
    nfet(sh, 360, 260, "MNNOR2", "lsb", "thi", "vss", 0.5, "matches inverter pull-down")
    inverter(sh, 520, 0, "MID1", "tmid", "mid_b", 1, 0.5, "minimum inverter, slicer load")
    inverter(sh, 680, 0, "MID2", "mid_b", "msb", 1, 0.5, "drive equal to the lsb gate")
    sh.wire_load(0, 400, "C1", "tlo_b", "1f")
    sh.wire_load(160, 400, "C2", "mid_b", "1f")
    sh.wire_load(320, 400, "C3", "lsb", "3f")
    sh.wire_load(480, 400, "C4", "msb", "3f")
    return sh, ports


def tspc_div():
    ports = [("ck", "in"), ("ck2", "out"), ("ck4", "out"), ("dvdd", "inout"), ("vss", "inout")]
    sh = sheet("TSPC divide by four", ports)
    sh.text(0, -100, "each stage feeds its own inverted output back to its input, no reset", size=0.3)
    tspc(sh, 0, 0, "A", "ck", "q2a", "q2a", TSPC_WIDTHS)
    inverter(sh, 640, 0, "CK2", "q2a", "ck2", 2, 1, "drives the second stage clock")
    tspc(sh, 0, 500, "B", "ck2", "q4a", "q4a", TSPC_WIDTHS)

    # Taper the ck4 driver
    chain = [(1, 0.5, "light load on the dynamic node"), (2.5, 1.25, "taper by 2.5"),
             (6, 3, "drives four demux and logic, about 60 fF")]
    nets = ["q4a", "c4_1", "c4_2", "ck4"]
    for i, (wp, wn, note) in enumerate(chain):
        inverter(sh, 640 + 160 * i, 500, f"CK4{i}", nets[i], nets[i + 1], wp, wn, note)
    sh.wire_load(640, 300, "C1", "ck2", "2f")
    sh.wire_load(800, 300, "C2", "ck4", "5f", note="wire-load estimate, long net")
    return sh, ports


def demux14():
    ports = [("d", "in"), ("ck", "in"), ("ck4", "in"), ("q0", "out"), ("q1", "out"), ("q2", "out"),
             ("q3", "out"), ("dvdd", "inout"), ("vss", "inout")]
    sh = sheet("One to four demultiplexer", ports)

    # Shift the data in on ck
    sh.text(0, -100, "shift register on ck, q0 holds the oldest bit, q3 the newest", size=0.3)
    source = "d"
    for k in range(1, 5):
        x = (k - 1) * 900
        tspc(sh, x, 0, f"S{k}", "ck", source, f"s{k}_b", TSPC_WIDTHS)
        inverter(sh, x + 640, 0, f"S{k}", f"s{k}_b", f"s{k}", 1, 0.5, "isolates the dynamic node")
        source = f"s{k}"
    sh.wire_load(3600, 130, "CCK", "ck", "4f", note="wire-load estimate, clock spine")

    # Capture the four bits on ck4
    y = 700
    sh.text(0, y - 80, "parallel register on ck4, static master slave", size=0.3)
    inverter(sh, 0, y, "CKB", "ck4", "ck4_b", 2, 1, "drives 16 transmission gates")
    inverter(sh, 160, y, "CKI", "ck4_b", "ck4_i", 2, 1, "drives 16 transmission gates")
    sh.wire_load(320, y + 130, "CCKB", "ck4_b", "3f")
    sh.wire_load(400, y + 130, "CCKI", "ck4_i", "3f")
    for i in range(4):
        x = 600 + i * 1200
        tag = f"R{i}"
        master, master_b, master_f, slave, slave_f = (f"{tag}_{node}" for node in ("m", "mb", "mf", "s", "sf"))
        q = f"q{i}"
        transmission_gate(sh, x, y, f"{tag}A", f"s{4 - i}", master, "ck4_b", "ck4_i", 0.5, 0.5,
                          "master input, open while ck4 low")
        inverter(sh, x + 160, y, f"{tag}B", master, master_b, 1, 0.5, "master forward")
        inverter(sh, x + 320, y, f"{tag}C", master_b, master_f, 0.42, 0.42, "keeper, weak")
        transmission_gate(sh, x + 480, y, f"{tag}D", master_f, master, "ck4_i", "ck4_b", 0.42, 0.42, "keeper gate")
        transmission_gate(sh, x + 640, y, f"{tag}E", master_b, slave, "ck4_i", "ck4_b", 0.5, 0.5,
                          "slave input, open while ck4 high")
        inverter(sh, x + 800, y, f"{tag}F", slave, q, 1, 0.5, "output, logic load")
        inverter(sh, x + 960, y, f"{tag}G", q, slave_f, 0.42, 0.42, "keeper, weak")
        transmission_gate(sh, x + 1120, y, f"{tag}H", slave_f, slave, "ck4_b", "ck4_i", 0.42, 0.42, "keeper gate")
        sh.wire_load(x + 160, y + 300, f"C{tag}", q, "2f")
    return sh, ports


CELLS = {"therm2gray": therm2gray, "tspc_div": tspc_div, "demux14": demux14}
