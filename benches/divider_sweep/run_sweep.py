#!/usr/bin/env python3
"""Divider maximum input frequency from transient runs."""

import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
import div_sizing  # noqa: E402
from benches.blocks import divider  # noqa: E402
from benches.lane import waves  # noqa: E402

RUN_DIR = Path(os.environ.get("GIERA_RUN", ROOT / "build" / "divider_sweep"))
FREQS_GHZ = [1.0, 1.5, 2.0, 2.6, 3.0, 3.4, 3.8, 4.6, 5.5, 6.5, 8.0, 10.0, 12.0, 14.0]
CYCLES = 40
SETTLE = 16
MIN_SWING = 0.2
TOLERANCE = 0.25
REUSE = False

# Points around the small-signal optimum (width in um, load in ohm)
POINTS = [(4, 600), (5, 600), (5, 750), (5, 900), (6, 750), (6, 900), (8, 600), (8, 750), (8, 900), (10, 750), (4, 900), (12, 900)]


def sweep_deck(corner, width, ohms, sheet=None):
    """Transient deck at the corner's models, supply and temperature. The load is drawn at the length that gives
    ohms on the resistor sheet of corner sheet, which is the run corner's own unless given."""
    header = div_sizing.model_header(corner)
    vdd, temp = div_sizing.CORNERS[corner]
    sheet = sheet or corner
    length = div_sizing.load_length(ohms, sheet)
    tag = f"{corner}_w{width:g}_r{ohms}" + ("" if sheet == corner else f"_{sheet}")
    runs = []
    for fghz in FREQS_GHZ:
        f = fghz * 1e9
        runs.append(f"""alterparam fck={f:g}
reset
tran {1 / f / 50:.4g} {CYCLES / f:.4g} 0 {1 / f / 50:.4g}
let i_out = v(ip) - v(in)
let q_out = v(qp) - v(qn)
wrdata {tag}_{fghz:g}.dat i_out q_out
""")
    deck = f"""* divider transient sweep, {tag}
{header}
.include {div_sizing.NETLISTS / 'ckbuf.spice'}
{div_sizing.parametric_divider()}
.param vdd={vdd} wp={width} lr={length} fck=2e9
.temp {temp}

{div_sizing.BIAS}

* clock, 200 mV peak per side behind 50 ohm
vckp ckps 0 sin({{0.611*vdd}} 0.2 {{fck}} 0 0 0)
vckn ckns 0 sin({{0.611*vdd}} 0.2 {{fck}} 0 0 180)
rckp ckps ckp 50
rckn ckns ckn 50

{div_sizing.LOADED_DIVIDER}

* Start the loop from one latch, because both loads are equal
.ic v(ip)={0.8 * vdd:.4f} v(in)={0.55 * vdd:.4f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{''.join(runs)}
quit
.endc
.end
"""
    return tag, length, deck


def grid_error(found, start, stop, period):
    """Worst distance, in input periods, of an edge from a grid of two input periods through the first one.

    A window end that lies more than two input periods from the nearest edge counts by its excess, so a
    stalled output fails as well as an extra or missing toggle.
    """
    if found.size == 0:
        return float((stop - start) / period - 2)
    offsets = found - found[0] - 2 * period * np.arange(found.size)
    ends = max(found[0] - start, stop - found[-1]) - 2 * period
    return float(max(np.abs(offsets).max(), ends) / period)


def swing(time, column, period):
    """Smallest magnitude sampled once an input period, at the best phase where the sign alternates."""
    ticks = np.arange(SETTLE, CYCLES - 1)
    best = 0.0
    for phase in np.linspace(0, 0.95, 20):
        samples = np.interp((ticks + phase) * period, time, column)
        if np.all(np.sign(samples[1:]) != np.sign(samples[:-1])):
            best = max(best, float(np.abs(samples).min()))
    return best


