"""Datasheet tables from one sign-off run"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
CONFIGS = ("signoff/giera.toml", "signoff/cml_div.toml")
BEGIN = ".. begin generated: {}"
END = ".. end generated: {}"
README_BEGIN = "<!-- begin generated: {} -->"
README_END = "<!-- end generated: {} -->"

# Where each bench's figures come from; the lane and the divider bench simulate the drawn divider where there is one
SOURCES = {
    "lane": "lane, transistors",
    "model": "model",
    "logic": "logic bench, RTL on the model",
    "flow": "flow, routed layout",
    "divider": "divider",
    "channel": "channel, RLGC model",
    "ctle": "ctle, schematic",
    "dac": "dac, schematic",
    "dac_mismatch": "dac_mismatch, schematic",
    "offset": "offset, schematic",
    "demux": "demux, schematic",
    "powerup": "powerup, schematic",
    "pi": "pi, clock path",
    "pi_settle": "pi_settle, clock path",
    "pi_temp": "pi_temp, clock path",
    "pi_slice0": "pi_slice0, clock path",
    "training": "training, short model",
}
DRAWN_BENCHES = {"lane", "divider", "pi", "pi_settle", "pi_temp", "pi_slice0"}
NETLISTS = {"schematic", "layout", "configured"}

# Flow figures at each Liberty view
FLOW_ROWS = (
    ("worst setup slack, 5 % derate (ns)", "setup_slack_slow_ns", "setup_slack_fast_ns"),
    ("worst hold slack, 5 % derate (ns)", "hold_slack_slow_ns", "hold_slack_fast_ns"),
)
FLOW_TOTALS = (
    ("standard cells, without taps and fillers", "cells"),
    ("core area (um²)", "core_area_um2"),
    ("violations after detailed routing", "route_violations"),
    ("antenna violations", "antenna_violations"),
)

# Power-up figures at each corner
POWERUP_ROWS = (
    ("largest data CM step from 0 V within 1.95 V (V)", "data_step_max_v"),
    ("largest clock CM step from 0 V within 1.95 V (V)", "clock_step_max_v"),
    ("data CM step applied at the stated limit (V)", "data_step_v"),
    ("clock CM step applied at the stated limit (V)", "clock_step_v"),
    ("worst pad or CTLE gate at the stated steps (V)", "rated_peak_v"),
    ("worst pad or CTLE gate after a 1.6 V step (V)", "pad_peak_v"),
    ("input CMs settled within 20 mV after avdd and IREF (us)", "cm_settle_us"),
    ("recovery within 20 mV after a 1.6 V step (us)", "cm_recover_us"),
)

# Benches with no transistor corner, whose one value stands in the tt column
CORNERLESS = {"logic", "flow", "channel"}
COUNT_UNITS = {"symbols", "cases", "violations"}

# Lane figures at each corner, transistors
LANE_ROWS = (
    ("bits simulated", "bits_simulated"),
    ("PRBS7 symbols compared", "symbols_compared"),
    ("symbol errors", "symbol_errors"),
    ("smallest of the three eyes at the slicer inputs (mV)", "eye_min_mv"),
    ("sampling margin, transistors (mV)", "margin_mv"),
    ("sampling margin, model at the same codes and instants (mV)", "model_margin_mv"),
    ("avdd power (mW)", "avdd_mw"),
    ("dvdd power (mW)", "dvdd_mw"),
    ("energy of the analog blocks with the interpolator and clock buffer (pJ/bit)", "energy_pj_bit"),
    ("interpolator code set in PHASE", "phase_code"),
    ("symbol sampling to its rx_data capture edge (ns)", "pipeline_ns"),
)

# Model figures at each corner, estimates
MODEL_ROWS = (
    ("pulse cursor h0 at the slicer input", "h0"),
    ("peak-distortion eye (mV)", "pda_eye_mv"),
    ("noise at the slicer input, CTLE, DAC and slicer (mV rms)", "noise_mv"),
    ("clock jitter, interpolator, buffer and bench clock (ps rms)", "jitter_ps"),
    ("statistical eye at 1e-12, smallest (mV)", "stat_eye_mv"),
    ("voltage budget of the smallest eye at 1e-12 (mV)", "budget_eye_mv"),
    ("timing margin of the smallest eye at 1e-12 (UI)", "timing_margin_ui"),
    ("reset to PRBS7 lock, worst of five seeds (us)", "lock_us"),
    ("warm restart to lock with the codes kept (us)", "warm_lock_us"),
)

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (met|missed)\b")
SAMPLE_WHERE = re.compile(r"^(\w+) sample (\d+)$")
SWEEP_WHERE = re.compile(r"^(\w+) (\w+)=(\S+)$")
STATISTIC_WHERE = re.compile(r"^(\w+), (\w+) of (\d+) samples$")


class DatasheetError(Exception):
    pass


# Configuration

def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def load_config(root, name):
    """Name, corners and [[spec]] rows of a configuration with everything it includes."""
    config = load_toml(Path(root) / name)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    rows = [dict(row, origin="project") for row in config.get("spec", [])]
    corners = list(config.get("corner", []))
    for include in includes:
        included = load_toml(Path(root) / include)
        origin = "specification" if include.endswith(".limits.toml") else "project"
        rows += [dict(row, origin=origin) for row in included.get("spec", [])]
        corners += included.get("corner", [])
    names = [row.get("name") for row in rows]
    if len(set(names)) != len(names) or None in names:
        raise DatasheetError(f"{name}: rows without a name or named twice")
    corner_names = tuple(corner["name"] for corner in corners)
    if corner_names != CORNERS:
        raise DatasheetError(f"{name}: corners {corner_names}, expected {CORNERS}")
    library = config.get("library", {})
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    if library.get("layout"):
        drawn |= set(library.get("cells", []))
    return {"name": config.get("name", Path(name).stem), "rows": rows, "drawn": sorted(drawn)}


# Run files

def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise DatasheetError(f"no report {path}") from error
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: no checks")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: no spec check")
    if report.get("verdict") is None:
        raise DatasheetError(f"{path}: no verdict")
    return report


def read_values(folder):
    """Every value of the spec check by row, as (where, value, netlist) in file order."""
    path = Path(folder) / "spec" / "values.csv"
    values = {}
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"{path}: header {reader.fieldnames}")
            for line, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError) as error:
                    raise DatasheetError(f"{path}:{line}: value {record['value']!r}") from error
                if not math.isfinite(value) or None in record.values():
                    raise DatasheetError(f"{path}:{line}: garbled line")
                values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    except FileNotFoundError as error:
        raise DatasheetError(f"no values {path}") from error
    return values


def bench_figures(folder, bench, corner):
    """Figures that a bench printed at one corner, from its post log or else its run log."""
    base = Path(folder) / "spec" / bench / corner
    for name in ("post.log", "command.log", "run.log"):
        path = base / name
        if path.is_file():
            break
    else:
        raise DatasheetError(f"no log of bench {bench} at {corner} in {base}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where} printed no figure {name}")
    return figures[name]


# One row

def bench_of(row):
    bench = row["figure"].split(".", 1)[0]
    if bench not in SOURCES:
        raise DatasheetError(f"row {row['name']}: no source is known for bench {bench}")
    return bench


def worst(row, samples):
    """The sample farthest outside the row's limit, or nearest to it."""
    if "max" in row and "min" not in row:
        return max(samples)
    if "min" in row and "max" not in row:
        return min(samples)
    raise DatasheetError(f"row {row['name']}: samples need one limit")


