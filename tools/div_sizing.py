#!/usr/bin/env python3
"""Divider latch sizing from the small-signal unity-gain bound."""

import argparse
import csv
import functools
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from benches.lane import digital_load  # noqa: E402

NETLISTS = ROOT / "build" / "netlists"
RUN_DIR = Path(os.environ.get("GIERA_RUN", ROOT / "build" / "div_sizing"))

CORNERS = {name: (vdd, temp) for name, (_, vdd, temp, _, _) in digital_load.CORNERS.items()}
WIDTHS = [1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12, 16]
LOADS = list(range(250, 1201, 50))
TARGET_SS = 3.2e9
REUSE = False
PROBE_FREQ = 1e9

# Two lengths that fix the load's straight line of resistance against length
SHEET_LENGTHS = (2.0, 12.0)

FET = "@m.x1.x1.x{0}.msky130_fd_pr__nfet_01v8[{1}]"


def model_header(corner):
    """The sign-off header of a corner: its fet, resistor and capacitor sections from the continuous files."""
    if corner not in CORNERS:
        raise ValueError(f"div_sizing: {corner!r} is no sign-off corner ({', '.join(CORNERS)})")
    return "\n".join(digital_load.header(corner))


def sheet_deck(corner):
    header = model_header(corner)
    _, temp = CORNERS[corner]
    short, long = SHEET_LENGTHS
    return f"""* res_high_po_2p85 against length, {corner}
{header}
.temp {temp}
vshort a 0 1
vlong b 0 1
xshort a 0 0 sky130_fd_pr__res_high_po_2p85 L={short} mult=1 m=1
xlong b 0 0 sky130_fd_pr__res_high_po_2p85 L={long} mult=1 m=1
.control
set num_threads=1
op
let rshort = -1/i(vshort)
let rlong = -1/i(vlong)
echo "SHEET $&rshort $&rlong"
quit
.endc
.end
"""


def parse_sheet(text, corner):
    """Resistance at zero drawn length and per um from the two loads."""
    found = [line.split()[1:] for line in text.splitlines() if line.startswith("SHEET ")]
    try:
        ohms_short, ohms_long = (float(value) for value in found[-1])
    except (IndexError, ValueError):
        raise ValueError(f"div_sizing: no load resistance at {corner} in the sheet run") from None
    short, long = SHEET_LENGTHS
    per_um = (ohms_long - ohms_short) / (long - short)
    if not 10 < per_um < 1000:
        raise ValueError(f"div_sizing: {per_um:g} ohm/um at {corner} is no res_high_po_2p85 sheet")
    return ohms_short - per_um * short, per_um


SHEET_LOCK = threading.Lock()


def load_sheet(corner):
    """The load's resistance at zero length and per um at a corner's sheet and temperature, by ngspice."""
    with SHEET_LOCK:
        return measure_sheet(corner)


