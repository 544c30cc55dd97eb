"""Slicer offset bench reader"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

CODE_BOTTOM = 0
CODE_TOP = 127
CODE_RESET = 64
TRIM_STEPS = 7

# Bisections of the deck: phase, code, search window (volts) and steps
RAW_PHASE, TRIM_PHASE, RESIDUAL_PHASE = 0, 1, 2
RAW_WINDOW = (-0.128, 0.128)
RAW_STEPS = 9
RESIDUAL_WINDOW = (-0.016, 0.016)
RESIDUAL_STEPS = 6

STEP_LINE = re.compile(r"offset step: phase (\d+) step (\d+) code (\d+) test_v (\S+) first ([01]) fires ([01])\s*$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
FIGURES = ("ctle_offset_mv", "raw_mv", "trim_code", "residual_mv", "residual_signed_mv", "first_disagreements")
CPU_LINES = ("Total analysis time (seconds)", "Netlist loading time", "Subckt and Param expansion time",
             "Netlist parsing time")
TOLERANCE_V = 1e-9


class ReadError(ValueError):
    """A run log that is missing, garbled or inconsistent."""


def trim_search(fires):
    """The offset trim of the logic on one slicer: a list of (code, fired) in the order tried, and the final code.

    FIRES(code) is the slicer's decision at that code with zero input. As in the logic's bisect unit, the window
    starts at 0..127, each trial is the upper middle, a trial that fires becomes the low end and one that does not
    drops itself and everything above. The search ends on the largest code that fires, or 0.
    """
    low, high = CODE_BOTTOM, CODE_TOP
    tried = []
    for _ in range(TRIM_STEPS):
        if low == high:
            break
        trial = (low + high + 1) >> 1
        fired = bool(fires(trial))
        tried.append((trial, fired))
        if fired:
            low = trial
        else:
            high = trial - 1
    return tried, low


def bisect_trip(window, decisions):
    """The test voltages that a trip-point bisection over WINDOW tries, one per decision, and its final bracket.

    A decision that fires puts the trip point below its test voltage.
    """
    low, high = window
    tests = []
    for fired in decisions:
        test = (low + high) / 2
        tests.append(test)
        if fired:
            high = test
        else:
            low = test
    return tests, (low, high)


def parse_log(text):
    """The deck's steps as (phase, step, code, test_v, first, fires) and its figures, from run.log text."""
    steps = []
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("offset step:"):
            match = STEP_LINE.match(line)
            if not match:
                raise ReadError(f"line {number} is a garbled step: {line.strip()!r}")
            phase, step, code, test, first, fired = match.groups()
            try:
                test = float(test)
            except ValueError:
                raise ReadError(f"line {number} has a test voltage that is not a number: {line.strip()!r}") from None
            steps.append((int(phase), int(step), int(code), test, int(first), int(fired)))
            continue
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ReadError(f"line {number} has a figure that is not a number: {line.strip()!r}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ReadError(f"the log has no {', '.join(missing)}")
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise ReadError(f"figures {', '.join(bad)} are not finite")
    if not steps:
        raise ReadError("the log has no offset steps")
    return steps, figures


def cpu_seconds(text):
    """ngspice's own analysis, loading, expansion and parsing times in TEXT, summed (seconds)."""
    total = 0.0
    for label in CPU_LINES:
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)", text, flags=re.MULTILINE)
        if not found:
            raise ReadError(f"the log has no '{label}' line")
        try:
            value = float(found[-1])
        except ValueError:
            raise ReadError(f"'{label}' is not a number: {found[-1]!r}") from None
        if not math.isfinite(value) or value < 0:
            raise ReadError(f"'{label}' is {value}")
        total += value
    return total


def _phase(steps, phase):
    rows = [row for row in steps if row[0] == phase]
    if [row[1] for row in rows] != list(range(len(rows))):
        raise ReadError(f"phase {phase} steps are out of order: {[row[1] for row in rows]}")
    return rows


def _replay_bisection(rows, window, count, code, what):
    """Check one logged bisection against its replay and return its final bracket (volts)."""
    if len(rows) != count:
        raise ReadError(f"{what}: {len(rows)} steps, expected {count}")
    if any(row[2] != code for row in rows):
        raise ReadError(f"{what}: steps at codes {sorted({row[2] for row in rows})}, expected {code}")
    decisions = [row[5] for row in rows]
    tests, bracket = bisect_trip(window, decisions)
    for row, test in zip(rows, tests):
        if abs(row[3] - test) > TOLERANCE_V:
            raise ReadError(f"{what}: step {row[1]} tried {row[3]} V where the bisection tries {test} V")
    if len(set(decisions)) == 1:
        side = "below" if decisions[0] else "above"
        raise ReadError(f"{what}: every decision was {decisions[0]}, so the trip point is {side} the "
                        f"{window[0] * 1e3:g}..{window[1] * 1e3:g} mV window")
    return bracket


def _same_decision(first_row, second_row, what):
    if first_row[5] != second_row[5]:
        raise ReadError(f"{what}: code {first_row[2]} at 0 V decided {first_row[5]} once and {second_row[5]} later, "
                        "so the sample changed between transients")