def corner_values(row, entries):
    """Value of the row at each corner it is judged at, and the text that qualifies it."""
    found = {}
    samples = {}
    sweeps = {}
    for where, value, _ in entries:
        sample = SAMPLE_WHERE.match(where)
        statistic = STATISTIC_WHERE.match(where)
        sweep = SWEEP_WHERE.match(where)
        if sweep and sweep.group(1) in CORNERS and "at" in row:
            sweeps.setdefault(sweep.group(1), []).append((sweep.group(2), sweep.group(3), value))
            continue
        if where in CORNERS:
            key, note = where, ""
        elif statistic and statistic.group(1) in CORNERS:
            key, note = statistic.group(1), f"{statistic.group(2)} of {statistic.group(3)} samples"
        elif sample and sample.group(1) in CORNERS:
            samples.setdefault(sample.group(1), []).append(value)
            continue
        else:
            raise DatasheetError(f"row {row['name']}: unknown place {where!r}")
        if key in found:
            raise DatasheetError(f"row {row['name']}: two values at {key}")
        found[key] = (value, note)
    for corner, values in samples.items():
        if corner in found:
            raise DatasheetError(f"row {row['name']}: samples and a value at {corner}")
        found[corner] = (worst(row, values), f"worst of {len(values)} samples")
    for corner, points in sweeps.items():
        if corner in found:
            raise DatasheetError(f"row {row['name']}: a sweep and a value at {corner}")
        found[corner] = (None, sweep_text(row, points))

    if "samples" in row:
        expected = [corner for corner in CORNERS if corner in found] or [CORNERS[0]]
    else:
        expected = row.get("corners", list(CORNERS))
    missing = [corner for corner in expected if corner not in found]
    if missing:
        raise DatasheetError(f"row {row['name']}: no value at {', '.join(missing)}")
    extra = [corner for corner in found if corner not in expected]
    if extra:
        raise DatasheetError(f"row {row['name']}: values at {', '.join(extra)}, where it is not judged")
    return found


