"""Training trace and margin scan files"""

import csv
import math
import shlex
from pathlib import Path

from tb.harness import PHASE_CODES, STATES

SLICER_NAMES = ("e_lo", "e_mid", "e_hi", "o_lo", "o_mid", "o_hi")
PHASE_ROW = "phase"
SCAN_NAMES = SLICER_NAMES + (PHASE_ROW,)
CODES = 128

# The sequencer's PHASE_SCAN_REACH: the phase scan stops this many codes either side of the trained code
PHASE_SCAN_REACH = 63
TRACE_COLUMNS = ("cycle", "state", "phase") + tuple(f"code{i}" for i in range(len(SLICER_NAMES)))
SCAN_COLUMNS = ("slicer", "trained", "scan_low", "scan_high", "model_low", "model_high")
HEADER_KEYS = ("generator", "params", "corner", "seed", "offsets_mv", "noise_mv")


class TraceFileError(ValueError):
    pass


def header_line(generator, params, corner, seed, offsets_v, noise_v):
    """The first line of both files: what wrote it, from which parameters, seed, offsets and noise."""
    if len(offsets_v) != len(SLICER_NAMES):
        raise ValueError(f"need {len(SLICER_NAMES)} offsets, got {len(offsets_v)}")
    fields = {"generator": generator, "params": str(params), "corner": corner, "seed": str(seed),
              "offsets_mv": ",".join(f"{v * 1e3:.2f}" for v in offsets_v), "noise_mv": f"{noise_v * 1e3:.3f}"}
    return "# " + " ".join(f"{key}={shlex.quote(value)}" for key, value in fields.items())


def parse_header(line, path):
    if not line.startswith("# "):
        raise TraceFileError(f"{path}: first line is not a '# ' header: {line.strip()!r}")
    try:
        tokens = shlex.split(line[2:])
    except ValueError as error:
        raise TraceFileError(f"{path}: garbled header: {error}") from error
    fields = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or key not in HEADER_KEYS or key in fields:
            raise TraceFileError(f"{path}: bad header field {token!r}")
        fields[key] = value
    missing = [key for key in HEADER_KEYS if key not in fields]
    if missing:
        raise TraceFileError(f"{path}: header lacks {', '.join(missing)}")

    # Seed, offsets and noise as numbers
    try:
        fields["seed"] = int(fields["seed"])
        fields["offsets_mv"] = [float(v) for v in fields["offsets_mv"].split(",")]
        fields["noise_mv"] = float(fields["noise_mv"])
    except ValueError as error:
        raise TraceFileError(f"{path}: garbled header value: {error}") from error
    numbers = fields["offsets_mv"] + [fields["noise_mv"]]
    if len(fields["offsets_mv"]) != len(SLICER_NAMES) or not all(math.isfinite(v) for v in numbers):
        raise TraceFileError(f"{path}: header needs {len(SLICER_NAMES)} finite offsets and a finite noise")
    return fields


def write_trace(path, header, rows):
    """rows of (cycle, state, interpolator code, six DAC codes)."""
    with open(path, "w", newline="") as stream:
        stream.write(header + "\n")
        writer = csv.writer(stream)
        writer.writerow(TRACE_COLUMNS)
        for cycle, state, phase, codes in rows:
            writer.writerow([cycle, state, phase, *codes])


def write_scan(path, header, rows):
    """rows of (trained, scan_low, scan_high, model_low, model_high), one a slicer in slicer order and the phase
    scan's last, its codes interpolator codes."""
    if len(rows) != len(SCAN_NAMES):
        raise ValueError(f"need {len(SCAN_NAMES)} scan rows ({', '.join(SCAN_NAMES)}), got {len(rows)}")
    with open(path, "w", newline="") as stream:
        stream.write(header + "\n")
        writer = csv.writer(stream)
        writer.writerow(SCAN_COLUMNS)
        for name, row in zip(SCAN_NAMES, rows):
            writer.writerow([name, *row])


