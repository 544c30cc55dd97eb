"""Phase interpolator table plot"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from benches.blocks.pi import CODES

CORNERS = ("tt", "ss", "ff")
TABLE_LINE = re.compile(r"^pi: +(\d+) +(-?[\d.]+) +(-?[\d.]+)? +(-?[\d.]+) +(-?[\d.]+)$")


def read_table(path):
    """Phase in ps at codes 0 to 128 from the pi bench's post log, or raise ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no post log of the pi bench")
    phases = {}
    for line in path.read_text().splitlines():
        match = TABLE_LINE.match(line.rstrip())
        if match:
            phases[int(match[1])] = float(match[2])
    missing = [code for code in range(CODES + 1) if code not in phases]
    if missing:
        raise ValueError(f"{path}: the table lacks code {missing[0]}")
    return np.array([phases[code] for code in range(CODES + 1)])


def deviation(phase):
    """Phase less the straight line through code 0 and code 128, centred on its own range."""
    line = phase[0] + (phase[CODES] - phase[0]) * np.arange(CODES + 1) / CODES
    error = phase - line
    return error - (error.max() + error.min()) / 2


def plot(tables, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(CODES + 1)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True)
    for corner, phase in tables.items():
        upper.plot(codes, deviation(phase), label=corner)
        lower.step(codes[:-1], np.diff(phase), where="post", label=corner)
    upper.set_ylabel("phase less straight line (ps)")
    lower.set_ylabel("step to next code (ps)")
    lower.set_xlabel("code")
    lower.set_xticks(range(0, CODES + 1, 32))
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the pi bench's phase table at each corner")
    parser.add_argument("folder", type=Path, help="the pi bench's folder of a sign-off run, with one folder a corner")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--title", default="ck_e against the bench clock, pi bench")
    args = parser.parse_args(argv)
    try:
        tables = {corner: read_table(args.folder / corner / "post.log") for corner in CORNERS}
    except ValueError as error:
        print(f"pi_plot: error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    plot(tables, args.out, args.title)
    print(f"pi_plot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