def row_status(row, report):
    """met, missed or signoff's own word for a row, from the report."""
    spec = report["checks"]["spec"]
    if row.get("stretch"):
        for note in spec.get("notes", []):
            match = STRETCH_NOTE.match(note)
            if match and match.group(1) == row["name"]:
                return f"{match.group(2)}, stretch"
        raise DatasheetError(f"the report has no note on stretch row {row['name']}")
    for item in spec["items"]:
        if item.get("name") == row["name"]:
            status = item.get("status")
            return {"pass": "met", "fail": "missed"}.get(status, status)
    raise DatasheetError(f"the report has no item for row {row['name']}")


def format_number(value, unit=""):
    if value == int(value) and (value == 0 or unit in COUNT_UNITS or abs(value) >= 100):
        return f"{int(value)}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def format_limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"≥ {row['min']:g}"
    elif "max" in row:
        text = f"≤ {row['max']:g}"
    else:
        raise DatasheetError(f"row {row['name']} has no limit")
    if unit:
        text += f" {unit}"
    corners = row.get("corners")
    if corners and list(corners) != list(CORNERS) and bench_of(row) not in CORNERLESS:
        text += f" at {', '.join(corners)}"
    return text


def source_of(bench, drawn):
    """The From text of a bench's rows in a configuration whose drawn cells are DRAWN."""
    source = SOURCES[bench]
    if bench == "divider":
        return f"{source}, {'extracted' if 'cml_div' in drawn else 'schematic'}"
    if bench in DRAWN_BENCHES and drawn:
        return f"{source}, {' and '.join(drawn)} extracted"
    return source


def sweep_text(row, points):
    """The values of a row swept by its at key, in the sweep's order, with the swept name and points."""
    names = {name for name, _, _ in points}
    swept = {name: [str(point) for point in row["at"].get(name, [])] for name in names}
    if len(names) != 1 or sorted(point for _, point, _ in points) != sorted(next(iter(swept.values()))):
        raise DatasheetError(f"row {row['name']}: the sweep's points {[(n, p) for n, p, _ in points]} are not "
                             f"those of its at key {row['at']}")
    name = names.pop()
    ordered = sorted(points, key=lambda point: swept[name].index(point[1]))
    unit = row.get("unit", "")
    values = ", ".join(format_number(value, unit) for _, _, value in ordered)
    return f"{values} at {name} {', '.join(point for _, point, _ in ordered)}"


def row_line(row, report, values, drawn=()):
    bench = bench_of(row)
    source = source_of(bench, drawn)
    entries = values.get(row["name"])
    if not entries:
        raise DatasheetError(f"row {row['name']}: no value in the run")
    seen = {netlist for _, _, netlist in entries}
    if not seen <= NETLISTS or (source.endswith("schematic") and "layout" in seen):
        raise DatasheetError(f"row {row['name']}: netlist {', '.join(sorted(seen))} where {source} is claimed")
    found = corner_values(row, entries)
    cells = []
    for corner in CORNERS:
        if corner in found:
            value, note = found[corner]
            if value is None:
                cells.append(note)
            else:
                cells.append(format_number(value, row.get("unit", "")) + (f" ({note})" if note else ""))
        else:
            cells.append("")
    return [row["name"], row.get("about", ""), format_limit(row), *cells, source, row_status(row, report)]


# Tables

def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for line in [header, *lines]:
        if len(line) != len(header):
            raise DatasheetError(f"table line {line} has {len(line)} cells, not {len(header)}")
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell != "" else "     -" for cell in line[1:]]
    return out


def characteristics(config, report, values):
    """A table of the specification's rows, then one of the project's own rows if it has any."""
    header = ["Row", "What it holds", "Limit", "tt", "ss", "ff", "From", "Status"]
    out = []
    for origin, title in (("specification", "rows of the specification"), ("project", "project rows")):
        lines = [row_line(row, report, values, config["drawn"]) for row in config["rows"] if row["origin"] == origin]
        if lines:
            out += [f"**{config['name']}, {title}**", ""]
            out += list_table(header, lines, (10, 34, 10, 8, 8, 8, 12, 8)) + [""]
    return out


