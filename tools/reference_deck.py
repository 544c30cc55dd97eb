"""Machine speed from a fixed reference deck"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# An 11-stage ring of the kit's 1.8 V inverters at tt. It never changes with the design, so its CPU time compares
# machines and runs.
DECK = """* giera reference deck, 11-stage ring oscillator at tt
.lib "{library}" tt
.subckt inverter a y vdd
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
cload y 0 5f
.ends
vdd vdd 0 1.8
{stages}
.ic v(n1)=0
.control
set num_threads=1
tran 1p 100n 0 2p
rusage time
.endc
.end
"""
STAGES = 11
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


def deck_text(pdk_root):
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    stages = "\n".join(f"x{k} n{k} n{k % STAGES + 1} vdd inverter" for k in range(1, STAGES + 1))
    return DECK.format(library=library, stages=stages)


def analysis_seconds(log):
    """The CPU time of the transient that ngspice's rusage printed, in seconds."""
    found = ANALYSIS_TIME.findall(log)
    if len(found) != 1:
        raise ValueError(f"the log holds {len(found)} analysis times, not one")
    try:
        seconds = float(found[0])
    except ValueError:
        raise ValueError(f"the analysis time {found[0]!r} is not a number") from None
    if not seconds > 0:
        raise ValueError(f"the analysis time {seconds} s is not positive")
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/reference"), help="folder for the deck and its log")
    parser.add_argument("--label", default="", help="a word that names this run in the printed line")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("reference deck: PDK_ROOT is not set", file=sys.stderr)
        return 1

    # Run the ring
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "reference.sp").write_text(deck_text(pdk_root))
    done = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=args.out, text=True, capture_output=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (args.out / "reference.log").write_text(log)
    if done.returncode != 0:
        print(f"reference deck: ngspice exited {done.returncode}; see {args.out / 'reference.log'}", file=sys.stderr)
        return 1

    # Read its CPU time
    try:
        seconds = analysis_seconds(log)
    except ValueError as error:
        print(f"reference deck: {error}; see {args.out / 'reference.log'}", file=sys.stderr)
        return 1
    label = f" {args.label}" if args.label else ""
    print(f"reference deck{label}: {seconds:.2f} s of CPU for 100 ns of an 11-stage ring at tt "
          "(tools/reference_deck.py)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
