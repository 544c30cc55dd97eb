"""xschem sheet and symbol writer"""

from dataclasses import dataclass

VERSION = "v {xschem version=3.4.5 file_version=1.2}"

# Junction areas and perimeters as in the kit's MOSFET symbol templates
JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

PIN_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}


@dataclass(frozen=True)
class Style:
    """Offsets of the reason text from the device origin, per kind of device"""

    mos_note: tuple
    part_note: tuple
    wire_note: tuple
    cell_note: tuple = (-60, 110)
    wire_text: str = "wire-load estimate"


class Grid:
    """Row-major placement on a fixed pitch"""

    def __init__(self, x0, y0, columns, dx, dy):
        self.x0, self.y0, self.columns, self.dx, self.dy = x0, y0, columns, dx, dy
        self.count = 0

    def next(self):
        row, column = divmod(self.count, self.columns)
        self.count += 1
        return self.x0 + column * self.dx, self.y0 + row * self.dy

    def move(self, row, column):
        self.count = row * self.columns + column


class Sheet:
    """A schematic drawn without wires: every device pin carries a net label"""

    def __init__(self, source, style):
        self.source = source
        self.style = style
        self.lines = []
        self.labels = 0
        self.pins = 0
        self.corner = None

    def _at(self, x, y):
        if self.corner is None:
            self.corner = (x, y)
        else:
            self.corner = (min(self.corner[0], x), min(self.corner[1], y))

    def _note(self, x, y, offset, body):
        if body:
            self.text(x + offset[0], y + offset[1], body)

    def text(self, x, y, body, size=0.2):
        self._at(x, y)
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, left=False):
        # Flip labels on right-hand pins so that the name reads away from the device
        self.labels += 1
        flip = 0 if left else 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def ports(self, ports, x, y, dx, dy):
        for index, (net, direction) in enumerate(ports):
            self.pins += 1
            px, py = x + dx * index, y + dy * index
            self._at(px, py)
            self.lines.append(f"C {{devices/{PIN_SYMBOLS[direction]}.sym}} {px} {py} 0 0 "
                              f"{{name=p{self.pins} lab={net}}}")

    def mos(self, x, y, model, name, drain, gate, source, body, W, L, nf=1, mult=1, note=""):
        self._at(x, y)
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} W={W} L={L} nf={nf} mult={mult} {JUNCTIONS} "
                          f"model={model} spiceprefix=X}}")
        down = 30 if model.startswith("pfet") else -30
        self.label(x - 20, y, gate, left=True)
        self.label(x + 20, y + down, drain)
        self.label(x + 20, y - down, source)
        self.label(x + 20, y, body)
        self._note(x, y, self.style.mos_note, note)

    def res(self, x, y, model, name, plus, minus, body, L, W=None, mult=1, note=""):
        width = "" if W is None else f"W={W} "
        self._at(x, y)
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} {width}L={L} model={model} spiceprefix=X mult={mult}}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        if body is not None:
            self.label(x - 20, y, body, left=True)
        self._note(x, y, self.style.part_note, note)

    def mim(self, x, y, name, top, bottom, W, L, mf=1, note=""):
        self._at(x, y)
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={W} L={L} MF={mf} spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self._note(x, y, self.style.part_note, note)

    def wire_load(self, x, y, name, net, value, note=None, ground="vss"):
        self._at(x, y)
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 "
                          f"{{name={name} m=1 value={value} footprint=1206 device=\"ceramic capacitor\"}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, ground)
        if note is None:
            note = self.style.wire_text.format(net=net, value=value)
        self._note(x, y, self.style.wire_note, note)

    def cell(self, x, y, symbol, name, nets, note=""):
        self._at(x, y)
        self.lines.append(f"C {{{symbol.path}}} {x} {y} 0 0 {{name={name}}}")
        for (px, py), net in zip(symbol.pins.values(), nets):
            self.label(x + px, y + py, net, left=px < 0)
        self._note(x, y, self.style.cell_note, note)

    def render(self):
        x, y = self.corner or (0, 0)
        banner = (f"T {{Generated by tools/schematics ({self.source}); edit the generator, not this file}} "
                  f"{x} {y - 80} 0 0 0.3 0.3 {{}}")
        head = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}", banner]
        return "\n".join(head + self.lines) + "\n"


class Symbol:
    """Box symbol with inputs on the left, outputs and supplies on the right, pins in port order"""

    def __init__(self, cell, ports):
        self.path = f"{cell}.sym"
        self.ports = ports
        left = [net for net, direction in ports if direction == "in"]
        right = [net for net, direction in ports if direction != "in"]
        self.height = 20 * max(len(left), len(right)) + 20
        self.top = -(self.height // 2)
        position = {}
        for column, nets in ((-120, left), (120, right)):
            for row, net in enumerate(nets):
                position[net] = (column, self.top + 20 + 20 * row)
        self.pins = {net: position[net] for net, _ in ports}

    def render(self):
        top, bottom = self.top, self.top + self.height
        lines = [VERSION, "G {}",
                 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                 "V {}", "S {}", "E {}",
                 f"P 4 5 -100 {top} 100 {top} 100 {bottom} -100 {bottom} -100 {top} {{}}"]
        for net, direction in self.ports:
            x, y = self.pins[net]
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
            if x < 0:
                lines.append(f"L 4 -120 {y} -100 {y} {{}}")
                lines.append(f"T {{{net}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
            else:
                lines.append(f"L 4 100 {y} 120 {y} {{}}")
                lines.append(f"T {{{net}}} 95 {y - 6} 0 1 0.2 0.2 {{}}")
        lines.append(f"T {{@symname}} -40 {top - 40} 0 0 0.2 0.2 {{}}")
        lines.append(f"T {{@name}} -40 {top - 20} 0 0 0.2 0.2 {{}}")
        return "\n".join(lines) + "\n"