@functools.cache
def measure_sheet(corner):
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    deck = RUN_DIR / f"sheet_{corner}.sp"
    deck.write_text(sheet_deck(corner))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=RUN_DIR, capture_output=True, text=True)
    (RUN_DIR / f"sheet_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"div_sizing: the sheet run at {corner} failed, see {deck.with_suffix('.log')}")
    offset, per_um = parse_sheet(result.stdout, corner)
    print(f"div_sizing: res_high_po_2p85 at {corner} is {offset:.1f} ohm + {per_um:.3f} ohm/um", flush=True)
    return offset, per_um


def load_length(ohms, corner):
    """Drawn length of the load that has the given resistance at the corner's sheet and temperature."""
    offset, per_um = load_sheet(corner)
    return round((ohms - offset) / per_um, 3)


def load_ohms(length, corner):
    offset, per_um = load_sheet(corner)
    return offset + per_um * length


# Bias and loaded divider shared by the sizing and transient decks
BIAS = """* supplies and bias
vsup avdd 0 {vdd}
iref avdd ib 100u
xref ib ib 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1"""

LOADED_DIVIDER = """* divider with both clock buffers as load
x1 ckp ckn ip in qp qn ib avdd 0 cml_div
xbi ip in cke cko ib avdd 0 ckbuf
xbq qp qn cqe cqo ib avdd 0 ckbuf
ce cke 0 80f
co cko 0 80f
cqe cqe 0 80f
cqo cqo 0 80f"""


def parametric_divider():
    """Return the cml_div netlist with the latch pair width and load length as parameters."""
    text = (NETLISTS / "cml_div.spice").read_text()
    lengths = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(XR[12]) .*\bL=([0-9.]+)", text, re.M)}
    skew = round(lengths["XR2"] - lengths["XR1"], 4)
    lines = []
    for line in text.splitlines():
        if re.match(r"^XM[4-7] ", line):
            line = re.sub(r"\bW=[0-9.]+", "W={wp}", line)
        if re.match(r"^XR1 ", line):
            line = re.sub(r"\bL=[0-9.]+", "L={lr}", line)
        if re.match(r"^XR2 ", line):
            line = re.sub(r"\bL=[0-9.]+", f"L={{lr+{skew}}}", line)
        lines.append(line)
    return "\n".join(lines)


def sizing_deck(corner):
    header = model_header(corner)
    vdd, temp = CORNERS[corner]
    loops = []
    for width in WIDTHS:
        for ohms in LOADS:
            length = load_length(ohms, corner)
            loops.append(f"""alterparam wp={width}
alterparam lr={length}
reset
op
let rload = 1/abs(i(vrt))
let vtail = v(x1.x1.tail)
let vout = v(ip)
echo "DC {width} {ohms} $&rload $&vtail $&vout"
ac lin 1 {PROBE_FREQ:g} {PROBE_FREQ:g}
let y = -i(vdp)/v(ip)
let cl = imag(y)/(2*pi*{PROBE_FREQ:g})
let gy = real(y)
let gmt = {FET.format('m5', 'gm')}
let gmh = {FET.format('m7', 'gm')}
let gdt = {FET.format('m5', 'gds')}
let gdh = {FET.format('m7', 'gds')}
let idh = {FET.format('m7', 'id')}
echo "AC {width} {ohms} $&cl $&gy $&gmt $&gmh $&gdt $&gdh $&idh"
""")
    return f"""* divider unity-gain bound, {corner}
{header}
.include {NETLISTS / 'ckbuf.spice'}
{parametric_divider()}
.param vdd={vdd} wp=4 lr=3
.temp {temp}

{BIAS}

* clock held at its common mode through the termination
vck ckc 0 {{0.611*vdd}}
rckp ckc ckp 50
rckn ckc ckn 50

{LOADED_DIVIDER}

* differential probe on the master outputs, slave outputs held
vdp dp 0 0 ac 0.5
vdn dn 0 0 ac 0.5 180
cdp dp ip 1u
cdn dn in 1u
cgp qp 0 1u
cgn qn 0 1u

* load resistor alone for its value at this corner
vrt rt 0 1
xrt rt 0 0 sky130_fd_pr__res_high_po_2p85 L={{lr}} mult=1 m=1

.control
set num_threads=1
{''.join(loops)}
quit
.endc
.end
"""


def run_corner(corner):
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    deck = RUN_DIR / f"sizing_{corner}.sp"
    deck.write_text(sizing_deck(corner))
    log = RUN_DIR / f"sizing_{corner}.log"
    if not (REUSE and log.exists()):
        print(f"div_sizing: running {corner} grid ({len(WIDTHS)} widths x {len(LOADS)} loads)", flush=True)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=RUN_DIR, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)

    # Parse the echoes, failing a point whose analysis ngspice aborted, because its echoes then repeat the
    # figures of the point before it
    dc, ac, broken, aborted = {}, {}, set(), False
    for line in log.read_text().splitlines():
        fields = line.split()
        if "simulation(s) aborted" in line or line.startswith("Fatal"):
            aborted = True
        if len(fields) > 3 and fields[0] in ("DC", "AC"):
            key = (float(fields[1]), int(fields[2]))
            try:
                values = [float(x) for x in fields[3:]]
            except ValueError:
                values = []
            if aborted or len(values) != (3 if fields[0] == "DC" else 7):
                broken.add(key)
            (dc if fields[0] == "DC" else ac)[key] = values
            if fields[0] == "AC":
                aborted = False

    rows, failed = [], []
    for width in WIDTHS:
        for ohms in LOADS:
            key = (float(width), ohms)
            if key in broken or key not in dc or key not in ac:
                failed.append(key)
                rows.append({"corner": corner, "w_um": key[0], "r_target_ohm": ohms,
                             "l_um": load_length(ohms, corner), "grid_note": "ngspice failed"})
                continue
            rload, vtail, vout = dc[key]
            c_load, g_node, gm_track, gm_hold, gds_track, gds_hold, id_hold = ac[key]
            gm = 0.5 * (gm_track + gm_hold)
            excess = 1 / rload + gds_track + gds_hold - gm
            radicand = gm ** 2 - excess ** 2
            bound = math.sqrt(radicand) / (2 * math.pi * c_load) if radicand > 0 else 0.0
            rows.append({
                "corner": corner, "w_um": key[0], "r_target_ohm": key[1], "l_um": load_length(ohms, corner),
                "r_ohm": round(rload, 1),
                "gm_ms": round(gm * 1e3, 4), "rds_kohm": round(2 / (gds_track + gds_hold) / 1e3, 3),
                "cl_ff": round(c_load * 1e15, 3), "id_ua": round(id_hold * 1e6, 1),
                "vout_v": round(vout, 4), "vtail_v": round(vtail, 4), "bound_ghz": round(bound / 1e9, 4),
                "grid_note": "",
            })
    if failed:
        widths = " ".join(f"{w:g}" for w in sorted({w for w, _ in failed}))
        print(f"div_sizing: {corner} {len(failed)} points failed in ngspice (W = {widths} um), see {log}", flush=True)
    print(f"div_sizing: {corner} done, {len(rows)} points", flush=True)
    return rows


