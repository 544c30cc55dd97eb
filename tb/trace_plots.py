"""Training trace and margin scan plots"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import opening, pulse  # noqa: E402
from model.afe import AfeParams, extended_interp  # noqa: E402
from tb import trace_csv  # noqa: E402
from tb.harness import PHASE_CODES  # noqa: E402

WORD_NS = 8
FIGURE_INCHES = (7, 4)
TRACE_INCHES = (7, 5.5)
TIMING_INCHES = (7, 2.8)
DPI = 100

# 128 codes over the 1 ns period of ck_e
PHASE_PS = 1000 / PHASE_CODES
UI_PS = pulse.UI * 1e12
SEARCH_COLOURS = {"PHASE": "tab:purple", "CENTRE": "tab:green"}


def dac_axis(params):
    """Code to DAC millivolts and back, from the parameter file's DAC table."""
    codes = np.asarray(params.dac_codes, dtype=float)
    millivolts = np.asarray(params.dac_volts, dtype=float) * 1e3
    if not np.all(np.diff(millivolts) > 0):
        raise ValueError(f"DAC table of {params.corner} does not rise with the code, so no millivolt axis")
    return (lambda code: extended_interp(code, codes, millivolts),
            lambda mv: extended_interp(mv, millivolts, codes))


def model_opening(header, params, codes, trained):
    """The model's noise-free opening about the trained interpolator code at the trained DAC codes, with the
    slicer offsets of the run's header."""
    offsets = [v / 1e3 for v in header["offsets_mv"]]
    passes = opening.error_free_codes(dataclasses.replace(params, offsets_v=offsets), codes)
    return opening.opening(passes, trained)


def load(trace_path, scan_path, params=None):
    """Both files and the parameters, checked against each other, with the model's opening about the trained
    interpolator code, or raise ValueError."""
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
    *scans, phase = scans
    trained = [scan["trained"] for scan in scans]
    if trained != rows[-1]["codes"]:
        raise ValueError(f"trained codes {trained} in {scan_path} differ from the trace's last codes "
                         f"{rows[-1]['codes']}")
    if phase["trained"] != rows[-1]["phase"]:
        raise ValueError(f"trained interpolator code {phase['trained']} in {scan_path} differs from the trace's "
                         f"last code {rows[-1]['phase']}")

    # Open the model again from the parameters given, which must be the run's
    model = model_opening(trace_header, params, trained, phase["trained"])
    if model != (phase["model_low"], phase["model_high"]):
        raise ValueError(f"the parameters open the model from code {model[0]} to {model[1]}, the run's model from "
                         f"{phase['model_low']} to {phase['model_high']} ({scan_path}); give the run's parameters")
    return trace_header, rows, scans, phase, params


def run_line(header):
    offsets = ", ".join(f"{v:.1f}" for v in header["offsets_mv"])
    return (f"make traces, giera_logic RTL in Icarus on the lane model, noise {header['noise_mv']:g} mV rms\n"
            f"slicer offsets {offsets} mV")


