"""Training trace and margin scan file tests"""

import dataclasses
import struct
from pathlib import Path

import pytest

from model.afe import AfeParams
from tb import harness, trace, trace_csv, trace_plots

CASES = Path(__file__).resolve().parent / "cases"
TRACE = CASES / "trace_short.csv"
SCAN = CASES / "margin_scan_tt.csv"
AFE_TT = CASES / "afe_tt.json"
TRAINED = [40, 72, 88, 33, 64, 89]
TRAINED_PHASE = 84


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", data[16:24])


def edited(tmp_path, source, name, change):
    """A copy of a case file with its lines passed through change."""
    lines = source.read_text().splitlines()
    path = tmp_path / name
    path.write_text("".join(line + "\n" for line in change(lines)))
    return path


def replace_line(index, text):
    return lambda lines: lines[:index] + [text] + lines[index + 1:]


# Known files

def test_trace_case_reads_as_expected():
    print("read the eight-cycle trace case")
    header, rows = trace_csv.read_trace(TRACE)
    assert header["corner"] == "tt" and header["seed"] == 101 and header["params"] == "tests/cases/afe_tt.json"
    assert header["offsets_mv"] == [-23.70, -61.04, 18.10, 22.33, -9.29, 11.02]
    assert header["noise_mv"] == 2.0
    assert [row["cycle"] for row in rows] == list(range(1, 9))
    assert [row["state"] for row in rows] == ["SETTLE", "OFFSET", "PHASE", "PHASE", "THRESH", "CENTRE", "LOCK",
                                              "LOCKED"]
    assert [row["phase"] for row in rows] == [0, 0, 8, 83, 83, 60, 84, 84]
    assert rows[1]["codes"] == [0, 96, 127, 0, 96, 127]
    assert rows[-1]["codes"] == TRAINED
    assert trace_csv.lock_cycle(rows) == 8


def test_states_are_the_harness_states():
    print("trace states are the STATUS states of the harness, in STATUS order")
    assert trace_csv.STATES == harness.STATES
    assert trace_csv.STATES == tuple(harness.STATE_CODES[code] for code in sorted(harness.STATE_CODES))
    assert {"PHASE", "CENTRE"} <= set(trace_csv.STATES)


def test_state_spans_follow_the_case():
    print("split the trace case into runs of one state")
    _, rows = trace_csv.read_trace(TRACE)
    assert trace_csv.state_spans(rows) == [("SETTLE", 1, 1), ("OFFSET", 2, 2), ("PHASE", 3, 4), ("THRESH", 5, 5),
                                           ("CENTRE", 6, 6), ("LOCK", 7, 7), ("LOCKED", 8, 8)]
    assert trace_csv.state_spans([]) == []


def test_scan_case_reads_as_expected():
    print("read the margin scan case, six slicers and the phase")
    _, rows = trace_csv.read_scan(SCAN)
    assert [row["slicer"] for row in rows] == list(trace_csv.SLICER_NAMES) + ["phase"]
    assert rows[0] == {"slicer": "e_lo", "trained": 40, "scan_low": 29, "scan_high": 51, "model_low": 29,
                       "model_high": 52}
    assert rows[5] == {"slicer": "o_hi", "trained": 89, "scan_low": 77, "scan_high": 101, "model_low": 77,
                       "model_high": 101}
    assert rows[6] == {"slicer": "phase", "trained": TRAINED_PHASE, "scan_low": 62, "scan_high": 105,
                       "model_low": 62, "model_high": 105}
    assert [row["trained"] for row in rows[:6]] == TRAINED


