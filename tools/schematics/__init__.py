"""Leaf-cell schematic generator"""

from pathlib import Path

from . import clock, digital, front, slicer
from .xschem import Symbol

CELLS = {**front.CELLS, **clock.CELLS, **slicer.CELLS, **digital.CELLS}


def generate(out, names=None):
    """Write NAME.sch and NAME.sym for every cell, or for the named ones, and return the paths"""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names or CELLS:
        sheet, ports = CELLS[name]()
        for path, text in ((out / f"{name}.sch", sheet.render()), (out / f"{name}.sym", Symbol(name, ports).render())):
            path.write_text(text)
            written.append(path)
    return written
