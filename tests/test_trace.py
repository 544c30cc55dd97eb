"""Training trace and margin scan file tests"""

import struct
from pathlib import Path

import pytest

from model.afe import AfeParams
from tb import trace, trace_csv, trace_plots

CASES = Path(__file__).resolve().parent / "cases"
TRACE = CASES / "trace_short.csv"
SCAN = CASES / "margin_scan_tt.csv"
AFE_TT = CASES / "afe_tt.json"
TRAINED = [40, 72, 88, 33, 64, 89]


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
    assert [row["state"] for row in rows] == ["SETTLE"] * 2 + ["OFFSET"] * 2 + ["THRESH"] * 2 + ["LOCK", "LOCKED"]
    assert rows[2]["codes"] == [0, 96, 127, 0, 96, 127]
    assert rows[-1]["codes"] == TRAINED
    assert trace_csv.lock_cycle(rows) == 8


def test_scan_case_reads_as_expected():
    print("read the margin scan case")
    _, rows = trace_csv.read_scan(SCAN)
    assert [row["slicer"] for row in rows] == list(trace_csv.SLICER_NAMES)
    assert rows[0] == {"slicer": "e_lo", "trained": 40, "scan_low": 29, "scan_high": 51, "model_low": 29,
                       "model_high": 52}
    assert rows[5] == {"slicer": "o_hi", "trained": 89, "scan_low": 77, "scan_high": 100, "model_low": 77,
                       "model_high": 101}
    assert [row["trained"] for row in rows] == TRAINED


def test_no_lock_reads_as_none(tmp_path):
    print("a trace that never reaches LOCKED has no lock cycle")
    path = edited(tmp_path, TRACE, "trace.csv", lambda lines: lines[:-1])
    assert trace_csv.lock_cycle(trace_csv.read_trace(path)[1]) is None


def test_written_files_read_back(tmp_path):
    print("write both files and read them back")
    offsets = [0.001, -0.002, 0.003, -0.004, 0.005, -0.0065]
    header = trace_csv.header_line("tb/trace.py (a test)", "some dir/afe.json", "ss", 7, offsets, 0.002)
    rows = [(1, "SETTLE", [64] * 6), (2, "LOCK", [1, 2, 3, 4, 5, 6]), (3, "LOCKED", [1, 2, 3, 4, 5, 6])]
    trace_csv.write_trace(tmp_path / "trace.csv", header, rows)
    scans = [(c, c - 10, c + 11, c - 9, c + 12) for c in (20, 64, 100, 21, 65, 101)]
    trace_csv.write_scan(tmp_path / "scan.csv", header, scans)

    read_header, read_rows = trace_csv.read_trace(tmp_path / "trace.csv")
    assert read_header == {"generator": "tb/trace.py (a test)", "params": "some dir/afe.json", "corner": "ss",
                           "seed": 7, "offsets_mv": [1.0, -2.0, 3.0, -4.0, 5.0, -6.5], "noise_mv": 2.0}
    assert [(r["cycle"], r["state"], r["codes"]) for r in read_rows] == rows
    _, read_scans = trace_csv.read_scan(tmp_path / "scan.csv")
    assert [tuple(r[k] for k in trace_csv.SCAN_COLUMNS[1:]) for r in read_scans] == scans


# Plots

def test_plots_are_drawn_from_the_cases(tmp_path):
    print("draw both plots from the case files")
    paths = trace_plots.plot(TRACE, SCAN, tmp_path / "img", AFE_TT)
    assert [p.name for p in paths] == ["training_trace.png", "margin_scan.png"]
    for path in paths:
        assert path.stat().st_size > 1000
        assert png_size(path) == (700, 400)


def test_plot_main_reads_the_parameters_named_in_the_files(tmp_path):
    print("draw both plots with the parameter file the header names")
    assert trace_plots.main([str(TRACE), str(SCAN), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "margin_scan.png").stat().st_size > 1000


def test_dac_axis_follows_the_table():
    print("convert codes to DAC millivolts from the tt table and back")
    to_mv, to_code = trace_plots.dac_axis(AfeParams.from_json(AFE_TT))
    assert to_mv([0, 16, 64, 127]) == pytest.approx([-434.21, -324.877, 3.200678, 434.2098])
    assert to_mv([8])[0] == pytest.approx((-434.21 - 324.877) / 2)
    assert to_mv([-16])[0] == pytest.approx(-434.21 - 109.333)
    assert to_code(to_mv([3.5, 40.0, 126.0, 140.0])) == pytest.approx([3.5, 40.0, 126.0, 140.0])


def test_mismatched_files_fail(tmp_path):
    print("refuse a scan from another run or with other trained codes, and parameters of another corner")
    other_run = edited(tmp_path, SCAN, "other.csv", lambda lines: [lines[0].replace("seed=101", "seed=102")]
                       + lines[1:])
    other_codes = edited(tmp_path, SCAN, "codes.csv", replace_line(2, "e_lo,41,29,51,29,52"))
    for path in (other_run, other_codes):
        with pytest.raises(ValueError):
            trace_plots.load(TRACE, path, AFE_TT)
    with pytest.raises(ValueError):
        trace_plots.load(TRACE, SCAN, CASES / "afe_ss.json")


# Bad files

TRACE_DEFECTS = {
    "code not a number": replace_line(4, "3,OFFSET,0,96,x,0,96,127"),
    "code out of range": replace_line(4, "3,OFFSET,0,96,128,0,96,127"),
    "extra field": replace_line(4, "3,OFFSET,0,96,127,0,96,127,5"),
    "short line": replace_line(4, "3,OFFSET,0,96"),
    "unknown state": replace_line(4, "3,OFFSETT,0,96,127,0,96,127"),
    "cycle skipped": replace_line(4, "4,OFFSET,0,96,127,0,96,127"),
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