def plot_trace(header, rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.array([row["cycle"] for row in rows])
    phases = np.array([row["phase"] for row in rows])
    codes = np.array([row["codes"] for row in rows])
    visited = [state for state in trace_csv.STATES if any(row["state"] == state for row in rows)]
    levels = np.array([visited.index(row["state"]) for row in rows])
    lock = trace_csv.lock_cycle(rows)

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=TRACE_INCHES, dpi=DPI,
                                                 gridspec_kw={"height_ratios": (1, 1.2, 1.6)})
    top.step(cycles, levels, where="post", color="k", lw=1.0)
    top.set_yticks(range(len(visited)), visited, fontsize=7)
    top.set_ylim(-0.5, len(visited) - 0.5)

    # Interpolator code with its delay
    middle.step(cycles, phases, where="post", color="tab:purple", lw=0.9)
    middle.set_ylabel("interpolator\ncode", fontsize=8)
    middle.set_ylim(0, PHASE_CODES - 1)
    middle.set_yticks(range(0, PHASE_CODES, PHASE_CODES // 4))
    delay = middle.secondary_yaxis("right", functions=(lambda code: code * PHASE_PS, lambda ps: ps / PHASE_PS))
    delay.set_ylabel("delay (ps)", fontsize=8)
    delay.tick_params(labelsize=7)

    # Shade the phase searches on every panel
    for state, first, last in trace_csv.state_spans(rows):
        if state not in SEARCH_COLOURS:
            continue
        for axes in (top, middle, bottom):
            axes.axvspan(first, last + 1, color=SEARCH_COLOURS[state], alpha=0.12, lw=0)
        middle.annotate(state, ((first + last + 1) / 2, PHASE_CODES - 1), xytext=(0, -2), textcoords="offset points",
                        ha="center", va="top", fontsize=6, color=SEARCH_COLOURS[state])

    for index, name in enumerate(trace_csv.SLICER_NAMES):
        bottom.step(cycles, codes[:, index], where="post", lw=0.9, label=name)
    bottom.set_ylabel("DAC code", fontsize=8)
    bottom.set_xlabel("clk125 cycles from the release of reset", fontsize=8)
    top.legend(*bottom.get_legend_handles_labels(), fontsize=6, ncol=3, loc="upper left")
    bottom.set_ylim(0, trace_csv.CODES - 1)
    bottom.set_xlim(0, cycles[-1] + 1)

    # Lock on every panel
    if lock is not None:
        for axes in (top, middle, bottom):
            axes.axvline(lock, color="tab:red", ls="--", lw=0.8)
        top.annotate(f"lock at cycle {lock} ({lock * WORD_NS / 1000:.2f} us)", (lock, 0), xytext=(-4, 2),
                     textcoords="offset points", ha="right", fontsize=7, color="tab:red")
    ending = "" if lock is not None else f", no lock (ends in {rows[-1]['state']})"
    for axes in (top, middle, bottom):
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


def plot_timing(header, phase, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trained = phase["trained"]
    half = PHASE_CODES // 2
    ranges = {"scan": (trained - trace_csv.below(phase["scan_low"], trained),
                       trained + trace_csv.above(phase["scan_high"], trained)),
              "model": (trained - trace_csv.below(phase["model_low"], trained),
                        trained + trace_csv.above(phase["model_high"], trained))}

    figure, axes = plt.subplots(figsize=TIMING_INCHES, dpi=DPI)
    bars = {"scan": 1, "model": 0}
    low, high = ranges["scan"]
    axes.barh(bars["scan"], high - low, left=low, height=0.5, color="tab:blue", alpha=0.6)

    # Clip the model's opening to the half period either side, where it may run past the plot
    model_low, model_high = ranges["model"]
    shown = max(model_low, trained - half), min(model_high, trained + half - 1)
    axes.barh(bars["model"], shown[1] - shown[0], left=shown[0], height=0.3, color="none", edgecolor="k", lw=0.8)
    for name, (first, last) in ranges.items():
        width_ps = (last - first) * PHASE_PS
        axes.annotate(f"{first % PHASE_CODES}..{last % PHASE_CODES}, {first - trained:+d}/{last - trained:+d} codes, "
                      f"{width_ps:.0f} ps ({width_ps / UI_PS:.2f} UI)", (trained, bars[name] + 0.3), ha="center",
                      va="bottom", fontsize=7, zorder=3, bbox={"fc": "w", "ec": "none", "pad": 0.5})
    axes.axvline(trained, color="tab:red", lw=1.4)
    axes.annotate(f"trained code {trained}", (trained, -0.55), xytext=(3, 0), textcoords="offset points",
                  ha="left", va="bottom", fontsize=7, color="tab:red")

    # Codes about the trained one, named modulo 128
    axes.set_xlim(trained - half, trained + half - 1)
    ticks = [code for code in range(trained - half, trained + half) if code % 16 == 0]
    axes.set_xticks(ticks, [str(code % PHASE_CODES) for code in ticks])
    axes.set_xlabel("interpolator code", fontsize=8)
    axes.set_yticks([bars["scan"], bars["model"]], ["SCAN, RTL", "model,\nnoise-free"], fontsize=7)
    axes.set_ylim(-0.6, 1.75)
    axes.tick_params(labelsize=7)
    axes.grid(axis="x", alpha=0.3, lw=0.5)
    delay = axes.secondary_xaxis("top", functions=(lambda code: (code - trained) * PHASE_PS,
                                                   lambda ps: trained + ps / PHASE_PS))
    delay.set_xlabel(f"delay from the trained code (ps, {PHASE_PS:g} ps a code)", fontsize=8)
    delay.tick_params(labelsize=7)

    axes.set_title(f"giera timing margin scan at {header['corner']}, seed {header['seed']}, whole PAM4 checker\n"
                   f"{run_line(header)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"trace_plots: wrote {path}", flush=True)


def plot(trace_path, scan_path, folder, params=None):
    """Read both files, then draw training_trace.png, margin_scan.png and timing_scan.png into folder; return their
    paths."""
    header, rows, scans, phase, params = load(trace_path, scan_path, params)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = folder / "training_trace.png", folder / "margin_scan.png", folder / "timing_scan.png"
    plot_trace(header, rows, paths[0])
    plot_scan(header, scans, params, paths[1])
    plot_timing(header, phase, paths[2])
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a training trace and margin scans from tb/trace.py")
    parser.add_argument("trace", help="trace.csv")
    parser.add_argument("scan", help="margin_scan.csv")
    parser.add_argument("--params", default=None,
                        help="parameter file for the DAC table and the model's opening (default: the files' own)")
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