def check_run(steps, figures):
    """Check the deck's searches step by step and return the figures that the post script adds.

    The trim must try the codes of trim_search given the deck's own decisions, and both bisections must follow
    their windows. Code 64 at 0 V is decided in the first bisection and again as the first trim step, and the
    trimmed code at 0 V in the trim and again at the start of the residual, so each pair must agree. The deck's
    count of first decisions that differ from the one that counts must match its steps.
    """
    raw_rows = _phase(steps, RAW_PHASE)
    trim_rows = _phase(steps, TRIM_PHASE)
    residual_rows = _phase(steps, RESIDUAL_PHASE)
    unknown = sorted({row[0] for row in steps} - {RAW_PHASE, TRIM_PHASE, RESIDUAL_PHASE})
    if unknown:
        raise ReadError(f"the log has steps of unknown phases {unknown}")

    # Replay the raw bisection at the reset code
    raw_low, raw_high = _replay_bisection(raw_rows, RAW_WINDOW, RAW_STEPS, CODE_RESET, "raw bisection")
    raw = (raw_low + raw_high) / 2

    # Replay the trim with the deck's decisions
    if any(row[3] != 0 for row in trim_rows):
        raise ReadError("trim: a step has a test voltage other than 0 V")
    decided = {}
    for row in trim_rows:
        if row[2] in decided:
            raise ReadError(f"trim: code {row[2]} was tried twice")
        decided[row[2]] = row[5]

    def logged(code):
        if code not in decided:
            raise ReadError(f"trim: the logic tries code {code}, which the deck never tried")
        return decided[code]

    tried, code = trim_search(logged)
    if [row[2] for row in trim_rows] != [trial for trial, _ in tried]:
        raise ReadError(f"trim: the deck tried codes {[row[2] for row in trim_rows]}, "
                        f"the logic tries {[trial for trial, _ in tried]}")
    if figures["trim_code"] != code:
        raise ReadError(f"trim: the deck reports code {figures['trim_code']:g}, the search ends on {code}")

    # Replay the residual bisection at the trimmed code
    residual_low, residual_high = _replay_bisection(residual_rows, RESIDUAL_WINDOW, RESIDUAL_STEPS, code,
                                                    "residual bisection")
    residual = (residual_low + residual_high) / 2

    # Compare repeated decisions and the figures
    _same_decision(raw_rows[0], trim_rows[0], "raw and trim")
    if code in decided:
        _same_decision(next(row for row in trim_rows if row[2] == code), residual_rows[0], "trim and residual")
    for name, value in (("raw_mv", raw), ("residual_signed_mv", residual), ("residual_mv", abs(residual))):
        if abs(figures[name] - value * 1e3) > 1e-6:
            raise ReadError(f"{name}: the deck reports {figures[name]:g}, its steps give {value * 1e3:g}")
    disagreements = sum(row[4] != row[5] for row in steps)
    if figures["first_disagreements"] != disagreements:
        raise ReadError(f"first_disagreements: the deck reports {figures['first_disagreements']:g}, "
                        f"its steps give {disagreements}")

    # Step of the DAC as the slicer sees it, between the reset and the trimmed code
    added = {}
    if code != CODE_RESET:
        added["dac_step_mv"] = (raw - residual) * 1e3 / (CODE_RESET - code)
    return added


def write_case(log_path, out_path):
    """Keep the step and figure lines of one run log as a test case."""
    text = Path(log_path).read_text()
    steps, figures = parse_log(text)
    check_run(steps, figures)
    kept = [line for line in text.splitlines()
            if line.startswith("offset step:") or (FIGURE_LINE.match(line) and FIGURE_LINE.match(line).group(1)
                                                      in FIGURES)]
    header = [f"* offset bench steps and figures, kept from {Path(log_path).parent.name} by "
              "python -m benches.blocks.offset --case"]
    Path(out_path).write_text("\n".join(header + kept) + "\n")
    print(f"wrote {len(kept)} lines to {out_path}")


def post(folder):
    """Read the run log in FOLDER, check it and print the added figures."""
    log = Path(folder) / "run.log"
    print(f"offset post: reading {log}")
    if not log.is_file():
        raise ReadError(f"{log} is missing")
    text = log.read_text()
    steps, figures = parse_log(text)
    print(f"offset post: checking {len(steps)} steps")
    added = check_run(steps, figures)
    added["cpu_s"] = cpu_seconds(text)
    for name, value in added.items():
        print(f"{name} = {value:.4g}")
    if "dac_step_mv" not in added:
        print("offset post: the trim ended on code 64, so the run gives no DAC step")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", help="run log to keep as a test case")
    parser.add_argument("--out", help="test case to write")
    args = parser.parse_args(argv)
    try:
        if args.case:
            if not args.out:
                parser.error("--case needs --out")
            write_case(args.case, args.out)
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise ReadError("SIGNOFF_DIR is not set")
            post(folder)
    except (ReadError, OSError) as error:
        print(f"offset post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