def band_ok(note):
    """True when the transient divides at every swept input frequency up to the ss target."""
    failed = note.split("fails at ")[1].split(" GHz")[0].split() if "fails at " in note else []
    divided = "divides at " in note
    return divided and all(float(f.split("(")[0]) > TARGET_SS / 1e9 for f in failed if f[0].isdigit())


def pick(rows):
    """Highest ss bound among the transient-confirmed points, and the model's own optimum."""
    ss = [r for r in rows if r["corner"] == "ss" and "bound_ghz" in r]
    if not ss:
        raise SystemExit("div_sizing: the ss grid gave no points")
    confirmed = [r for r in ss if r.get("tran_ss_note") and band_ok(r["tran_ss_note"])]
    model_best = max(ss, key=lambda r: r["bound_ghz"])
    return (max(confirmed, key=lambda r: r["bound_ghz"]) if confirmed else None), model_best


def read_transients(paths):
    """Rows of run_sweep.py CSVs keyed by corner, width and drawn load length."""
    found = {}
    for name in paths:
        with open(name) as handle:
            reader = csv.DictReader(line for line in handle if not line.startswith("#"))
            if "l_um" not in (reader.fieldnames or []):
                raise SystemExit(f"div_sizing: {name} has no l_um column, rerun benches/divider_sweep/run_sweep.py")
            for row in reader:
                try:
                    point = dict(row, w_um=float(row["w_um"]), r_target_ohm=int(row["r_target_ohm"]),
                                 l_um=round(float(row["l_um"]), 3), fmax_ghz=float(row["fmax_ghz"]))
                except (KeyError, TypeError, ValueError):
                    raise SystemExit(f"div_sizing: garbled transient row in {name}: {row}") from None
                if not point.get("corner") or point.get("note") is None:
                    raise SystemExit(f"div_sizing: garbled transient row in {name}: {row}")
                key = (point["corner"], point["w_um"], point["l_um"])
                if key in found:
                    raise SystemExit(f"div_sizing: two transient runs at {key[0]} W={key[1]:g} um L={key[2]} um")
                found[key] = point
    return found


def merge_transients(rows, transients):
    """Give each grid row the transient result of every corner at its own width and drawn length.

    The tt and ff confirmations are named on the ss sheet, so they land on the ss row of the same device.
    """
    matched = set()
    for r in rows:
        for corner in CORNERS:
            key = (corner, r["w_um"], r.get("l_um"))
            found = transients.get(key)
            r[f"tran_{corner}_fmax_ghz"] = found["fmax_ghz"] if found else ""
            r[f"tran_{corner}_note"] = found["note"] if found else ""
            if found:
                matched.add(key)
    lost = sorted(set(transients) - matched)
    if lost:
        names = ", ".join(f"{c} W={w:g} um L={length} um" for c, w, length in lost)
        raise SystemExit(f"div_sizing: no grid point has the width and length of the transient run(s) {names}")


def check_confirmed(best, transients):
    """Fail when a corner was confirmed by transient runs but not at the chosen device."""
    for corner in sorted({key[0] for key in transients}):
        if not best.get(f"tran_{corner}_note"):
            raise SystemExit(f"div_sizing: no {corner} transient run at the chosen W={best['w_um']:g} um "
                             f"L={best['l_um']} um, add it to that corner's points")


