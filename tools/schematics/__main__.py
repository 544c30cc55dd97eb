"""Leaf-cell schematic generator command"""

import argparse
from pathlib import Path

from . import CELLS, generate

ROOT = Path(__file__).resolve().parents[2]

parser = argparse.ArgumentParser(prog="python3 -m tools.schematics",
                                 description="Write the leaf-cell xschem schematics and symbols.")
parser.add_argument("cells", nargs="*", metavar="cell", help=f"cells to write, by default all of: {' '.join(CELLS)}")
parser.add_argument("--out", type=Path, default=ROOT / "cells", help="output folder, by default cells/")
args = parser.parse_args()

unknown = [name for name in args.cells if name not in CELLS]
if unknown:
    parser.error(f"unknown cell {' '.join(unknown)}")

for path in generate(args.out, args.cells):
    print(f"wrote {path}")
