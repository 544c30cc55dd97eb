"""Flow report reading"""

from pathlib import Path

import pytest

from benches.flow import reports

CASES = Path(__file__).resolve().parent / "cases"
SLOW = CASES / "flow_timing_slow.txt"
FAST = CASES / "flow_timing_fast.txt"


def edited(tmp_path, source, name, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# Known answers

def test_slow_report():
    report = reports.read_timing(SLOW)
    assert report["corner"] == "slow"
    assert report["setup_slack_ns"] == pytest.approx(0.1520)
    assert report["hold_slack_ns"] == pytest.approx(0.0870)
    assert report["cells"] == 7012
    assert report["core_area_um2"] == pytest.approx(135298.4)
    assert report["problems"] == []
    assert report["forwarded"] == ["clk125"]


def test_worse_corner_in_both_orders():
    slow, fast = reports.read_timing(SLOW), reports.read_timing(FAST)
    for order in ([slow, fast], [fast, slow]):
        figures = reports.worst(order)
        assert figures["setup_slack_ns"] == pytest.approx(0.1520)
        assert figures["hold_slack_ns"] == pytest.approx(0.0310)
        assert figures["setup_slack_fast_ns"] == pytest.approx(3.9040)
        assert figures["hold_slack_slow_ns"] == pytest.approx(0.0870)
        assert figures["check_setup_warnings"] == 0
        assert figures["cells"] == 7012


def test_negative_slack_taken_from_either_corner(tmp_path):
    slow = reports.read_timing(edited(tmp_path, SLOW, "slow.txt", "hold_slack_ns = 0.0870", "hold_slack_ns = -0.0450"))
    fast = reports.read_timing(edited(tmp_path, FAST, "fast.txt", "setup_slack_ns = 3.9040",
                                      "setup_slack_ns = -1.2500"))
    for order in ([slow, fast], [fast, slow]):
        figures = reports.worst(order)
        assert figures["hold_slack_ns"] == pytest.approx(-0.0450)
        assert figures["setup_slack_ns"] == pytest.approx(-1.2500)


def test_check_setup_counts_all_but_the_forwarded_clock():
    report = reports.read_timing(CASES / "flow_timing_unclocked.txt")
    assert report["problems"] == [(1, "unconstrained endpoints"), (2, "register/latch pins with no clock")]
    figures = reports.worst([report, reports.read_timing(FAST)])
    assert figures["check_setup_warnings"] == 3


def test_forwarded_clock_left_out_only_when_listed(tmp_path):
    path = edited(tmp_path, CASES / "flow_timing_unclocked.txt", "none.txt",
                  "forwarded_clocks begin\n  clk125\n", "forwarded_clocks begin\n")
    assert reports.read_timing(path)["problems"][0] == (2, "unconstrained endpoints")


def test_clean_design_passes():
    reports.judge(reports.worst([reports.read_timing(SLOW), reports.read_timing(FAST)]))


def test_antenna_left_fails(tmp_path):
    slow = reports.read_timing(CASES / "flow_timing_antenna.txt")
    assert slow["antenna_violations"] == 2
    fast = reports.read_timing(edited(tmp_path, FAST, "fast.txt", "antenna_violations = 0", "antenna_violations = 2"))
    figures = reports.worst([slow, fast])
    with pytest.raises(ValueError, match="2 nets break the antenna rules"):
        reports.judge(figures)


def test_unclocked_register_fails():
    figures = reports.worst([reports.read_timing(CASES / "flow_timing_unclocked.txt"), reports.read_timing(FAST)])
    with pytest.raises(ValueError, match="check_setup reports 3"):
        reports.judge(figures)


def test_route_violations_from_the_last_iteration():
    assert reports.read_route(CASES / "flow_route.log", CASES / "flow_route_drc.rpt") == 2


def test_route_without_violations(tmp_path):
    log = edited(tmp_path, CASES / "flow_route.log", "route.log", "Number of violations = 2.",
                 "Number of violations = 0.")
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    assert reports.read_route(log, drc) == 0


# Missing or garbled reports

def test_missing_section_fails():
    with pytest.raises(ValueError, match="check_setup"):
        reports.read_timing(CASES / "flow_timing_no_section.txt")


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="unexpected line"):
        reports.read_timing(CASES / "flow_timing_garbled.txt")


def test_empty_or_missing_report_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError, match="empty"):
        reports.read_timing(empty)
    with pytest.raises(ValueError, match="no timing report"):
        reports.read_timing(tmp_path / "none.txt")


def test_bad_figures_fail(tmp_path):
    cases = {
        "missing": ("cells = 7012\n", ""),
        "twice": ("cells = 7012\n", "cells = 7012\ncells = 7012\n"),
        "text": ("setup_slack_ns = 0.1520", "setup_slack_ns = nan"),
        "no_path": ("hold_slack_ns = 0.0870", "hold_slack_ns = 1000000000000000019884624838656.0000"),
        "fraction": ("cells = 7012", "cells = 7012.5"),
        "corner": ("corner = slow", "corner = typical"),
        "open_section": ("check_setup end\n", ""),
        "stray_check": ("check_setup end", "unclocked pins: 3\ncheck_setup end"),
    }
    for name, (old, new) in cases.items():
        with pytest.raises(ValueError):
            reports.read_timing(edited(tmp_path, SLOW, f"{name}.txt", old, new))


def test_corner_missing_or_repeated_fails():
    slow, fast = reports.read_timing(SLOW), reports.read_timing(FAST)
    with pytest.raises(ValueError, match="fast"):
        reports.worst([slow])
    with pytest.raises(ValueError, match="two reports"):
        reports.worst([slow, slow, fast])


def test_corners_of_different_designs_fail(tmp_path):
    fast = reports.read_timing(edited(tmp_path, FAST, "fast.txt", "cells = 7012", "cells = 7013"))
    with pytest.raises(ValueError, match="cells"):
        reports.worst([reports.read_timing(SLOW), fast])


def test_unfinished_route_fails(tmp_path):
    log = edited(tmp_path, CASES / "flow_route.log", "route.log", "[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ValueError, match="did not complete"):
        reports.read_route(log, CASES / "flow_route_drc.rpt")
    empty = tmp_path / "empty.log"
    empty.write_text("")
    with pytest.raises(ValueError, match="empty"):
        reports.read_route(empty, CASES / "flow_route_drc.rpt")


def test_route_count_and_drc_report_disagree_fails(tmp_path):
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    with pytest.raises(ValueError, match="lists 0"):
        reports.read_route(CASES / "flow_route.log", drc)
    with pytest.raises(ValueError, match="no DRC report"):
        reports.read_route(CASES / "flow_route.log", tmp_path / "none.rpt")