def flow_table(folder):
    figures = bench_figures(folder, "flow", CORNERS[0])
    where = "the flow bench"
    lines = [[label, format_number(figure(figures, slow, where)), format_number(figure(figures, fast, where))]
             for label, slow, fast in FLOW_ROWS]
    lines += [[label, format_number(figure(figures, name, where)), ""] for label, name in FLOW_TOTALS]
    return list_table(["Figure", "slow view (ss_100C_1v60)", "fast view (ff_n40C_1v95)"], lines, (50, 25, 25))


def corner_table(folder, bench, rows, title):
    """One line a figure that a bench printed, with its value at every corner."""
    per_corner = {corner: bench_figures(folder, bench, corner) for corner in CORNERS}
    lines = []
    for label, name in rows:
        lines.append([label] + [format_number(figure(per_corner[corner], name, f"the {bench} bench at {corner}"))
                                for corner in CORNERS])
    return list_table([title, *CORNERS], lines, (55, 15, 15, 15))


def markdown_table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for line in lines:
        if len(line) != len(header):
            raise DatasheetError(f"table line {line} has {len(line)} cells, not {len(header)}")
        out.append("| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |")
    return out


def results(configs, reports, folders):
    """The README's table: every row of the specification, without its description."""
    lines = []
    for config in configs:
        report = reports[config["name"]]
        values = read_values(folders[config["name"]])
        for row in config["rows"]:
            if row["origin"] == "specification":
                name, about, limit, tt, ss, ff, source, status = row_line(row, report, values, config["drawn"])
                lines.append([f"{config['name']}: {name}", limit, tt, ss, ff, source, status])
    return markdown_table(["Row", "Limit", "tt", "ss", "ff", "From", "Status"], lines)


def run_name(root):
    """The commit of a clean checkout, which names the run."""
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"{root} is not a git checkout: {error}") from error
    if dirty:
        raise DatasheetError(f"{root} has changes that are not committed, so no commit names its run")
    return commit


def blocks(root):
    """Every generated block of the datasheet, from the run in the checkout ROOT."""
    root = Path(root)
    commit = run_name(root)
    configs = [load_config(root, name) for name in CONFIGS]
    folders = {config["name"]: root / "build" / "signoff" / config["name"] for config in configs}
    reports = {name: read_report(folder) for name, folder in folders.items()}
    verdicts = ", ".join(f"{name} SIGNOFF {report['verdict']}" for name, report in reports.items())
    generated = (f"Generated by tools/datasheet.py from the sign-off reports of the CI run of commit {commit} "
                 f"({verdicts}).")

    table = []
    for config in configs:
        folder = folders[config["name"]]
        table += characteristics(config, reports[config["name"]], read_values(folder))
    giera = folders["giera"]
    readme = [generated, ""] + results(configs, reports, folders)
    return {
        "readme:results": readme,
        "run": [generated],
        "characteristics": [generated, ""] + table[:-1],
        "flow": [generated, ""] + flow_table(giera),
        "powerup": [generated, ""] + corner_table(giera, "powerup", POWERUP_ROWS, "Powerup bench, schematic"),
        "lane": [generated, ""] + corner_table(giera, "lane", LANE_ROWS, "Lane bench, transistors"),
        "model": [generated, ""] + corner_table(giera, "model", MODEL_ROWS, "Model bench, estimates"),
    }


def fill(text, generated, begin_mark=BEGIN, end_mark=END):
    """The text with each generated block replaced; every block must appear exactly once."""
    for name, lines in generated.items():
        begin, end = begin_mark.format(name), end_mark.format(name)
        if text.count(begin) != 1 or text.count(end) != 1:
            raise DatasheetError(f"the datasheet needs one '{begin}' and one '{end}'")
        head, rest = text.split(begin, 1)
        _, tail = rest.split(end, 1)
        text = head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from one sign-off run")
    parser.add_argument("run", help="clean checkout whose build/signoff holds the run's reports")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args(argv)
    sheet, readme = Path(args.datasheet), Path(args.readme)
    try:
        print(f"datasheet: reading the run in {args.run}", flush=True)
        generated = blocks(args.run)
        readme_blocks = {key.split(":", 1)[1]: lines for key, lines in generated.items() if key.startswith("readme:")}
        sheet_blocks = {key: lines for key, lines in generated.items() if not key.startswith("readme:")}
        sheet_text = fill(sheet.read_text(), sheet_blocks)
        readme_text = fill(readme.read_text(), readme_blocks, README_BEGIN, README_END)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    sheet.write_text(sheet_text)
    readme.write_text(readme_text)
    print(f"datasheet: wrote {sheet} and the results of {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
