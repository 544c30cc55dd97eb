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
import div_sizing  # noqa: E402

RUN_DIR = Path(os.environ.get("GIERA_RUN", ROOT / "build" / "divider_sweep"))
FREQS_GHZ = [1.0, 1.5, 2.0, 2.6, 3.0, 3.4, 3.8, 4.6, 5.5, 6.5, 8.0, 10.0, 12.0, 14.0]
CYCLES = 40
SETTLE = 16
MIN_SWING = 0.2
REUSE = False

# Points around the small-signal optimum (width in um, load in ohm)
POINTS = [(4, 600), (5, 600), (5, 750), (5, 900), (6, 750), (6, 900), (8, 600), (8, 750), (8, 900), (10, 750), (4, 900), (12, 900)]


def sweep_deck(corner, width, ohms):
    vdd, temp = div_sizing.CORNERS[corner]
    tag = f"{corner}_w{width:g}_r{ohms}"
    runs = []
    for fghz in FREQS_GHZ:
        f = fghz * 1e9
        runs.append(f"""alterparam fck={f:g}
reset
tran {1 / f / 50:.4g} {CYCLES / f:.4g} 0 {1 / f / 50:.4g}
wrdata {tag}_{fghz:g}.dat v(ip,in) v(qp,qn)
""")
    deck = f"""* divider transient sweep, {tag}
.lib {div_sizing.MODELS} {corner}
.include {div_sizing.NETLISTS / 'ckbuf.spice'}
{div_sizing.parametric_divider()}
.param vdd={vdd} wp={width} lr={div_sizing.load_length(ohms)} fck=2e9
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
{''.join(runs)}
quit
.endc
.end
"""
    return tag, deck


def divides(path, fghz):
    """Sample each output once per input period; a divider alternates its sign every sample."""
    data = np.loadtxt(path)
    time, outputs = data[:, 0], data[:, 1:]
    period = 1 / (fghz * 1e9)
    ticks = np.arange(SETTLE, CYCLES - 1)
    expected = len(ticks) // 2
    counts, margins = [], []
    for column in outputs.T:
        best_periods, best_margin = 0, 0.0
        for phase in np.linspace(0, 0.95, 20):
            samples = np.interp((ticks + phase) * period, time, column)
            flips = np.count_nonzero(np.sign(samples[1:]) != np.sign(samples[:-1]))
            margin = float(np.abs(samples).min())
            if flips == len(samples) - 1 and margin > best_margin:
                best_periods, best_margin = flips // 2, margin
        counts.append(best_periods)
        margins.append(best_margin)
    ok = all(c == expected for c in counts) and min(margins) >= MIN_SWING / 2
    return ok, counts, margins, expected


def run_point(args):
    corner, width, ohms = args
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    tag, deck = sweep_deck(corner, width, ohms)
    (RUN_DIR / f"{tag}.sp").write_text(deck)
    if not REUSE:
        print(f"run_sweep: {tag} started", flush=True)
        result = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=RUN_DIR, capture_output=True, text=True)
        (RUN_DIR / f"{tag}.log").write_text(result.stdout + result.stderr)
    passed, failed = [], []
    for fghz in FREQS_GHZ:
        path = RUN_DIR / f"{tag}_{fghz:g}.dat"
        if not path.exists():
            failed.append(f"{fghz:g} (no data)")
            continue
        ok, counts, margins, expected = divides(path, fghz)
        print(f"run_sweep: {tag} {fghz:g} GHz periods {counts} of {expected} "
              f"margin {min(margins):.3f} V {'divides' if ok else 'fails'}", flush=True)
        (passed if ok else failed).append(f"{fghz:g}")
    fmax = max((float(f) for f in passed), default=0.0)
    notes = [f"divides at {' '.join(passed)} GHz" if passed else "no division in the sweep"]
    if failed:
        notes.append(f"fails at {' '.join(failed)} GHz")
    return {"corner": corner, "w_um": width, "r_target_ohm": ohms, "fmax_ghz": fmax, "note": "; ".join(notes)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "divider_sweep.csv"))
    parser.add_argument("--reuse", action="store_true", help="analyse existing waveforms without simulating")
    parser.add_argument("--freqs", help="comma-separated input frequencies in GHz")
    parser.add_argument("--points", help="comma-separated W:R pairs, for example 6:900,8:750")
    args = parser.parse_args()
    global REUSE, FREQS_GHZ
    REUSE = args.reuse
    if args.freqs:
        FREQS_GHZ = [float(f) for f in args.freqs.split(",")]
    points = POINTS
    if args.points:
        points = [(float(w), int(r)) for w, r in (p.split(":") for p in args.points.split(","))]

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(run_point, [(args.corner, w, r) for w, r in points]))

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        handle.write("# written by benches/divider_sweep/run_sweep.py\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"run_sweep: W={row['w_um']} R={row['r_target_ohm']} fmax {row['fmax_ghz']} GHz {row['note']}")
    print(f"run_sweep: wrote {out}")


if __name__ == "__main__":
    main()
