"""Bathtub and statistical eye plots"""

import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

RECORD_KEYS = ("corner", "phases", "edges", "fine_phases", "eye_rates", "lane_rates", "interval", "rate",
               "thresholds", "density_grid", "density", "noise_v", "jitter_s", "aperture_s", "duty_error_s",
               "displacement_v")


def load(path):
    """The model bench's budget record, with every key the plots use, or raise ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no budget record; run the model bench first")
    with np.load(path) as data:
        missing = [key for key in RECORD_KEYS if key not in data.files]
        if missing:
            raise ValueError(f"{path}: the record lacks {', '.join(missing)}")
        record = {key: data[key] for key in RECORD_KEYS}
    for key in ("fine_phases", "lane_rates", "eye_rates", "phases", "edges", "density"):
        if record[key].size == 0 or not np.isfinite(record[key]).all():
            raise ValueError(f"{path}: {key} is empty or not finite")
    return record


def assumptions(record):
    return (f"noise {float(record['noise_v']) * 1e3:.2f} mV rms, jitter {float(record['jitter_s']) * 1e12:.2f} ps "
            f"rms, duty error {abs(float(record['duty_error_s'])) * 1e12:.1f} ps, aperture "
            f"{float(record['aperture_s']) * 1e12:.0f} ps, thresholds moved "
            f"{float(record['displacement_v']) * 1e3:.1f} mV")


def plot_bathtub(record, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases = record["fine_phases"] * 1e12
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for eye, name in enumerate(("lower eye", "middle eye", "upper eye")):
        axes.semilogy(phases, np.maximum(record["eye_rates"][:, eye], 1e-20), lw=0.8, label=name)
    axes.semilogy(phases, np.maximum(record["lane_rates"], 1e-20), color="k", lw=1.4, label="lane, both halves")
    axes.axhline(float(record["rate"]), color="k", ls="--", lw=0.6)
    interval = record["interval"]
    if np.isfinite(interval).all():
        axes.axvspan(interval[0] * 1e12, interval[1] * 1e12, color="tab:green", alpha=0.12,
                     label=f"open, {(interval[1] - interval[0]) / 500e-12:.3f} UI")
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("sampling phase from the pulse peak (ps)")
    axes.set_ylabel("error rate, estimate")
    axes.set_title(f"giera bathtub at {record['corner']}, model\n{assumptions(record)}", fontsize=7)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def plot_statistical_eye(record, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases = record["phases"] * 1e12
    edges = record["density_grid"] * 1e3
    centres = (edges[:-1] + edges[1:]) / 2
    density = np.log10(np.maximum(record["density"].T, 1e-16))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.pcolormesh(phases, centres, density, shading="nearest", cmap="viridis", vmin=-16, vmax=0)
    for eye in range(3):
        for side in range(2):
            axes.plot(phases, record["edges"][:, eye, side] * 1e3, color="w", lw=0.8)
    for threshold in record["thresholds"]:
        axes.axhline(threshold * 1e3, color="w", ls="--", lw=0.6)
    axes.set_xlabel("sampling phase from the pulse peak (ps)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(f"giera statistical eye at {record['corner']}, model, 1e-12 contours\n{assumptions(record)}",
                   fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bathtub and statistical eye from a model bench record")
    parser.add_argument("record", help="budget.npz written by the model bench")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        record = load(args.record)
    except ValueError as error:
        print(f"plots: {error}", flush=True)
        return 1
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    corner = str(record["corner"])
    plot_bathtub(record, folder / f"bathtub_{corner}.png")
    plot_statistical_eye(record, folder / f"stat_eye_{corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
