"""Slicer cells: StrongARM slicer and threshold DAC"""

from .xschem import Grid, Sheet, Style

STYLE = Style(mos_note=(40, 20), part_note=(40, 20), wire_note=(20, -10),
              wire_text="wire-load estimate {value}")


def sheet(ports):
    sh = Sheet("slicer.py", STYLE)
    sh.ports(ports, -400, -300, 0, 40)
    return sh


def slicer():
    ports = [("inp", "in"), ("inn", "in"), ("refp", "in"), ("refn", "in"), ("ck", "in"),
             ("q", "out"), ("qb", "out"), ("avdd", "inout"), ("vss", "inout")]
    sh = sheet(ports)
    sh.text(-200, -250, "StrongARM latch with reference pair")
    sh.mos(300, 700, "nfet_01v8", "M1", "tail", "ck", "vss", "vss", 4, 0.15,
           note="clocked tail, discharges the inner nodes in about 50 ps at tt")
    sh.mos(0, 500, "nfet_01v8", "M2", "xa", "inp", "tail", "vss", 2, 0.15,
           note="main pair, about 3 fF gate per input")
    sh.mos(600, 500, "nfet_01v8", "M3", "xb", "inn", "tail", "vss", 2, 0.15,
           note="main pair, about 3 fF gate per input")
    sh.mos(200, 500, "nfet_01v8", "M4", "xa", "refn", "tail", "vss", 2, 0.15,
           note="reference pair, copy of the main pair for unity threshold gain")
    sh.mos(400, 500, "nfet_01v8", "M5", "xb", "refp", "tail", "vss", 2, 0.15,
           note="reference pair, copy of the main pair for unity threshold gain")
    sh.mos(100, 300, "nfet_01v8", "M6", "outa", "outb", "xa", "vss", 2, 0.15,
           note="latch NMOS, sets the regeneration time constant")
    sh.mos(500, 300, "nfet_01v8", "M7", "outb", "outa", "xb", "vss", 2, 0.15,
           note="latch NMOS, sets the regeneration time constant")
    sh.mos(100, 100, "pfet_01v8", "M8", "outa", "outb", "avdd", "avdd", 2, 0.15,
           note="latch PMOS, adds its gm to the regeneration")
    sh.mos(500, 100, "pfet_01v8", "M9", "outb", "outa", "avdd", "avdd", 2, 0.15,
           note="latch PMOS, adds its gm to the regeneration")

    sh.text(-200, -50, "precharge and equalize on ck low")
    sh.mos(-200, 100, "pfet_01v8", "M10", "outa", "ck", "avdd", "avdd", 0.7, 0.15,
           note="output precharge, complete within the 500 ps low phase at ss")
    sh.mos(800, 100, "pfet_01v8", "M11", "outb", "ck", "avdd", "avdd", 0.7, 0.15,
           note="output precharge, complete within the 500 ps low phase at ss")
    sh.mos(-200, 300, "pfet_01v8", "M12", "xa", "ck", "avdd", "avdd", 0.7, 0.15,
           note="inner precharge, complete within the 500 ps low phase at ss")
    sh.mos(800, 300, "pfet_01v8", "M13", "xb", "ck", "avdd", "avdd", 0.7, 0.15,
           note="inner precharge, complete within the 500 ps low phase at ss")
    sh.mos(300, -100, "pfet_01v8", "M14", "outa", "ck", "outb", "avdd", 0.5, 0.15,
           note="equalizer, clears the residue of the last decision")
    sh.mos(300, 850, "pfet_01v8", "M15", "xa", "ck", "xb", "avdd", 0.5, 0.15,
           note="equalizer, clears the residue of the last decision")

    sh.wire_load(1000, 300, "C1", "xa", "1f")
    sh.wire_load(1000, 450, "C2", "xb", "1f")
    sh.wire_load(1000, 600, "C3", "outa", "2f")
    sh.wire_load(1000, 750, "C4", "outb", "2f")
    sh.wire_load(1000, 900, "C5", "tail", "1f")

    sh.text(1300, -350, "output buffers")
    sh.text(1300, -320, "The first stage isolates outa and outb from the latch, whose state-dependent input load gave a memory of the last decision")
    sh.mos(1400, -200, "pfet_01v8", "M16", "ra", "outa", "avdd", "avdd", 1.4, 0.15,
           note="small first stage, light load on the latch node")
    sh.mos(1400, -50, "nfet_01v8", "M17", "ra", "outa", "vss", "vss", 0.7, 0.15,
           note="small first stage, light load on the latch node")
    sh.mos(1700, -200, "pfet_01v8", "M18", "sa", "ra", "avdd", "avdd", 2, 0.15,
           note="second stage drives the set input")
    sh.mos(1700, -50, "nfet_01v8", "M19", "sa", "ra", "vss", "vss", 1, 0.15,
           note="second stage drives the set input")
    sh.mos(2000, -200, "pfet_01v8", "M20", "rb", "outb", "avdd", "avdd", 1.4, 0.15,
           note="small first stage, light load on the latch node")
    sh.mos(2000, -50, "nfet_01v8", "M21", "rb", "outb", "vss", "vss", 0.7, 0.15,
           note="small first stage, light load on the latch node")
    sh.mos(2300, -200, "pfet_01v8", "M22", "sb", "rb", "avdd", "avdd", 2, 0.15,
           note="second stage drives the reset input")
    sh.mos(2300, -50, "nfet_01v8", "M23", "sb", "rb", "vss", "vss", 1, 0.15,
           note="second stage drives the reset input")

    sh.text(1300, 0, "NAND set-reset latch holds q through precharge")
    sh.mos(1400, 150, "pfet_01v8", "M24", "q", "sa", "avdd", "avdd", 2, 0.15,
           note="set pull-up, q rises through one device")
    sh.mos(1700, 150, "pfet_01v8", "M25", "q", "qb", "avdd", "avdd", 0.5, 0.15,
           note="hold pull-up, weak so the direct pull-down wins")
    sh.mos(1400, 350, "nfet_01v8", "M26", "q", "sa", "na", "vss", 0.5, 0.15,
           note="series hold pull-down")
    sh.mos(1400, 550, "nfet_01v8", "M27", "na", "qb", "vss", "vss", 0.5, 0.15,
           note="series hold pull-down")
    sh.mos(2000, 150, "pfet_01v8", "M28", "qb", "sb", "avdd", "avdd", 2, 0.15,
           note="set pull-up, qb rises through one device")
    sh.mos(2300, 150, "pfet_01v8", "M29", "qb", "q", "avdd", "avdd", 0.5, 0.15,
           note="hold pull-up, weak so the direct pull-down wins")
    sh.mos(2000, 350, "nfet_01v8", "M30", "qb", "sb", "nb", "vss", 0.5, 0.15,
           note="series hold pull-down")
    sh.mos(2000, 550, "nfet_01v8", "M31", "nb", "q", "vss", "vss", 0.5, 0.15,
           note="series hold pull-down")

    sh.mos(2300, 350, "nfet_01v8", "M32", "q", "rb", "vss", "vss", 1, 0.15,
           note="direct pull-down, q falls with qb rising")
    sh.mos(2300, 550, "nfet_01v8", "M33", "qb", "ra", "vss", "vss", 1, 0.15,
           note="direct pull-down, qb falls with q rising")

    sh.wire_load(2700, -200, "C6", "ra", "1f")
    sh.wire_load(2700, -50, "C7", "rb", "1f")
    sh.wire_load(2700, 100, "C8", "sa", "1f")
    sh.wire_load(2700, 250, "C9", "sb", "1f")
    sh.wire_load(2700, 400, "C10", "q", "3f")
    sh.wire_load(2700, 550, "C11", "qb", "3f")
    return sh, ports


