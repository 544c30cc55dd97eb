"""Divider sweep judge tests"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.divider_sweep import run_sweep

div_sizing = run_sweep.div_sizing
CASES = Path(__file__).resolve().parent / "cases" / "divider_sweep"

PERIOD = 0.5e-9
EDGE = 0.05


def square(time, toggles, swing=0.3, period=PERIOD):
    """A differential square wave starting low, flipping at each toggle (in input periods) with a straight edge."""
    points_t, points_v, level = [time[0]], [-swing], -1
    for moment in np.sort(np.asarray(toggles, dtype=float)) * period:
        points_t += [moment - EDGE * period / 2, moment + EDGE * period / 2]
        points_v += [level * swing, -level * swing]
        level = -level
    points_t.append(time[-1])
    points_v.append(level * swing)
    return np.interp(time, points_t, points_v)


def timebase(period=PERIOD):
    return np.linspace(0, run_sweep.CYCLES * period, run_sweep.CYCLES * 50 + 1)


def toggles(phase, stop=None):
    return np.arange(phase, stop or run_sweep.CYCLES - 0.5, 1.0)


def quadrature(time, period=PERIOD):
    return square(time, toggles(0.1), period=period), square(time, toggles(0.6), period=period)


def write_record(path, time, in_phase, quadrature_phase, names=("time", "i_out", "q_out")):
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in zip(time, in_phase, quadrature_phase):
        lines.append(" " + "".join(f"{value: .10e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_clean_divide_by_two():
    print("checking a clean divide-by-2 pair")
    time = timebase()
    ok, counts, errors, swings = run_sweep.judge(time, quadrature(time), PERIOD)
    assert ok
    assert counts == [23, 23]
    assert max(errors) == pytest.approx(0.0, abs=1e-3)
    assert swings == pytest.approx([0.3, 0.3], abs=1e-3)


def test_extra_toggle_pair():
    print("checking a pair of extra toggles between two input periods")
    time = timebase()
    in_phase = square(time, np.concatenate((toggles(0.1), [25.3, 25.45])))
    _, quadrature_phase = quadrature(time)

    # Sampling once an input period still sees a clean alternation at its best phase
    assert run_sweep.swing(time, in_phase, PERIOD) == pytest.approx(0.3, abs=1e-3)

    ok, counts, errors, _ = run_sweep.judge(time, [in_phase, quadrature_phase], PERIOD)
    assert not ok
    assert counts == [25, 23]
    assert errors[0] == pytest.approx(2.0, abs=1e-3)
    assert errors[1] == pytest.approx(0.0, abs=1e-3)


def test_edge_off_the_grid():
    print("checking the distance of one shifted edge from the grid, late and early")
    time = timebase()
    _, quadrature_phase = quadrature(time)
    for shift, divides in ((0.4, False), (-0.4, False), (0.15, True), (-0.15, True)):
        moments = toggles(0.1)
        moments[24] += shift
        ok, _, errors, _ = run_sweep.judge(time, [square(time, moments), quadrature_phase], PERIOD)
        assert errors[0] == pytest.approx(abs(shift), abs=1e-3)
        assert ok is divides

    # Divide by three is off the grid from the second edge on
    ok, _, errors, _ = run_sweep.judge(time, [square(time, np.arange(0.1, 39.5, 1.5)), quadrature_phase], PERIOD)
    assert not ok
    assert errors[0] == pytest.approx(7.0, abs=1e-3)


def test_stalled_and_small_outputs():
    print("rejecting stalled, flat and small outputs")
    time = timebase()
    in_phase, quadrature_phase = quadrature(time)

    # I stops toggling after 30 input periods
    stalled = square(time, toggles(0.1, stop=30))
    ok, counts, errors, swings = run_sweep.judge(time, [stalled, quadrature_phase], PERIOD)
    assert not ok
    assert counts[0] == 14
    assert errors[0] == pytest.approx(39 - 28.1 - 2, abs=1e-3)
    assert swings[0] == 0.0

    # No edge at all
    ok, counts, errors, _ = run_sweep.judge(time, [np.full_like(time, 0.3), quadrature_phase], PERIOD)
    assert not ok
    assert counts[0] == 0
    assert errors[0] == pytest.approx(21.0)

    # Inside the hysteresis band, and beyond it with too little swing
    for swing, edges_seen in ((0.03, 0), (0.08, 23)):
        small = square(time, toggles(0.1), swing=swing)
        ok, counts, _, swings = run_sweep.judge(time, [small, quadrature_phase], PERIOD)
        assert not ok
        assert counts[0] == edges_seen
        assert swings[0] == pytest.approx(swing, abs=1e-3)


def test_worst_output_in_both_orders():
    print("checking that either output failing fails the point")
    time = timebase()
    in_phase, quadrature_phase = quadrature(time)
    stalled = square(time, toggles(0.6, stop=30))
    small = square(time, toggles(0.1), swing=0.08)
    for pair, bad in (([in_phase, stalled], 1), ([stalled, in_phase], 0)):
        ok, _, errors, _ = run_sweep.judge(time, pair, PERIOD)
        assert not ok
        assert errors[bad] == pytest.approx(39 - 28.6 - 2, abs=1e-3)
        assert errors[1 - bad] == pytest.approx(0.0, abs=1e-3)
    for pair, bad in (([quadrature_phase, small], 1), ([small, quadrature_phase], 0)):
        ok, _, _, swings = run_sweep.judge(time, pair, PERIOD)
        assert not ok
        assert swings[bad] == pytest.approx(0.08, abs=1e-3)
        assert swings[1 - bad] == pytest.approx(0.3, abs=1e-3)


def test_records(tmp_path):
    print("reading clean, missing, garbled, short and incomplete records")
    time = timebase()
    in_phase, quadrature_phase = quadrature(time)
    clean = write_record(tmp_path / "clean.dat", time, in_phase, quadrature_phase)
    assert run_sweep.divides(clean, 2.0)[0]

    # The same record read at another frequency is off the grid
    assert not run_sweep.divides(clean, 4.0)[0]

    with pytest.raises(ValueError, match="no such"):
        run_sweep.divides(tmp_path / "absent.dat", 2.0)

    lines = clean.read_text().splitlines()
    lines[900] = lines[900].replace("e-", "e-x", 1)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="unreadable"):
        run_sweep.divides(garbled, 2.0)

    short = write_record(tmp_path / "short.dat", time[:1500], in_phase[:1500], quadrature_phase[:1500])
    with pytest.raises(ValueError, match="ends at"):
        run_sweep.divides(short, 2.0)

    no_header = tmp_path / "no_header.dat"
    no_header.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(ValueError, match="header"):
        run_sweep.divides(no_header, 2.0)

    other = write_record(tmp_path / "other.dat", time, in_phase, quadrature_phase, ("time", "i_out", "clock"))
    with pytest.raises(ValueError, match="no vector"):
        run_sweep.divides(other, 2.0)


def test_point_notes(tmp_path, monkeypatch):
    print("checking a point's note with clean, toggling, missing and garbled records")
    monkeypatch.setattr(run_sweep, "RUN_DIR", tmp_path)
    monkeypatch.setattr(run_sweep, "FREQS_GHZ", [2.0, 2.5, 3.0, 4.0])
    monkeypatch.setattr(run_sweep, "sweep_deck", lambda corner, width, ohms, sheet: ("ss_w8_r750", 4.282, "* stub\n"))
    for fghz in (2.0, 2.5):
        period = 1 / (fghz * 1e9)
        time = timebase(period)
        in_phase, quadrature_phase = quadrature(time, period)
        if fghz == 2.5:
            in_phase = square(time, np.concatenate((toggles(0.1), [25.3, 25.45])), period=period)
        write_record(tmp_path / f"ss_w8_r750_{fghz:g}.dat", time, in_phase, quadrature_phase)
    (tmp_path / "ss_w8_r750_4.dat").write_text(" time i_out q_out\n 0.0 0.1 garbled\n")

    monkeypatch.setattr(run_sweep, "REUSE", True)
    row = run_sweep.run_point(("ss", 8, 750, "ss"))
    assert row["fmax_ghz"] == 2.0
    assert (row["sheet"], row["l_um"]) == ("ss", 4.282)
    assert row["note"] == "divides at 2 GHz; fails at 2.5 3 (no data) 4 (unreadable record) GHz"
    assert not div_sizing.band_ok(row["note"])

    # A failed ngspice run fails every frequency and leaves no earlier record to be judged
    monkeypatch.setattr(run_sweep, "REUSE", False)
    monkeypatch.setattr(run_sweep.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 1, "", "error"))
    row = run_sweep.run_point(("ss", 8, 750, "ss"))
    assert row["fmax_ghz"] == 0.0
    assert row["note"] == ("no division in the sweep; fails at 2 (ngspice failed) 2.5 (ngspice failed) "
                           "3 (ngspice failed) 4 (ngspice failed) GHz")
    assert not (tmp_path / "ss_w8_r750_2.dat").exists()
    assert not div_sizing.band_ok(row["note"])

    # Failures above the ss target alone keep a point confirmed
    assert div_sizing.band_ok("divides at 1 2 3 GHz; fails at 4 (unreadable record) 5 (ngspice failed) GHz")


def test_grid_with_an_aborted_point(tmp_path, monkeypatch, capsys):
    print("checking the sizing grid's parse with an aborted and a missing point")
    monkeypatch.setattr(div_sizing, "RUN_DIR", tmp_path)
    monkeypatch.setattr(div_sizing, "REUSE", True)
    monkeypatch.setattr(div_sizing, "WIDTHS", [4, 6])
    monkeypatch.setattr(div_sizing, "LOADS", [600, 750])
    monkeypatch.setattr(div_sizing, "sizing_deck", lambda corner: "* stub\n")
    (tmp_path / "sizing_ff.log").write_text("\n".join([
        "DC 4 600 600.0 0.25 1.3",
        "AC 4 600 3e-14 0.001 1.5e-3 1.5e-3 5e-5 5e-5 2.6e-4",
        "DC 4 750 750.0 0.25 1.2",
        "AC 4 750 4e-14 0.001 2e-3 2e-3 5e-5 5e-5 2.6e-4",
        "Fatal: Pclm = -0.189316 is not positive.",
        "op simulation(s) aborted",
        "DC 6 600  -1.35937E-17 0.5",
        "ac simulation(s) aborted",
        "AC 6 600 4e-14 0.001 2e-3 2e-3 5e-5 5e-5 2.6e-4",
    ]) + "\n")
    rows = {(row["w_um"], row["r_target_ohm"]): row for row in div_sizing.run_corner("ff")}
    assert len(rows) == 4
    assert rows[(4.0, 600)]["bound_ghz"] == pytest.approx(7.831, abs=1e-3)
    assert rows[(4.0, 750)]["bound_ghz"] == pytest.approx(7.632, abs=1e-3)
    for key in ((6.0, 600), (6.0, 750)):
        assert rows[key]["grid_note"] == "ngspice failed"
        assert "bound_ghz" not in rows[key]
    assert "2 points failed in ngspice (W = 6 um)" in capsys.readouterr().out



def includes(text):
    """The kit files a header includes, relative to the combined library, in order."""
    found = re.findall(r'^\.include "?(\S+?)"?$', text, re.M)
    return [name.split("/libs.tech/combined/", 1)[1] for name in found]


def test_header_is_the_signoff_corner():
    print("the sweep's model header at ss is the one sign-off wrote, and tt and ff have their own sheets")
    written = (CASES / "signoff_ss_header.sp").read_text()
    header = div_sizing.model_header("ss")
    assert includes(header) == includes(written)
    assert re.findall(r"^\.param .*$", header, re.M) == re.findall(r"^\.param .*$", written, re.M)
    assert includes(header)[:3] == ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
                                    "continuous/parameters_cap_high.spice"]
    assert includes(header)[-2:] == ["rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"]

    expected = {
        "tt": ("tt", "nom", "nom", "res_typical__cap_typical"),
        "ff": ("ff", "low", "low", "res_low__cap_low"),
    }
    for corner, (fet, res, cap, rescap) in expected.items():
        names = includes(div_sizing.model_header(corner))
        assert names[:3] == [f"continuous/parameters_fet_{fet}.spice", f"continuous/parameters_res_{res}.spice",
                             f"continuous/parameters_cap_{cap}.spice"]
        assert names[9:] == [f"corners/{fet}.spice", f"corners/{fet}/specialized_cells.spice",
                             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    assert div_sizing.CORNERS == {"tt": (1.8, 27.0), "ss": (1.71, 125.0), "ff": (1.89, -40.0)}


def test_decks_have_no_lib_call(tmp_path, monkeypatch):
    print("the sizing and transient decks carry the corner's header and no .lib")
    monkeypatch.setattr(div_sizing, "load_sheet", lambda corner: (160.0, 140.0))
    monkeypatch.setattr(div_sizing, "parametric_divider", lambda: "* divider")
    monkeypatch.setattr(div_sizing, "WIDTHS", [8])
    monkeypatch.setattr(div_sizing, "LOADS", [1000])
    for corner in ("ss", "ff"):
        _, length, transient = run_sweep.sweep_deck(corner, 8, 1000)
        assert length == 6.0
        for deck in (div_sizing.sizing_deck(corner), transient):
            assert ".lib" not in deck
            assert div_sizing.model_header(corner) in deck
        assert "lr=6.0 " in transient
        assert "alterparam lr=6.0\n" in div_sizing.sizing_deck(corner)


def test_unknown_corner_fails():
    print("a corner that sign-off does not define has no header and no deck")
    for corner in ("nokit", "sss", "typical"):
        with pytest.raises(ValueError, match="no sign-off corner"):
            div_sizing.model_header(corner)
        with pytest.raises(ValueError, match="no sign-off corner"):
            div_sizing.sizing_deck(corner)
        with pytest.raises(ValueError, match="no sign-off corner"):
            run_sweep.sweep_deck(corner, 8, 900)
        with pytest.raises(ValueError, match="no sign-off corner"):
            div_sizing.load_length(900, corner)


def test_sheet_parse():
    print("reading the load's resistance against length, and a missing, garbled or foreign sheet")
    offset, per_um = div_sizing.parse_sheet("op\nSHEET 437.098 1808.22\n", "ss")
    assert offset == pytest.approx(162.87, abs=0.01)
    assert per_um == pytest.approx(137.112, abs=0.001)
    for text in ("op\n", "SHEET 437.098\n", "SHEET 437.098 garbled\n"):
        with pytest.raises(ValueError, match="no load resistance"):
            div_sizing.parse_sheet(text, "ss")
    with pytest.raises(ValueError, match="is no res_high_po_2p85 sheet"):
        div_sizing.parse_sheet("SHEET 1808.22 437.098\n", "ss")


def test_load_length_on_each_sheet(tmp_path, monkeypatch):
    print("the drawn 5.38 um load on each corner's sheet, by ngspice")
    monkeypatch.setattr(div_sizing, "RUN_DIR", tmp_path)
    div_sizing.measure_sheet.cache_clear()
    try:
        ohms = {corner: div_sizing.load_ohms(5.38, corner) for corner in ("tt", "ss", "ff")}
        assert ohms["tt"] == pytest.approx(756.0, abs=0.5)
        assert ohms["ss"] == pytest.approx(900.5, abs=0.5)
        assert ohms["ff"] == pytest.approx(633.8, abs=0.5)
        assert div_sizing.load_length(900.6, "ss") == pytest.approx(5.38, abs=0.001)
        assert div_sizing.load_length(900.6, "tt") == pytest.approx(6.649, abs=0.002)
    finally:
        div_sizing.measure_sheet.cache_clear()


def test_point_named_at_ss_run_at_tt(tmp_path, monkeypatch):
    print("a point named on the ss sheet and run at tt keeps the ss length, by ngspice")
    monkeypatch.setattr(div_sizing, "RUN_DIR", tmp_path)
    monkeypatch.setattr(run_sweep, "RUN_DIR", tmp_path)
    monkeypatch.setattr(div_sizing, "parametric_divider", lambda: "* divider")
    div_sizing.measure_sheet.cache_clear()
    try:
        tag, length, deck = run_sweep.sweep_deck("tt", 8, 900, "ss")
        assert (tag, length) == ("tt_w8_r900_ss", pytest.approx(5.376, abs=0.001))
        assert div_sizing.model_header("tt") in deck
        assert ".param vdd=1.8 wp=8 lr=5.376 " in deck
        assert ".temp 27.0\n" in deck

        # The same name on the run corner's own sheet is a longer load
        tag, length, deck = run_sweep.sweep_deck("tt", 8, 900)
        assert (tag, length) == ("tt_w8_r900", pytest.approx(6.644, abs=0.001))
        assert ".param vdd=1.8 wp=8 lr=6.644 " in deck

        # The row records the sheet and the drawn length
        monkeypatch.setattr(run_sweep, "REUSE", True)
        monkeypatch.setattr(run_sweep, "FREQS_GHZ", [2.0])
        row = run_sweep.run_point(("tt", 8, 900, "ss"))
        assert (row["corner"], row["sheet"], row["l_um"]) == ("tt", "ss", pytest.approx(5.376, abs=0.001))
        assert row["note"] == "no division in the sweep; fails at 2 (no data) GHz"
    finally:
        div_sizing.measure_sheet.cache_clear()


def test_unknown_sheet_fails(tmp_path, monkeypatch):
    print("a sheet that sign-off does not define fails before any run")
    monkeypatch.setattr(div_sizing, "RUN_DIR", tmp_path)
    monkeypatch.setattr(run_sweep, "RUN_DIR", tmp_path)
    with pytest.raises(ValueError, match="no sign-off corner"):
        run_sweep.sweep_deck("tt", 8, 900, "nokit")

    def no_run(*args, **kwargs):
        raise AssertionError("ngspice started")

    monkeypatch.setattr(run_sweep.subprocess, "run", no_run)
    monkeypatch.setattr(div_sizing.subprocess, "run", no_run)
    for corner, sheet in (("tt", "nokit"), ("nokit", "ss")):
        monkeypatch.setattr(sys, "argv", ["run_sweep.py", "--corner", corner, "--sheet", sheet, "--points", "8:900",
                                          "--out", str(tmp_path / "out.csv")])
        with pytest.raises(SystemExit, match="'nokit' is no sign-off corner"):
            run_sweep.main()
    assert not (tmp_path / "out.csv").exists()


def grid():
    """ss rows at 750 and 900 ohm on the ss sheet, and the tt row of 900 ohm on its own sheet."""
    return [
        {"corner": "ss", "w_um": 8.0, "r_target_ohm": 750, "l_um": 4.282, "bound_ghz": 7.5},
        {"corner": "ss", "w_um": 8.0, "r_target_ohm": 900, "l_um": 5.376, "bound_ghz": 7.07},
        {"corner": "tt", "w_um": 8.0, "r_target_ohm": 900, "l_um": 6.644, "bound_ghz": 9.1},
    ]


def test_confirmation_matches_by_length():
    print("tt runs named on the ss sheet land on the ss rows of the same length")
    transients = div_sizing.read_transients([CASES / "ss_own_sheet.csv", CASES / "tt_on_ss_sheet.csv",
                                             CASES / "tt_own_sheet.csv"])
    rows = grid()
    div_sizing.merge_transients(rows, transients)
    ss750, ss900, tt900 = rows
    assert (ss900["tran_tt_fmax_ghz"], ss900["tran_tt_note"]) == (5.0, "divides at 1 1.5 2 2.6 3 4 5 GHz")
    assert (ss750["tran_tt_fmax_ghz"], ss750["tran_tt_note"]) == (4.0, "divides at 1 1.5 2 2.6 3 4 GHz; fails at 5 GHz")
    assert ss900["tran_ss_note"].startswith("divides at 1 1.5 ")
    assert ss750["tran_ss_note"].endswith("fails at 1 GHz")
    assert ss900["tran_ff_note"] == ss750["tran_ff_note"] == ""

    # The run on the tt sheet is another device and stays on the tt row
    assert tt900["tran_tt_fmax_ghz"] == 3.0
    assert tt900["tran_ss_note"] == ""

    # The pick reads the ss runs only, and takes the higher bound among the confirmed points
    best, model_best = div_sizing.pick(rows)
    assert (best["r_target_ohm"], model_best["r_target_ohm"]) == (900, 750)
    div_sizing.check_confirmed(best, transients)


def test_chosen_point_needs_every_corner():
    print("a corner run without the chosen device's length fails")
    transients = div_sizing.read_transients([CASES / "ss_own_sheet.csv", CASES / "tt_own_sheet.csv"])
    rows = grid()
    div_sizing.merge_transients(rows, transients)
    with pytest.raises(SystemExit, match="no tt transient run at the chosen W=8 um L=5.376 um"):
        div_sizing.check_confirmed(rows[1], transients)


def test_bad_confirmation_csv_fails():
    print("rejecting a CSV with no length, a garbled length, a length off the grid and a repeated run")
    with pytest.raises(SystemExit, match="has no l_um column"):
        div_sizing.read_transients([CASES / "tt_no_length.csv"])
    with pytest.raises(SystemExit, match="garbled transient row"):
        div_sizing.read_transients([CASES / "tt_garbled_length.csv"])
    with pytest.raises(SystemExit, match="two transient runs at tt W=8 um L=4.282 um"):
        div_sizing.read_transients([CASES / "tt_on_ss_sheet.csv", CASES / "tt_on_ss_sheet.csv"])
    with pytest.raises(FileNotFoundError):
        div_sizing.read_transients([CASES / "absent.csv"])
    transients = div_sizing.read_transients([CASES / "tt_off_grid.csv"])
    with pytest.raises(SystemExit, match="no grid point has the width and length of the transient run.s. tt W=8 um "
                                         "L=5.449 um"):
        div_sizing.merge_transients(grid(), transients)
