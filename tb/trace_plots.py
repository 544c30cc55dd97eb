"""Training trace and margin scan plots"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.afe import AfeParams, extended_interp  # noqa: E402
from tb import trace_csv  # noqa: E402

WORD_NS = 8
FIGURE_INCHES = (7, 4)
DPI = 100


def dac_axis(params):
    """Code to DAC millivolts and back, from the parameter file's DAC table."""
    codes = np.asarray(params.dac_codes, dtype=float)
    millivolts = np.asarray(params.dac_volts, dtype=float) * 1e3
    if not np.all(np.diff(millivolts) > 0):
        raise ValueError(f"DAC table of {params.corner} does not rise with the code, so no millivolt axis")
    return (lambda code: extended_interp(code, codes, millivolts),
            lambda mv: extended_interp(mv, millivolts, codes))


def load(trace_path, scan_path, params=None):
    """Both files and the parameters, checked against each other, or raise ValueError."""
    trace_header, rows = trace_csv.read_trace(trace_path)
    scan_header, scans = trace_csv.read_scan(scan_path)
    if trace_header != scan_header:
        raise ValueError(f"{trace_path} and {scan_path} come from different runs")
    if params is None:
        params = trace_header["params"]
    if not isinstance(params, AfeParams):
        path = Path(params)
        params = AfeParams.from_json(path if path.is_absolute() else ROOT / path)
    if params.corner != trace_header["corner"]:
        raise ValueError(f"parameters are for {params.corner}, the files for {trace_header['corner']}")
    trained = [scan["trained"] for scan in scans]
    if trained != rows[-1]["codes"]:
        raise ValueError(f"trained codes {trained} in {scan_path} differ from the trace's last codes "
                         f"{rows[-1]['codes']}")
    return trace_header, rows, scans, params


def run_line(header):
    offsets = ", ".join(f"{v:.1f}" for v in header["offsets_mv"])
    return (f"make traces, giera_logic RTL in Icarus on the lane model, noise {header['noise_mv']:g} mV rms\n"
            f"slicer offsets {offsets} mV")


def plot_trace(header, rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.array([row["cycle"] for row in rows])
    codes = np.array([row["codes"] for row in rows])
    visited = [state for state in trace_csv.STATES if any(row["state"] == state for row in rows)]
    levels = np.array([visited.index(row["state"]) for row in rows])
    lock = trace_csv.lock_cycle(rows)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES, dpi=DPI,
                                         gridspec_kw={"height_ratios": (1, 2)})
    top.step(cycles, levels, where="post", color="k", lw=1.0)
    top.set_yticks(range(len(visited)), visited, fontsize=7)
    top.set_ylim(-0.5, len(visited) - 0.5)
    for index, name in enumerate(trace_csv.SLICER_NAMES):
        bottom.step(cycles, codes[:, index], where="post", lw=0.9, label=name)
    bottom.set_ylabel("code", fontsize=8)
    bottom.set_xlabel("clk125 cycles from the release of reset", fontsize=8)
    top.legend(*bottom.get_legend_handles_labels(), fontsize=6, ncol=3, loc="upper left")
    bottom.set_ylim(0, trace_csv.CODES - 1)

    # Lock on both panels
    if lock is not None:
        for axes in (top, bottom):
            axes.axvline(lock, color="tab:red", ls="--", lw=0.8)
        top.annotate(f"lock at cycle {lock} ({lock * WORD_NS / 1000:.2f} us)", (lock, 0), xytext=(-4, 2),
                     textcoords="offset points", ha="right", fontsize=7, color="tab:red")
    ending = "" if lock is not None else f", no lock (ends in {rows[-1]['state']})"
    for axes in (top, bottom):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3, lw=0.5)
    top.set_title(f"giera training trace at {header['corner']}, seed {header['seed']}{ending}\n{run_line(header)}",
                  fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"trace_plots: wrote {path}", flush=True)


def plot_scan(header, scans, params, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    to_mv, to_code = dac_axis(params)
    x = np.arange(len(scans))
    low = np.array([scan["scan_low"] for scan in scans])
    high = np.array([scan["scan_high"] for scan in scans])
    model_low = np.array([scan["model_low"] for scan in scans])
    model_high = np.array([scan["model_high"] for scan in scans])
    trained = np.array([scan["trained"] for scan in scans])

    figure, axes = plt.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    axes.bar(x - 0.12, high - low, bottom=low, width=0.4, color="tab:blue", alpha=0.6,
             label="SCAN, RTL (lowest to highest error-free code)")
    axes.bar(x + 0.22, model_high - model_low, bottom=model_low, width=0.12, color="none", edgecolor="k", lw=0.8,
             label="model, noise-free")
    axes.scatter(x - 0.12, trained, marker="_", s=400, color="tab:red", lw=2, zorder=3, label="trained code")
    for position, scan in zip(x, scans):
        axes.annotate(f"{scan['scan_low']}..{scan['scan_high']}", (position - 0.12, scan["scan_high"]),
                      xytext=(0, 2), textcoords="offset points", ha="center", fontsize=7)
    axes.set_xticks(x, [scan["slicer"] for scan in scans])
    axes.set_ylabel("code", fontsize=8)
    axes.set_ylim(0, trace_csv.CODES - 1)
    axes.tick_params(labelsize=7)
    axes.grid(axis="y", alpha=0.3, lw=0.5)
    axes.legend(fontsize=7, loc="upper left", ncol=3)

    # DAC millivolts beside the codes
    right = axes.secondary_yaxis("right", functions=(to_mv, to_code))
    right.set_ylabel("DAC output (mV), slicer offset not included", fontsize=8)
    right.tick_params(labelsize=7)

    axes.set_title(f"giera vertical margin scan at {header['corner']}, seed {header['seed']}\n{run_line(header)}",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"trace_plots: wrote {path}", flush=True)


def plot(trace_path, scan_path, folder, params=None):
    """Read both files, then draw training_trace.png and margin_scan.png into folder; return their paths."""
    header, rows, scans, params = load(trace_path, scan_path, params)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = folder / "training_trace.png", folder / "margin_scan.png"
    plot_trace(header, rows, paths[0])
    plot_scan(header, scans, params, paths[1])
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a training trace and margin scan from tb/trace.py")
    parser.add_argument("trace", help="trace.csv")
    parser.add_argument("scan", help="margin_scan.csv")
    parser.add_argument("--params", default=None, help="parameter file for the DAC table (default: the files' own)")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        plot(args.trace, args.scan, args.out, args.params)
    except ValueError as error:
        print(f"trace_plots: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