def thr_dac():
    ports = [("code6", "in"), ("code5", "in"), ("code4", "in"), ("code3", "in"), ("code2", "in"),
             ("code1", "in"), ("code0", "in"), ("refp", "out"), ("refn", "out"), ("ib", "in"),
             ("avdd", "inout"), ("vss", "inout")]
    sh = sheet(ports)
    unit_w, unit_l = 0.5, 4

    sh.text(0, -450, "load resistors and decoupling")
    sh.res(0, -300, "res_high_po_1p41", "R1", "avdd", "refp", "vss", 21.2,
           note="5.07 kohm, 99 uA per side gives the 0.5 V drop")
    sh.res(300, -300, "res_high_po_1p41", "R2", "avdd", "refn", "vss", 21.2,
           note="5.07 kohm, 99 uA per side gives the 0.5 V drop")
    sh.mim(600, -300, "C1", "refp", "vss", 10, 10,
           note="about 0.2 pF, absorbs slicer kickback, 1 ns with the load")
    sh.mim(900, -300, "C2", "refn", "vss", 10, 10,
           note="about 0.2 pF, absorbs slicer kickback, 1 ns with the load")

    sh.text(0, -50, "unit bias from one ib unit")
    sh.mos(0, 100, "nfet_01v8", "M1", "pd", "ib", "vss", "vss", 10, 0.5, note="one ib unit, 100 uA")
    sh.mos(300, 100, "pfet_01v8", "M2", "pd", "pd", "avdd", "avdd", 10, 0.5, mult=4,
           note="four PMOS units, 25 uA each")
    sh.mos(600, 100, "pfet_01v8", "M3", "nb", "pd", "avdd", "avdd", 10, 0.5, note="one PMOS unit, 25 uA")
    sh.mos(900, 100, "nfet_01v8", "M4", "nb", "nb", "vss", "vss", unit_w, unit_l, mult=36,
           note="36 units share 25 uA, 0.69 uA each")

    # Place the fixed sinks
    sh.mos(1200, 100, "nfet_01v8", "M5", "refp", "nb", "vss", "vss", unit_w, unit_l, mult=79,
           note="fixed sink, 79 units with 63.5 steered give 100 uA")
    sh.mos(1500, 100, "nfet_01v8", "M6", "refn", "nb", "vss", "vss", unit_w, unit_l, mult=79,
           note="fixed sink, 79 units with 63.5 steered give 100 uA")

    # Place seven unary segments of 16 units and binary segments of 8, 4, 2 and 1
    sh.text(0, 350, "steered segments")
    segments = [(f"t{k}", 16) for k in range(1, 8)] + [("b3", 8), ("b2", 4), ("b1", 2), ("b0", 1)]
    grid = Grid(0, 500, 6, 300, 200)
    index = 7
    for select, units in segments:
        node = f"s_{select}"
        sh.mos(*grid.next(), "nfet_01v8", f"M{index}", node, "nb", "vss", "vss", unit_w, unit_l, mult=units,
               note=f"{units} units of 0.69 uA, long for matching")
        sh.mos(*grid.next(), "nfet_01v8", f"M{index + 1}", "refn", select, node, "vss", 0.5, 0.15,
               note="switch, triode when on")
        sh.mos(*grid.next(), "nfet_01v8", f"M{index + 2}", "refp", f"{select}b", node, "vss", 0.5, 0.15,
               note="switch, triode when on")
        index += 3

    # Decode the three upper code bits to seven thermometer lines
    grid = Grid(0, 3200, 8, 260, 200)
    logic_n, logic_p = 0.42, 0.84

    def nfet(drain, gate, source):
        nonlocal index
        sh.mos(*grid.next(), "nfet_01v8", f"M{index}", drain, gate, source, "vss", logic_n, 0.15,
               note="minimum logic")
        index += 1

    def pfet(drain, gate, source, width=logic_p):
        nonlocal index
        note = "minimum logic" if width == logic_p else "widened by stack height"
        sh.mos(*grid.next(), "pfet_01v8", f"M{index}", drain, gate, source, "avdd", width, 0.15, note=note)
        index += 1

    def inverter(a, out):
        pfet(out, a, "avdd")
        nfet(out, a, "vss")

    sh.text(0, 3050, "thermometer decoder and complements")

    # Follow code6 for t4
    inverter("code6", "t4b")
    inverter("t4b", "t4")

    # Form t2 and t1 as OR terms
    pfet("n2", "code6", "avdd", 2 * logic_p)
    pfet("t2b", "code5", "n2", 2 * logic_p)
    nfet("t2b", "code6", "vss")
    nfet("t2b", "code5", "vss")
    inverter("t2b", "t2")
    pfet("n1a", "code6", "avdd", 3 * logic_p)
    pfet("n1b", "code5", "n1a", 3 * logic_p)
    pfet("t1b", "code4", "n1b", 3 * logic_p)
    nfet("t1b", "code6", "vss")
    nfet("t1b", "code5", "vss")
    nfet("t1b", "code4", "vss")
    inverter("t1b", "t1")

    # Form t6 and t7 as AND terms
    pfet("t6b", "code6", "avdd")
    pfet("t6b", "code5", "avdd")
    nfet("t6b", "code6", "n6")
    nfet("n6", "code5", "vss")
    inverter("t6b", "t6")
    pfet("t7b", "code6", "avdd")
    pfet("t7b", "code5", "avdd")
    pfet("t7b", "code4", "avdd")
    nfet("t7b", "code6", "n7a")
    nfet("n7a", "code5", "n7b")
    nfet("n7b", "code4", "vss")
    inverter("t7b", "t7")

    # Form t3 as code6 or (code5 and code4)
    pfet("n3", "code6", "avdd", 2 * logic_p)
    pfet("t3b", "code5", "n3", 2 * logic_p)
    pfet("t3b", "code4", "n3", 2 * logic_p)
    nfet("t3b", "code6", "vss")
    nfet("t3b", "code5", "n3n")
    nfet("n3n", "code4", "vss")
    inverter("t3b", "t3")

    # Form t5 as code6 and (code5 or code4)
    pfet("t5b", "code6", "avdd")
    pfet("n5", "code5", "avdd", 2 * logic_p)
    pfet("t5b", "code4", "n5", 2 * logic_p)
    nfet("t5b", "code6", "n5n")
    nfet("n5n", "code5", "vss")
    nfet("n5n", "code4", "vss")
    inverter("t5b", "t5")

    # Buffer the binary bits and their complements
    for k in range(3, -1, -1):
        inverter(f"code{k}", f"b{k}b")
        inverter(f"b{k}b", f"b{k}")

    sh.wire_load(2200, -300, "C3", "refp", "5f")
    sh.wire_load(2400, -300, "C4", "refn", "5f")
    sh.wire_load(2600, -300, "C5", "nb", "5f")
    sh.wire_load(2800, -300, "C6", "pd", "2f")
    return sh, ports


CELLS = {"slicer": slicer, "thr_dac": thr_dac}
