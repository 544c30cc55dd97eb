"""Flow report reading"""

import re
from pathlib import Path

CORNERS = ("slow", "fast")

# Slack beyond this many ns is no path at all (OpenSTA reports 1e30)
SLACK_LIMIT_NS = 1000.0

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SECTION = re.compile(r"^(\w+) (begin|end)$")
PORT = re.compile(r"^\s+\S+$")
UNCONSTRAINED = re.compile(r"^unconstrained endpoints?$")
PROBLEM = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.?$")
ITEM = re.compile(r"^\s+\S.*$")
NUMBER = re.compile(r"^-?\d+(?:\.\d+)?$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTED = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
DRC_ENTRY = re.compile(r"^\s*violation type:")

KEYS = ("setup_slack_ns", "hold_slack_ns", "cells", "antenna_violations", "core_area_um2")
COUNTS = ("cells", "antenna_violations")


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no {what} at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{what} {path} is empty")
    return text


def read_sections(path, lines):
    """Figures and the lines of each begin/end section, in order of the file."""
    figures, sections = {}, {}
    current = None
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        found = SECTION.match(line)
        if found and found.group(2) == "begin":
            if current is not None:
                raise ValueError(f"{where}: section {found.group(1)} opens inside {current}")
            if found.group(1) in sections:
                raise ValueError(f"{where}: section {found.group(1)} repeated")
            current = found.group(1)
            sections[current] = []
        elif found:
            if found.group(1) != current:
                raise ValueError(f"{where}: section {found.group(1)} ends without its begin")
            current = None
        elif current is not None:
            sections[current].append((where, line))
        else:
            found = FIGURE.match(line)
            if not found:
                raise ValueError(f"{where}: unexpected line {line!r}")
            name, value = found.groups()
            if name in figures:
                raise ValueError(f"{where}: {name} given twice")
            figures[name] = value
    if current is not None:
        raise ValueError(f"{path}: section {current} not closed")
    return figures, sections


def check_setup_problems(lines, forwarded):
    """check_setup's warnings as (count, what), without the forwarded clocks' ports among unconstrained endpoints."""
    problems = []
    for where, line in lines:
        found = PROBLEM.match(line)
        if found:
            problems.append([int(found.group(1)), found.group(2), []])
        elif ITEM.match(line) and problems:
            problems[-1][2].append(line.strip())
        else:
            raise ValueError(f"{where}: unexpected check_setup line {line!r}")
    counted = []
    for count, what, items in problems:
        if UNCONSTRAINED.match(what):
            if len(items) != count:
                raise ValueError(f"check_setup gives {count} {what} but lists {len(items)}")
            count = sum(1 for item in items if item not in forwarded)
        if count:
            counted.append((count, what))
    return counted


def read_timing(path):
    """Corner, check_setup problems and figures of one timing report from flow/timing.tcl.

    The port of a forwarded clock, where the clock is created and no data path ends, is no unconstrained
    endpoint. Raises ValueError for a missing or empty file, a missing or repeated section or figure, a line that
    is not understood, and a slack that is no number or stands for no path.
    """
    figures, sections = read_sections(path, read_text(path, "timing report").splitlines())
    for name in ("check_setup", "forwarded_clocks"):
        if name not in sections:
            raise ValueError(f"{path}: no {name} section")
    unknown = sorted(set(sections) - {"check_setup", "forwarded_clocks"})
    if unknown:
        raise ValueError(f"{path}: unknown sections {', '.join(unknown)}")
    forwarded = set()
    for where, line in sections["forwarded_clocks"]:
        if not PORT.match(line):
            raise ValueError(f"{where}: unexpected forwarded clock line {line!r}")
        forwarded.add(line.strip())
    problems = check_setup_problems(sections["check_setup"], forwarded)

    missing = [name for name in ("corner",) + KEYS if name not in figures]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    unknown = sorted(set(figures) - {"corner", *KEYS})
    if unknown:
        raise ValueError(f"{path}: unknown figures {', '.join(unknown)}")
    corner = figures.pop("corner")
    if corner not in CORNERS:
        raise ValueError(f"{path}: unknown corner {corner!r}")
    values = {}
    for name, text in figures.items():
        if not NUMBER.match(text):
            raise ValueError(f"{path}: {name} = {text!r} is not a number")
        values[name] = float(text)
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(values[name]) >= SLACK_LIMIT_NS:
            raise ValueError(f"{path}: {name} = {values[name]:g} stands for no timed path")
    for name in COUNTS:
        if not figures[name].isdigit():
            raise ValueError(f"{path}: {name} = {figures[name]!r} is not a count")
        values[name] = int(figures[name])
    return {"corner": corner, "problems": problems, "forwarded": sorted(forwarded), **values}


def worst(reports):
    """Figures of the slow and fast reports together: the worse slack of each kind and every check_setup problem.

    Raises ValueError unless there is exactly one report for each corner, all of one design.
    """
    by_corner = {}
    for report in reports:
        if report["corner"] in by_corner:
            raise ValueError(f"two reports for corner {report['corner']}")
        by_corner[report["corner"]] = report
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise ValueError(f"no timing report for corner {', '.join(missing)}")
    for name in ("cells", "antenna_violations", "core_area_um2"):
        values = {by_corner[corner][name] for corner in CORNERS}
        if len(values) != 1:
            raise ValueError(f"the corners disagree on {name}: {sorted(values)}")

    figures = {}
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            figures[f"{kind}_slack_{corner}_ns"] = by_corner[corner][f"{kind}_slack_ns"]
    for kind in ("setup", "hold"):
        figures[f"{kind}_slack_ns"] = min(by_corner[corner][f"{kind}_slack_ns"] for corner in CORNERS)
    figures["check_setup_warnings"] = max(sum(count for count, _ in by_corner[corner]["problems"]) for corner in CORNERS)
    for name in ("cells", "antenna_violations", "core_area_um2"):
        figures[name] = by_corner[CORNERS[0]][name]
    return figures


def judge(figures):
    """Raise ValueError when the routed design leaves an antenna violation or a check_setup problem."""
    problems = []
    if figures["antenna_violations"]:
        problems.append(f"{figures['antenna_violations']} nets break the antenna rules after routing")
    if figures["check_setup_warnings"]:
        problems.append(f"check_setup reports {figures['check_setup_warnings']} unclocked or unconstrained items")
    if problems:
        raise ValueError(", and ".join(problems))


def read_route(log_path, drc_path):
    """Violation count that detailed routing ends with, which its DRC report must list entry by entry.

    Raises ValueError for a missing or empty log, a log without the end of routing or without a count, and a
    DRC report whose entries do not match the count. An empty DRC report is a count of 0.
    """
    text = read_text(log_path, "detailed routing log")
    if not ROUTED.search(text):
        raise ValueError(f"{log_path}: detailed routing did not complete")
    counts = [int(found.group(1)) for found in map(VIOLATIONS.search, text.splitlines()) if found]
    if not counts:
        raise ValueError(f"{log_path}: no violation count")
    drc_path = Path(drc_path)
    if not drc_path.is_file():
        raise ValueError(f"no DRC report at {drc_path}")
    entries = sum(1 for line in drc_path.read_text(errors="replace").splitlines() if DRC_ENTRY.match(line))
    if entries != counts[-1]:
        raise ValueError(f"{log_path} ends with {counts[-1]} violations but {drc_path} lists {entries}")
    return counts[-1]
