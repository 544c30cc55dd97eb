"""Copies of the divider latch's load"""

import csv
import math
import re
from pathlib import Path

import pytest

from benches.lane import noise

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC_LOAD = re.compile(r"\{name=(R[12]) L=([0-9.]+) model=res_high_po_2p85 ")
LAYOUT_LOAD = re.compile(r"^set load \{w 2\.85 l ([0-9.]+)\}$", re.M)
DECK_LOAD = re.compile(r"^(xrload_[pn]) \S+ \S+ \S+ sky130_fd_pr__res_high_po_2p85 L=([0-9.]+) ", re.M)
INSTANCE_LOAD = re.compile(r"^sky130_fd_pr__res_high_po_2p85 L=([0-9.]+) ")
SIZING = ROOT / "doc" / "div_sizing.csv"
CASES = ROOT / "tests" / "cases" / "div_sizing"


def lengths(pattern, text, count, name):
    """Every load length that pattern finds in text, which must hold exactly count of them."""
    found = [float(match.groups()[-1]) for match in pattern.finditer(text)]
    if len(found) != count:
        raise ValueError(f"{name}: {len(found)} loads found, {count} expected")
    return found


def chosen_length(path):
    """The l_um of the one row of a sizing CSV whose chosen column starts with 'chosen'."""
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    chosen = [row for row in rows if (row.get("chosen") or "").startswith("chosen")]
    if len(chosen) != 1:
        raise ValueError(f"{path.name}: {len(chosen)} chosen rows, 1 expected")
    try:
        length = float(chosen[0]["l_um"])
    except (TypeError, ValueError):
        raise ValueError(f"{path.name}: chosen l_um {chosen[0].get('l_um')!r} is not a number") from None
    if not math.isfinite(length) or length <= 0:
        raise ValueError(f"{path.name}: chosen l_um {length} is not a length")
    return length


def on_grid(length):
    """The length that Magic draws, rounded to its 10 nm grid."""
    return math.floor(length * 100 + 0.5) / 100


def test_every_copy_has_the_schematic_length():
    print("the layout, the noise bench's stand-in and the demux bench's stand-in use the latch's own load")
    schematic = lengths(SCHEMATIC_LOAD, (ROOT / "cells" / "cml_latch.sch").read_text(), 2, "cml_latch.sch")
    assert schematic[0] == schematic[1]
    length = schematic[0]
    assert lengths(LAYOUT_LOAD, (ROOT / "layout" / "cml_div.tcl").read_text(), 1, "cml_div.tcl") == [length]
    assert lengths(DECK_LOAD, (ROOT / "benches" / "demux.sp").read_text(), 2, "demux.sp") == [length, length]
    assert lengths(INSTANCE_LOAD, noise.DIVIDER_LOAD, 1, "DIVIDER_LOAD") == [length]


def test_the_load_is_the_sizing_point():
    length = on_grid(chosen_length(SIZING))
    print(f"the latch load is the sizing sweep's chosen length on Magic's 10 nm grid, {length} um")
    schematic = lengths(SCHEMATIC_LOAD, (ROOT / "cells" / "cml_latch.sch").read_text(), 2, "cml_latch.sch")
    assert schematic == [length, length]


def test_chosen_length_of_a_known_sweep():
    print("the chosen row's length, 5.741 um drawn as 5.74 um, and the 10 nm grid both ways")
    assert chosen_length(CASES / "chosen.csv") == 5.741
    assert on_grid(5.741) == 5.74
    assert on_grid(5.376) == 5.38
    assert on_grid(5.374) == 5.37


def test_a_bad_sizing_csv_fails():
    print("a sizing CSV with no chosen row, two chosen rows or a garbled l_um fails")
    with pytest.raises(ValueError, match="0 chosen rows"):
        chosen_length(CASES / "no_chosen.csv")
    with pytest.raises(ValueError, match="2 chosen rows"):
        chosen_length(CASES / "two_chosen.csv")
    with pytest.raises(ValueError, match="is not a number"):
        chosen_length(CASES / "garbled_length.csv")


def test_a_missing_or_garbled_load_fails():
    print("a file with no load, one load too many or a garbled length fails")
    with pytest.raises(ValueError, match="0 loads found"):
        lengths(LAYOUT_LOAD, "set load {w 2.85 l}\n", 1, "garbled")
    with pytest.raises(ValueError, match="2 loads found"):
        lengths(LAYOUT_LOAD, "set load {w 2.85 l 5.38}\nset load {w 2.85 l 5.32}\n", 1, "doubled")
    with pytest.raises(ValueError, match="0 loads found"):
        lengths(INSTANCE_LOAD, "sky130_fd_pr__res_high_po_2p85 mult=1 m=1", 1, "no length")