def _read(path, columns):
    path = Path(path)
    if not path.is_file():
        raise TraceFileError(f"{path}: no such file; run make traces first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise TraceFileError(f"{path}: empty file")
    header = parse_header(lines[0], path)
    if len(lines) < 2:
        raise TraceFileError(f"{path}: no column line")
    table = list(csv.reader(lines[1:]))
    if tuple(table[0]) != columns:
        raise TraceFileError(f"{path}: columns {table[0]} instead of {list(columns)}")
    rows = table[1:]
    if not rows:
        raise TraceFileError(f"{path}: no data rows")
    for number, row in enumerate(rows, start=3):
        if len(row) != len(columns):
            raise TraceFileError(f"{path}:{number}: {len(row)} fields instead of {len(columns)}")
    return header, rows


def _code(text, path, number, name, codes=CODES):
    try:
        value = int(text)
    except ValueError:
        raise TraceFileError(f"{path}:{number}: {name} {text!r} is not an integer") from None
    if not 0 <= value < codes:
        raise TraceFileError(f"{path}:{number}: {name} {value} outside 0..{codes - 1}")
    return value


def read_trace(path):
    """Header fields and the rows as dicts (cycle, state, phase, codes), cycles rising by one."""
    header, table = _read(path, TRACE_COLUMNS)
    rows = []
    for number, row in enumerate(table, start=3):
        try:
            cycle = int(row[0])
        except ValueError:
            raise TraceFileError(f"{path}:{number}: cycle {row[0]!r} is not an integer") from None
        if rows and cycle != rows[-1]["cycle"] + 1:
            raise TraceFileError(f"{path}:{number}: cycle {cycle} does not follow {rows[-1]['cycle']}")
        if row[1] not in STATES:
            raise TraceFileError(f"{path}:{number}: unknown state {row[1]!r}")
        phase = _code(row[2], path, number, "phase", PHASE_CODES)
        codes = [_code(text, path, number, f"code{i}") for i, text in enumerate(row[3:])]
        rows.append({"cycle": cycle, "state": row[1], "phase": phase, "codes": codes})
    return header, rows


def below(code, trained):
    """Codes from CODE up to TRAINED, modulo 128."""
    return (trained - code) % PHASE_CODES


def above(code, trained):
    """Codes from TRAINED up to CODE, modulo 128."""
    return (code - trained) % PHASE_CODES


def _check_slicer_row(values, path, number):
    for side in ("scan", "model"):
        if values[f"{side}_low"] > values[f"{side}_high"]:
            raise TraceFileError(f"{path}:{number}: {side} range {values[f'{side}_low']}..{values[f'{side}_high']} "
                                 "is reversed")


def _check_phase_row(values, path, number):
    """A phase range may wrap, but it must run up from its low code through the trained code to its high code, and
    the scan's no further than its reach."""
    trained = values["trained"]
    for side in ("scan", "model"):
        low, high = values[f"{side}_low"], values[f"{side}_high"]
        if below(low, trained) + above(high, trained) >= PHASE_CODES:
            raise TraceFileError(f"{path}:{number}: phase {side} range {low}..{high} does not hold the trained "
                                 f"code {trained}")
    low, high = values["scan_low"], values["scan_high"]
    if max(below(low, trained), above(high, trained)) > PHASE_SCAN_REACH:
        raise TraceFileError(f"{path}:{number}: phase scan range {low}..{high} reaches beyond the trained code "
                             f"{trained} +-{PHASE_SCAN_REACH}")


def read_scan(path):
    """Header fields and one row a slicer as a dict of the scan columns, in slicer order, then the phase scan's
    row, whose range may wrap past code 127."""
    header, table = _read(path, SCAN_COLUMNS)
    names = [row[0] for row in table]
    if names != list(SCAN_NAMES):
        raise TraceFileError(f"{path}: rows {names} instead of {list(SCAN_NAMES)}")
    rows = []
    for number, row in enumerate(table, start=3):
        values = {name: _code(text, path, number, name) for name, text in zip(SCAN_COLUMNS[1:], row[1:])}
        if row[0] == PHASE_ROW:
            _check_phase_row(values, path, number)
        else:
            _check_slicer_row(values, path, number)
        rows.append({"slicer": row[0]} | values)
    return header, rows


def lock_cycle(rows):
    """The first cycle that reads LOCKED, or None."""
    return next((row["cycle"] for row in rows if row["state"] == "LOCKED"), None)


def state_spans(rows):
    """(state, first cycle, last cycle) of every run of one state, in trace order."""
    spans = []
    for row in rows:
        if spans and spans[-1][0] == row["state"]:
            spans[-1][2] = row["cycle"]
        else:
            spans.append([row["state"], row["cycle"], row["cycle"]])
    return [tuple(span) for span in spans]