def judge(time, outputs, period):
    """A record divides when every edge of each output, counted with hysteresis, comes once every two input
    periods within TOLERANCE of an input period, and each output keeps half of MIN_SWING at its sampling phase."""
    start, stop = SETTLE * period, (CYCLES - 1) * period
    counts, errors, swings = [], [], []
    for column in outputs:
        count, error = 0, 0.0
        for found in divider.edges(time, column):
            found = found[(found >= start) & (found <= stop)]
            count += found.size
            error = max(error, grid_error(found, start, stop, period))
        counts.append(count)
        errors.append(error)
        swings.append(swing(time, column, period))
    ok = max(errors) <= TOLERANCE and min(swings) >= MIN_SWING / 2
    return bool(ok), counts, errors, swings


def divides(path, fghz):
    period = 1 / (fghz * 1e9)
    data = waves.read(path, ["i_out", "q_out"], end_time=(CYCLES - 1) * period, min_rows=CYCLES)
    return judge(data["time"], [data["i_out"], data["q_out"]], period)


def run_point(args):
    corner, width, ohms, sheet = args
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    tag, length, deck = sweep_deck(corner, width, ohms, sheet)
    (RUN_DIR / f"{tag}.sp").write_text(deck)
    crashed = False
    if not REUSE:
        # Remove records of an earlier run, so that a deck that stops early leaves none to be judged
        for fghz in FREQS_GHZ:
            (RUN_DIR / f"{tag}_{fghz:g}.dat").unlink(missing_ok=True)
        print(f"run_sweep: {tag} started", flush=True)
        result = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=RUN_DIR, capture_output=True, text=True)
        (RUN_DIR / f"{tag}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            print(f"run_sweep: {tag} ngspice exited with {result.returncode}, see {tag}.log", flush=True)
            crashed = True
    passed, failed = [], []
    for fghz in FREQS_GHZ:
        path = RUN_DIR / f"{tag}_{fghz:g}.dat"
        if crashed:
            failed.append(f"{fghz:g} (ngspice failed)")
            continue
        if not path.exists():
            failed.append(f"{fghz:g} (no data)")
            continue
        try:
            ok, counts, errors, swings = divides(path, fghz)
        except ValueError as error:
            print(f"run_sweep: {tag} {fghz:g} GHz error: {error}", flush=True)
            failed.append(f"{fghz:g} (unreadable record)")
            continue
        print(f"run_sweep: {tag} {fghz:g} GHz edges {counts}, worst {max(errors):.3f} periods off the grid, "
              f"swing {min(swings):.3f} V, {'divides' if ok else 'fails'}", flush=True)
        (passed if ok else failed).append(f"{fghz:g}")
    fmax = max((float(f) for f in passed), default=0.0)
    notes = [f"divides at {' '.join(passed)} GHz" if passed else "no division in the sweep"]
    if failed:
        notes.append(f"fails at {' '.join(failed)} GHz")
    return {"corner": corner, "w_um": width, "r_target_ohm": ohms, "sheet": sheet or corner, "l_um": length,
            "fmax_ghz": fmax, "note": "; ".join(notes)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(ROOT / "build" / "divider_sweep.csv"))
    parser.add_argument("--reuse", action="store_true", help="analyse existing waveforms without simulating")
    parser.add_argument("--freqs", help="comma-separated input frequencies in GHz")
    parser.add_argument("--points", help="comma-separated W:R pairs, for example 6:900,8:750")
    parser.add_argument("--sheet", help="corner whose resistor sheet turns R into the load length "
                                        "(default: the run corner)")
    args = parser.parse_args()
    sheet = args.sheet or args.corner

    # Check both corners before any run
    for name in (args.corner, sheet):
        try:
            div_sizing.model_header(name)
        except ValueError as error:
            sys.exit(str(error))
    global REUSE, FREQS_GHZ
    REUSE = args.reuse
    if args.freqs:
        FREQS_GHZ = [float(f) for f in args.freqs.split(",")]
    points = POINTS
    if args.points:
        points = [(float(w), int(r)) for w, r in (p.split(":") for p in args.points.split(","))]

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(run_point, [(args.corner, w, r, sheet) for w, r in points]))

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        handle.write("# written by benches/divider_sweep/run_sweep.py\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"run_sweep: W={row['w_um']} R={row['r_target_ohm']} at {row['sheet']} L={row['l_um']} "
              f"fmax {row['fmax_ghz']} GHz {row['note']}")
    print(f"run_sweep: wrote {out}")


if __name__ == "__main__":
    main()
