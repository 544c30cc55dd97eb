"""Copies of the divider latch's load"""

import re
from pathlib import Path

import pytest

from benches.lane import noise

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC_LOAD = re.compile(r"\{name=(R[12]) L=([0-9.]+) model=res_high_po_2p85 ")
LAYOUT_LOAD = re.compile(r"^set load \{w 2\.85 l ([0-9.]+)\}$", re.M)
DECK_LOAD = re.compile(r"^(xrload_[pn]) \S+ \S+ \S+ sky130_fd_pr__res_high_po_2p85 L=([0-9.]+) ", re.M)
INSTANCE_LOAD = re.compile(r"^sky130_fd_pr__res_high_po_2p85 L=([0-9.]+) ")


def lengths(pattern, text, count, name):
    """Every load length that pattern finds in text, which must hold exactly count of them."""
    found = [float(match.groups()[-1]) for match in pattern.finditer(text)]
    if len(found) != count:
        raise ValueError(f"{name}: {len(found)} loads found, {count} expected")
    return found


def test_every_copy_has_the_schematic_length():
    print("the layout, the noise bench's stand-in and the demux bench's stand-in use the latch's own load")
    schematic = lengths(SCHEMATIC_LOAD, (ROOT / "cells" / "cml_latch.sch").read_text(), 2, "cml_latch.sch")
    assert schematic[0] == schematic[1]
    length = schematic[0]
    assert lengths(LAYOUT_LOAD, (ROOT / "layout" / "cml_div.tcl").read_text(), 1, "cml_div.tcl") == [length]
    assert lengths(DECK_LOAD, (ROOT / "benches" / "demux.sp").read_text(), 2, "demux.sp") == [length, length]
    assert lengths(INSTANCE_LOAD, noise.DIVIDER_LOAD, 1, "DIVIDER_LOAD") == [length]


def test_the_load_is_the_sizing_point():
    print("the latch load is the divider sweep's 944 ohm point, 6.636 um drawn as 6.64 um")
    schematic = lengths(SCHEMATIC_LOAD, (ROOT / "cells" / "cml_latch.sch").read_text(), 2, "cml_latch.sch")
    assert schematic == [6.64, 6.64]


def test_a_missing_or_garbled_load_fails():
    print("a file with no load, one load too many or a garbled length fails")
    with pytest.raises(ValueError, match="0 loads found"):
        lengths(LAYOUT_LOAD, "set load {w 2.85 l}\n", 1, "garbled")
    with pytest.raises(ValueError, match="2 loads found"):
        lengths(LAYOUT_LOAD, "set load {w 2.85 l 6.64}\nset load {w 2.85 l 5.321}\n", 1, "doubled")
    with pytest.raises(ValueError, match="0 loads found"):
        lengths(INSTANCE_LOAD, "sky130_fd_pr__res_high_po_2p85 mult=1 m=1", 1, "no length")