def write_csv(path, rows, fieldnames, stamp):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {stamp}\n")
        writer = csv.DictWriter(handle, fieldnames=fieldnames, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def plot(path, rows, confirmed, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ss = [r for r in rows if r["corner"] == "ss" and "bound_ghz" in r]
    for ohms in sorted({r["r_target_ohm"] for r in ss}):
        if ohms % 100:
            continue
        pts = sorted((r["w_um"], r["bound_ghz"]) for r in ss if r["r_target_ohm"] == ohms)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], lw=1, label=f"{ohms} ohm")
    for point in confirmed:
        if point["corner"] != "ss":
            continue
        ax.plot(point["w_um"], point["fmax_ghz"] / 2, "kx" if band_ok(point["note"]) else "r+")
    chosen = next(r for r in ss if r["chosen"].startswith("chosen"))
    ax.annotate(f"chosen {chosen['w_um']:g} um, {chosen['r_target_ohm']} ohm", (chosen["w_um"], chosen["bound_ghz"]),
                xytext=(chosen["w_um"] + 2, chosen["bound_ghz"] + 0.8), fontsize=8,
                arrowprops={"arrowstyle": "->", "lw": 0.8})
    ax.axhline(TARGET_SS / 1e9, color="grey", ls=":")
    ax.set_xlabel("latch pair width W (um)")
    ax.set_ylabel("unity-gain bound at ss (GHz)")
    ax.set_title("markers: half the highest dividing input frequency at ss\n"
                 "(black divides at every frequency to the target, red does not)", fontsize=8)
    ax.legend(fontsize=7, ncol=2)
    fig.text(0.99, 0.01, stamp, ha="right", va="bottom", fontsize=5, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, metadata={"Software": stamp})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--confirm", nargs="*", default=[], help="CSVs of transient results to merge")
    parser.add_argument("--reuse", action="store_true", help="parse the grid logs of an earlier run")
    args = parser.parse_args()
    global REUSE
    REUSE = args.reuse

    for name in ("cml_div", "ckbuf"):
        if not (NETLISTS / f"{name}.spice").exists():
            sys.exit(f"div_sizing: build/netlists/{name}.spice missing, run make netlists first")

    # Read the transient runs before the grids, so that a bad CSV fails at once
    transients = read_transients(args.confirm)

    # Run the three corner grids
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = [r for part in pool.map(run_corner, CORNERS) for r in part]

    # Merge the transient confirmation
    merge_transients(rows, transients)
    confirmed = list(transients.values())

    # Pick the design point
    best, model_best = pick(rows)
    if best is None:
        if args.confirm:
            sys.exit("div_sizing: no transient run confirms any ss point")
        best = model_best
    for r in rows:
        r["chosen"] = "model optimum" if r is model_best else ""
        if r is best:
            r["chosen"] = "chosen" + (" and model optimum" if r is model_best else "")
    print(f"div_sizing: ss model optimum W={model_best['w_um']} um R={model_best['r_ohm']} ohm "
          f"bound {model_best['bound_ghz']} GHz", flush=True)
    print(f"div_sizing: chosen W={best['w_um']} um R={best['r_ohm']} ohm L={best['l_um']} um "
          f"bound {best['bound_ghz']} GHz", flush=True)
    for corner in CORNERS:
        print(f"div_sizing: chosen device transient at {corner}: {best[f'tran_{corner}_note'] or 'not run'}",
              flush=True)
    check_confirmed(best, transients)

    fields = ["corner", "w_um", "r_target_ohm", "l_um", "r_ohm", "gm_ms", "rds_kohm", "cl_ff", "id_ua",
              "vout_v", "vtail_v", "bound_ghz", "grid_note"]
    for corner in CORNERS:
        fields += [f"tran_{corner}_fmax_ghz", f"tran_{corner}_note"]
    fields.append("chosen")
    stamp = "generated by " + " ".join(["tools/div_sizing.py", *sys.argv[1:]])
    write_csv(ROOT / "doc" / "div_sizing.csv", rows, fields, stamp)
    plot(ROOT / "doc" / "img" / "div_sizing.png", rows, confirmed, stamp)
    print("div_sizing: wrote doc/div_sizing.csv and doc/img/div_sizing.png", flush=True)


if __name__ == "__main__":
    main()