def test_phase_scan_reach_is_the_sequencers():
    print("the phase scan's reach is the sequencer's PHASE_SCAN_REACH")
    text = (Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv").read_text()
    assert f"PHASE_SCAN_REACH = 7'd{trace_csv.PHASE_SCAN_REACH};" in text


def test_codes_count_about_the_trained_code_across_the_wrap():
    print("count codes below and above a trained code, modulo 128")
    assert (trace_csv.below(62, 84), trace_csv.above(105, 84)) == (22, 21)
    assert (trace_csv.below(120, 5), trace_csv.above(40, 5)) == (13, 35)
    assert (trace_csv.below(5, 120), trace_csv.above(3, 120)) == (115, 11)
    assert (trace_csv.below(84, 84), trace_csv.above(84, 84)) == (0, 0)


def test_no_lock_reads_as_none(tmp_path):
    print("a trace that never reaches LOCKED has no lock cycle")
    path = edited(tmp_path, TRACE, "trace.csv", lambda lines: lines[:-1])
    assert trace_csv.lock_cycle(trace_csv.read_trace(path)[1]) is None


def test_written_files_read_back(tmp_path):
    print("write both files and read them back")
    offsets = [0.001, -0.002, 0.003, -0.004, 0.005, -0.0065]
    header = trace_csv.header_line("tb/trace.py (a test)", "some dir/afe.json", "ss", 7, offsets, 0.002)
    rows = [(1, "SETTLE", 0, [64] * 6), (2, "CENTRE", 127, [1, 2, 3, 4, 5, 6]), (3, "LOCKED", 5, [1, 2, 3, 4, 5, 6])]
    trace_csv.write_trace(tmp_path / "trace.csv", header, rows)
    scans = [(c, c - 10, c + 11, c - 9, c + 12) for c in (20, 64, 100, 21, 65, 101)] + [(5, 120, 40, 100, 60)]
    trace_csv.write_scan(tmp_path / "scan.csv", header, scans)
    with pytest.raises(ValueError):
        trace_csv.write_scan(tmp_path / "short.csv", header, scans[:6])

    read_header, read_rows = trace_csv.read_trace(tmp_path / "trace.csv")
    assert read_header == {"generator": "tb/trace.py (a test)", "params": "some dir/afe.json", "corner": "ss",
                           "seed": 7, "offsets_mv": [1.0, -2.0, 3.0, -4.0, 5.0, -6.5], "noise_mv": 2.0}
    assert [(r["cycle"], r["state"], r["phase"], r["codes"]) for r in read_rows] == rows
    _, read_scans = trace_csv.read_scan(tmp_path / "scan.csv")
    assert [tuple(r[k] for k in trace_csv.SCAN_COLUMNS[1:]) for r in read_scans] == scans


# Plots

def test_plots_are_drawn_from_the_cases(tmp_path):
    print("draw the three plots from the case files")
    paths = trace_plots.plot(TRACE, SCAN, tmp_path / "img", AFE_TT)
    assert [p.name for p in paths] == ["training_trace.png", "margin_scan.png", "timing_scan.png"]
    for path, size in zip(paths, ((700, 550), (700, 400), (700, 280))):
        assert 1000 < path.stat().st_size < 200_000
        assert png_size(path) == size


def test_model_opening_follows_the_header_offsets():
    print("open the model about the trained code with the case header's offsets")
    header, _ = trace_csv.read_trace(TRACE)
    params = AfeParams.from_json(AFE_TT)
    assert trace_plots.model_opening(header, params, TRAINED, TRAINED_PHASE) == (62, 105)
    no_offsets = dict(header, offsets_mv=[0.0] * 6)
    assert trace_plots.model_opening(no_offsets, params, TRAINED, TRAINED_PHASE) != (62, 105)


@pytest.mark.parametrize("phase", [
    {"trained": 5, "scan_low": 120, "scan_high": 40, "model_low": 100, "model_high": 60},
    {"trained": 125, "scan_low": 100, "scan_high": 10, "model_low": 55, "model_high": 47},
    {"trained": 0, "scan_low": 65, "scan_high": 63, "model_low": 64, "model_high": 62},
], ids=("wrap below", "wrap above, model past the plot", "whole reach"))
def test_a_wrapped_phase_scan_is_plotted(tmp_path, phase):
    print(f"write, read and plot a phase scan about code {phase['trained']} that wraps past code 127")
    header = trace_csv.read_trace(TRACE)[0]
    line = TRACE.read_text().splitlines()[0]
    rows = [(c, c - 10, c + 11, c - 9, c + 12) for c in TRAINED] + [tuple(phase.values())]
    trace_csv.write_scan(tmp_path / "scan.csv", line, rows)
    read = trace_csv.read_scan(tmp_path / "scan.csv")[1][-1]
    assert read == {"slicer": "phase"} | phase
    path = tmp_path / "timing_scan.png"
    trace_plots.plot_timing(header, read, path)
    assert 1000 < path.stat().st_size < 80_000
    assert png_size(path) == (700, 280)


def long_trace(locked=True):
    """A trace shaped like a tt training: coarse steps, two bisections and the move to the centre, then the
    CENTRE search around the chosen code."""
    rows = []
    phase = 0

    def hold(state, cycles, codes):
        for _ in range(cycles):
            rows.append((len(rows) + 1, state, phase, codes))

    def walk(state, targets, cycles, codes):
        nonlocal phase
        for target in targets:
            for _ in range(cycles):
                phase += (target > phase) - (target < phase)
                rows.append((len(rows) + 1, state, phase, codes))

    # Follow the states of a tt run
    hold("SETTLE", 66, [64] * 6)
    hold("OFFSET", 380, [0, 72, 61, 0, 64, 61])
    walk("PHASE", [*range(8, 65, 8), 60, 58, 59, 83, 106, 98, 83], 40, [66, 72, 60, 60, 64, 61])
    hold("THRESH", 590, TRAINED)
    walk("CENTRE", (64, 60, 105, 84), 92, TRAINED)
    if locked:
        hold("LOCK", 16, TRAINED)
        hold("LOCKED", 1, TRAINED)
    else:
        hold("FAILED", 1, TRAINED)
    return rows


@pytest.mark.parametrize("locked", (True, False), ids=("locked", "failed"))
def test_a_long_trace_is_plotted(tmp_path, locked):
    print(f"write and plot a tt-length trace that ends {'locked' if locked else 'in FAILED'}")
    header = trace_csv.read_trace(TRACE)[0]
    line = TRACE.read_text().splitlines()[0]
    rows = long_trace(locked)
    assert len(rows) > 2000
    trace_csv.write_trace(tmp_path / "trace.csv", line, rows)
    read_header, read_rows = trace_csv.read_trace(tmp_path / "trace.csv")
    assert read_header == header and len(read_rows) == len(rows)
    assert trace_csv.lock_cycle(read_rows) == (len(rows) if locked else None)
    assert [span[0] for span in trace_csv.state_spans(read_rows)][2:5] == ["PHASE", "THRESH", "CENTRE"]
    path = tmp_path / "training_trace.png"
    trace_plots.plot_trace(read_header, read_rows, path)
    assert 1000 < path.stat().st_size < 200_000
    assert png_size(path) == (700, 550)


def test_plot_main_reads_the_parameters_named_in_the_files(tmp_path):
    print("draw the plots with the parameter file the header names")
    assert trace_plots.main([str(TRACE), str(SCAN), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "margin_scan.png").stat().st_size > 1000
    assert (tmp_path / "timing_scan.png").stat().st_size > 1000


def test_dac_axis_follows_the_table():
    print("convert codes to DAC millivolts from the tt table and back")
    to_mv, to_code = trace_plots.dac_axis(AfeParams.from_json(AFE_TT))
    assert to_mv([0, 16, 64, 127]) == pytest.approx([-434.21, -324.877, 3.200678, 434.2098])
    assert to_mv([8])[0] == pytest.approx((-434.21 - 324.877) / 2)
    assert to_mv([-16])[0] == pytest.approx(-434.21 - 109.333)
    assert to_code(to_mv([3.5, 40.0, 126.0, 140.0])) == pytest.approx([3.5, 40.0, 126.0, 140.0])


def test_mismatched_files_fail(tmp_path):
    print("refuse a scan from another run, with other trained codes or another model opening, and parameters of "
          "another corner")
    other_run = edited(tmp_path, SCAN, "other.csv", lambda lines: [lines[0].replace("seed=101", "seed=102")]
                       + lines[1:])
    other_codes = edited(tmp_path, SCAN, "codes.csv", replace_line(2, "e_lo,41,29,51,29,52"))
    other_phase = edited(tmp_path, SCAN, "phase.csv", replace_line(8, "phase,83,62,105,62,105"))
    other_model = edited(tmp_path, SCAN, "model.csv", replace_line(8, "phase,84,62,105,62,104"))
    for path in (other_run, other_codes, other_phase, other_model):
        with pytest.raises(ValueError):
            trace_plots.load(TRACE, path, AFE_TT)
        assert trace_plots.main([str(TRACE), str(path), "--params", str(AFE_TT), "--out", str(tmp_path / "img")]) == 1
    with pytest.raises(ValueError):
        trace_plots.load(TRACE, SCAN, CASES / "afe_ss.json")
    assert not (tmp_path / "img").exists()


def test_parameters_without_a_phase_table_fail(tmp_path):
    print("refuse parameters that cannot open the model over the codes")
    flat = dataclasses.replace(AfeParams.from_json(AFE_TT), phase=None)
    with pytest.raises(ValueError, match="phase table"):
        trace_plots.load(TRACE, SCAN, flat)


# Bad files

def without_field(index):
    """Drop one field from the column line and every row."""
    def change(lines):
        return [lines[0]] + [",".join(field for i, field in enumerate(line.split(",")) if i != index)
                             for line in lines[1:]]
    return change


TRACE_DEFECTS = {
    "code not a number": replace_line(4, "3,PHASE,8,66,x,60,60,64,61"),
    "code out of range": replace_line(4, "3,PHASE,8,66,128,60,60,64,61"),
    "extra field": replace_line(4, "3,PHASE,8,66,72,60,60,64,61,5"),
    "short line": replace_line(4, "3,PHASE,8,66"),
    "unknown state": replace_line(4, "3,PHASEE,8,66,72,60,60,64,61"),
    "state spelt CENTER": replace_line(7, "6,CENTER,60,40,72,88,33,64,89"),
    "state in lower case": replace_line(4, "3,phase,8,66,72,60,60,64,61"),
    "cycle skipped": replace_line(4, "4,PHASE,8,66,72,60,60,64,61"),
    "phase not a number": replace_line(4, "3,PHASE,8.5,66,72,60,60,64,61"),
    "phase empty": replace_line(4, "3,PHASE,,66,72,60,60,64,61"),
    "phase out of range": replace_line(4, "3,PHASE,128,66,72,60,60,64,61"),
    "phase negative": replace_line(4, "3,PHASE,-1,66,72,60,60,64,61"),
    "phase column missing": without_field(2),
    "phase column renamed": replace_line(1, "cycle,state,pi_code,code0,code1,code2,code3,code4,code5"),
    "phase column moved": lambda lines: [lines[0]] + [",".join(f[:2] + f[3:] + f[2:3]) for f in
                                                      (line.split(",") for line in lines[1:])],
    "missing column": lambda lines: [lines[0]] + [",".join(line.split(",")[:-1]) for line in lines[1:]],
    "no header": lambda lines: lines[1:],
    "header without seed": lambda lines: [lines[0].replace(" seed=101", "")] + lines[1:],
    "header with a bad offset": lambda lines: [lines[0].replace("offsets_mv=-23.70", "offsets_mv=nan")]
    + lines[1:],
    "column line only": lambda lines: lines[:2],
    "empty": lambda lines: [],
}

SCAN_DEFECTS = {
    "code not a number": replace_line(3, "e_mid,72,61,8.4,60,84"),
    "reversed range": replace_line(3, "e_mid,72,84,61,60,84"),
    "slicers swapped": lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:],
    "slicer missing": lambda lines: lines[:-1],
    "missing column": lambda lines: [lines[0]] + [",".join(line.split(",")[:-1]) for line in lines[1:]],
    "garbled header": lambda lines: ["# generator='unclosed"] + lines[1:],
    "empty": lambda lines: [],
    "phase row missing": lambda lines: lines[:-1],
    "phase row first": lambda lines: lines[:2] + lines[-1:] + lines[2:-1],
    "phase row renamed": replace_line(8, "pi,84,62,105,62,105"),
    "phase row twice": lambda lines: lines + lines[-1:],
    "phase code above 127": replace_line(8, "phase,84,62,128,62,105"),
    "phase code negative": replace_line(8, "phase,84,-1,105,62,105"),
    "phase code garbled": replace_line(8, "phase,84,62,1O5,62,105"),
    "phase code empty": replace_line(8, "phase,84,62,,62,105"),
    "phase trained code above 127": replace_line(8, "phase,130,62,105,62,105"),
    "phase row short": replace_line(8, "phase,84,62,105"),
    "phase scan not through the trained code": replace_line(8, "phase,84,90,105,62,105"),
    "phase scan past its reach": replace_line(8, "phase,84,20,105,20,105"),
    "phase model not through the trained code": replace_line(8, "phase,84,62,105,86,83"),
}


@pytest.mark.parametrize("defect", TRACE_DEFECTS)
def test_a_bad_trace_fails(tmp_path, defect):
    print(f"refuse a trace with {defect}")
    path = edited(tmp_path, TRACE, "trace.csv", TRACE_DEFECTS[defect])
    with pytest.raises(ValueError):
        trace_csv.read_trace(path)
    assert trace_plots.main([str(path), str(SCAN), "--params", str(AFE_TT), "--out", str(tmp_path / "img")]) == 1
    assert not (tmp_path / "img").exists()


@pytest.mark.parametrize("defect", SCAN_DEFECTS)
def test_a_bad_scan_fails(tmp_path, defect):
    print(f"refuse a margin scan with {defect}")
    path = edited(tmp_path, SCAN, "scan.csv", SCAN_DEFECTS[defect])
    with pytest.raises(ValueError):
        trace_csv.read_scan(path)
    assert trace_plots.main([str(TRACE), str(path), "--params", str(AFE_TT), "--out", str(tmp_path / "img")]) == 1
    assert not (tmp_path / "img").exists()


def test_missing_files_fail(tmp_path):
    print("refuse files that are not there")
    with pytest.raises(ValueError):
        trace_csv.read_trace(tmp_path / "trace.csv")
    with pytest.raises(ValueError):
        trace_csv.read_scan(tmp_path / "margin_scan.csv")
    assert trace_plots.main([str(tmp_path / "trace.csv"), str(SCAN), "--out", str(tmp_path / "img")]) == 1
    assert not (tmp_path / "img").exists()


def test_runner_refuses_a_missing_parameter_file(tmp_path):
    print("the runner exits non-zero before any simulation when the parameters are missing")
    assert trace.main([str(tmp_path / "afe.json"), "--out", str(tmp_path / "run")]) == 1
    assert not (tmp_path / "run").exists()
