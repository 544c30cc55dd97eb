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
.endc
.end
"""
STAGES = 11
RECORD = "cpu.txt"
FIGURE = re.compile(r"^cpu_seconds = (\S+)\s*$", re.M)


def deck_text(pdk_root):
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    stages = "\n".join(f"x{k} n{k} n{k % STAGES + 1} vdd inverter" for k in range(1, STAGES + 1))
    return DECK.format(library=library, stages=stages)


def run(folder, pdk_root):
    """Run the deck in FOLDER and write its CPU seconds, user and system, to RECORD there.

    ngspice's own analysis time is a wall time in its OpenMP build, so the time comes from the process's rusage.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reference.sp").write_text(deck_text(pdk_root))
    with open(folder / "reference.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "reference.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise RuntimeError(f"ngspice exited {process.returncode}; see {folder / 'reference.log'}")
    log_text = (folder / "reference.log").read_text()
    if "No. of Data Rows" not in log_text:
        raise RuntimeError(f"ngspice wrote no transient; see {folder / 'reference.log'}")
    seconds = usage.ru_utime + usage.ru_stime
    (folder / RECORD).write_text(f"cpu_seconds = {seconds:.3f}\n")
    return seconds


def read_seconds(path):
    """The CPU seconds in a record that run() wrote."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    found = FIGURE.findall(path.read_text())
    if len(found) != 1:
        raise ValueError(f"{path} holds {len(found)} CPU times, not one")
    try:
        seconds = float(found[0])
    except ValueError:
        raise ValueError(f"{path}: the CPU time {found[0]!r} is not a number") from None
    if not seconds > 0:
        raise ValueError(f"{path}: the CPU time {seconds} s is not positive")
    return seconds


def line(label, seconds):
    return f"reference deck {label}: {seconds:.2f} CPU-seconds for 100 ns of an 11-stage ring at tt"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/reference"), help="folder for the deck and its log")
    parser.add_argument("--label", default="run", help="a word that names this run in the printed line")
    parser.add_argument("--read", action="store_true", help="print the time of an earlier run in --out")
    args = parser.parse_args(argv)
    try:
        if args.read:
            seconds = read_seconds(args.out / RECORD)
        else:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise RuntimeError("PDK_ROOT is not set")
            seconds = run(args.out, pdk_root)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"reference deck {args.label}: error: {error}", file=sys.stderr)
        return 1
    print(line(args.label, seconds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
