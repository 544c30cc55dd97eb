"""Bathtub and statistical eye plots"""

import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.afe import PHASES, extended_interp  # noqa: E402
from model.pulse import UI  # noqa: E402

RECORD_KEYS = ("corner", "phases", "edges", "fine_phases", "eye_rates", "lane_rates", "interval", "rate",
               "thresholds", "density_grid", "density", "noise_v", "jitter_s", "aperture_s", "duty_error_s",
               "displacement_v")

# The trained code and every code's phase, which records from before the phase training lack
CODE_KEYS = ("trained_phase_s", "trained_code", "code_phases_s")

# Allowance on the trained phase against its code's entry and on the wrap to half a UI
PHASE_TOLERANCE = 1e-15

CODE_TICK_STEP = 8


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
        held = [key for key in CODE_KEYS if key in data.files]
        if held and len(held) < len(CODE_KEYS):
            raise ValueError(f"{path}: the record has {', '.join(held)} but lacks "
                             f"{', '.join(key for key in CODE_KEYS if key not in held)}")
        record |= {key: data[key] for key in held}
    for key in ("fine_phases", "lane_rates", "eye_rates", "phases", "edges", "density"):
        if record[key].size == 0 or not np.isfinite(record[key]).all():
            raise ValueError(f"{path}: {key} is empty or not finite")
    if held:
        check_codes(record, path)
    return record


def check_codes(record, path):
    """The trained code within 0..127, its phase that of its entry in code_phases_s, and one finite phase a code
    within half a UI of the pulse peak, rising with the code about the trained one."""
    phases = record["code_phases_s"]
    if phases.shape != (PHASES,) or not np.issubdtype(phases.dtype, np.floating):
        raise ValueError(f"{path}: code_phases_s must hold {PHASES} phases, one a code, got shape {phases.shape} "
                         f"of {phases.dtype}")
    if not np.isfinite(phases).all() or np.abs(phases).max() > UI / 2 + PHASE_TOLERANCE:
        raise ValueError(f"{path}: code_phases_s must be finite and wrapped to +-{UI / 2 * 1e12:g} ps")
    code = record["trained_code"]
    if code.shape != () or not np.issubdtype(code.dtype, np.integer) or not 0 <= int(code) < PHASES:
        raise ValueError(f"{path}: trained_code {code} is not a code 0..{PHASES - 1}")
    phase = float(record["trained_phase_s"])
    if not abs(phase - phases[int(code)]) <= PHASE_TOLERANCE:
        raise ValueError(f"{path}: trained_phase_s {phase * 1e12:.3f} ps is not code {int(code)}'s phase "
                         f"{phases[int(code)] * 1e12:.3f} ps in code_phases_s")
    try:
        code_axis(record)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error


def code_axis(record):
    """Phase (ps) to interpolator code and back about the trained code, through the record's phase of every code.

    The phases are unwrapped over the half period either side of the trained code, so the codes run from trained
    - 64 to trained + 63 and may leave 0..127; the tick labels take them modulo 128.
    """
    trained = int(record["trained_code"])
    codes = trained + np.arange(-PHASES // 2, PHASES // 2)
    phases = np.unwrap(record["code_phases_s"][codes % PHASES], period=UI)

    # Shift by whole UIs to put the trained code at its own phase
    phases -= np.round((phases[PHASES // 2] - float(record["trained_phase_s"])) / UI) * UI
    if not np.all(np.diff(phases) > 0):
        raise ValueError("code_phases_s does not rise with the code about the trained code")
    phases_ps = phases * 1e12
    return (lambda ps: extended_interp(ps, phases_ps, codes),
            lambda code: extended_interp(code, codes, phases_ps))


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

    # Interpolator codes on top, placed by the measured phase table
    if "code_phases_s" in record:
        from matplotlib.ticker import FuncFormatter, MultipleLocator

        to_code, to_phase = code_axis(record)
        top = axes.secondary_xaxis("top", functions=(to_code, to_phase))
        top.xaxis.set_major_locator(MultipleLocator(CODE_TICK_STEP))
        top.xaxis.set_major_formatter(FuncFormatter(lambda code, _: f"{round(code) % PHASES}"))
        top.set_xlabel("interpolator code, through the measured phase table", fontsize=7)
        top.tick_params(labelsize=6)
        trained_ps = float(record["trained_phase_s"]) * 1e12
        axes.axvline(trained_ps, color="tab:red", ls=":", lw=1.0)
        axes.annotate(f"trained code {int(record['trained_code'])}\n{trained_ps:+.1f} ps", (trained_ps, 0.97),
                      xycoords=axes.get_xaxis_transform(), xytext=(3, 0), textcoords="offset points", ha="left",
                      va="top", fontsize=7, color="tab:red")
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
