"""Slicer offset bench tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.blocks import offset

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "offset_trim_tt.log"
BISECT_BENCH = ROOT / "tests" / "cases" / "bisect_tb.sv"

RUSAGE = """Total elapsed time (seconds) = 20.442
Netlist loading time = 0.5
Subckt and Param expansion time = 0.25
Netlist parsing time = 0.125
Total analysis time (seconds) = 19.0
Transient analysis time = 16.9
"""


def below(trip):
    """A slicer whose threshold crosses 0 V between TRIP and TRIP + 1, rising with the code."""
    return lambda code: code <= trip


def above(trip):
    """The same slicer with the DAC's sign swapped."""
    return lambda code: code >= trip


# Trim search

def test_known_trip_code():
    print("trim search on a slicer that fires up to code 70")
    tried, code = offset.trim_search(below(70))
    assert tried == [(64, True), (96, False), (80, False), (72, False), (68, True), (70, True), (71, False)]
    assert code == 70


def test_trip_codes_on_each_side_of_reset():
    print("trim search for codes 61 and 66")
    tried, code = offset.trim_search(below(61))
    assert [trial for trial, _ in tried] == [64, 32, 48, 56, 60, 62, 61]
    assert code == 61
    tried, code = offset.trim_search(below(66))
    assert [trial for trial, _ in tried] == [64, 96, 80, 72, 68, 66, 67]
    assert code == 66


def test_end_codes():
    print("trim search ending on codes 0 and 127")
    tried, code = offset.trim_search(below(0))
    assert [trial for trial, _ in tried] == [64, 32, 16, 8, 4, 2, 1]
    assert code == 0
    tried, code = offset.trim_search(lambda code: False)
    assert code == 0
    tried, code = offset.trim_search(below(127))
    assert [trial for trial, _ in tried] == [64, 96, 112, 120, 124, 126, 127]
    assert code == 127


def test_every_trip_code():
    print("trim search for every trip code")
    for trip in range(128):
        tried, code = offset.trim_search(below(trip))
        assert code == trip
        assert len(tried) == offset.TRIM_STEPS
        assert len({trial for trial, _ in tried}) == offset.TRIM_STEPS


def test_opposite_sign_ends_on_an_end_code():
    print("trim search with the DAC's sign swapped")
    tried, code = offset.trim_search(above(70))
    assert [trial for trial, _ in tried] == [64, 32, 16, 8, 4, 2, 1]
    assert code == 0
    tried, code = offset.trim_search(above(40))
    assert [trial for trial, _ in tried] == [64, 96, 112, 120, 124, 126, 127]
    assert code == 127


def test_mirror_matches_the_logic(tmp_path):
    print("trim search against the logic's bisect unit in Icarus")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the bisect unit")
    program = tmp_path / "bisect_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(BISECT_BENCH), str(ROOT / "rtl" / "bisect.sv")],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    lines = re.findall(r"^sign (\d) trip (\d+) codes((?:\s\d+:[01])+) result (\d+)$", output, flags=re.MULTILINE)
    assert len(lines) == 256, output[-500:]
    for sign, trip, codes, result in lines:
        comparator = below(int(trip)) if sign == "0" else above(int(trip))
        tried, code = offset.trim_search(comparator)
        logic = [(int(trial), bool(int(fired))) for trial, fired in (pair.split(":") for pair in codes.split())]
        assert logic == tried, f"sign {sign} trip {trip}"
        assert int(result) == code, f"sign {sign} trip {trip}"


# Trip-point bisection

def comparator_decisions(window, steps, trip):
    """Decisions of an ideal comparator that trips at trip, for a bisection over window."""
    low, high = window
    decisions = []
    for _ in range(steps):
        test = (low + high) / 2
        fired = test > trip
        decisions.append(fired)
        low, high = (low, test) if fired else (test, high)
    return decisions


def test_bisection_known_trip():
    print("bisection of a trip point at +3.3 mV")
    decisions = comparator_decisions(offset.RAW_WINDOW, offset.RAW_STEPS, 3.3e-3)
    tests, (low, high) = offset.bisect_trip(offset.RAW_WINDOW, decisions)
    assert tests[:3] == pytest.approx([0.0, 0.064, 0.032])
    assert high - low == pytest.approx(0.5e-3)
    assert low < 3.3e-3 < high
    assert (low + high) / 2 == pytest.approx(3.25e-3)


def test_residual_bisection_known_trip():
    print("residual bisection of a trip point at -2.6 mV over 16 mV each side")
    decisions = comparator_decisions(offset.RESIDUAL_WINDOW, offset.RESIDUAL_STEPS, -2.6e-3)
    tests, (low, high) = offset.bisect_trip(offset.RESIDUAL_WINDOW, decisions)
    assert tests == pytest.approx([0.0, -0.008, -0.004, -0.002, -0.003, -0.0025])
    assert (low, high) == pytest.approx((-3.0e-3, -2.5e-3))


# Run logs

def case_text():
    if not CASE.is_file():
        pytest.fail(f"{CASE} is missing")
    return CASE.read_text()


def test_case_deck_follows_the_logic():
    print("deck's trim against the mirror on one sample")
    steps, figures = offset.parse_log(case_text())
    trim = [row for row in steps if row[0] == offset.TRIM_PHASE]
    decided = {row[2]: bool(row[5]) for row in trim}
    tried, code = offset.trim_search(lambda trial: decided[trial])
    assert [row[2] for row in trim] == [trial for trial, _ in tried]
    assert figures["trim_code"] == code
    assert code != offset.CODE_RESET
    added = offset.check_run(steps, figures)
    assert 4 < added["dac_step_mv"] < 10


def test_case_figures():
    print("figures of the kept sample")
    steps, figures = offset.parse_log(case_text())
    assert figures["residual_mv"] == pytest.approx(abs(figures["residual_signed_mv"]))
    assert figures["residual_mv"] <= 15
    assert len(steps) == offset.RAW_STEPS + offset.TRIM_STEPS + offset.RESIDUAL_STEPS


def edited(pattern, replacement, count=1):
    text, done = re.subn(pattern, replacement, case_text(), count=count, flags=re.MULTILINE)
    assert done == count
    return text


@pytest.mark.parametrize("pattern, replacement", [
    (r"^offset step: phase 1 step 3 .*\n", ""),
    (r"^(offset step: phase 1 step 2 code )(\d+)", lambda m: m.group(1) + str(int(m.group(2)) + 1)),
    (r"^(offset step: phase 1 step 4 .* fires )([01])", lambda m: m.group(1) + str(1 - int(m.group(2)))),
    (r"^(offset step: phase 0 step 2 code 64 test_v )(\S+)", r"\g<1>0.05"),
    (r"^(trim_code = )(\S+)", r"\g<1>64"),
    (r"^(raw_mv = )(\S+)", r"\g<1>1.5"),
    (r"^(residual_signed_mv = )(\S+)", r"\g<1>9"),
    (r"^(first_disagreements = )(\S+)", lambda m: m.group(1) + str(int(float(m.group(2))) + 1)),
    (r"^(offset step: phase 0 step 4 .* first )([01])", lambda m: m.group(1) + str(1 - int(m.group(2)))),
])
def test_inconsistent_log_raises(pattern, replacement):
    print(f"inconsistent log: {pattern}")
    with pytest.raises(offset.ReadError):
        offset.check_run(*offset.parse_log(edited(pattern, replacement)))


@pytest.mark.parametrize("pattern, replacement", [
    (r"^residual_mv = .*\n", ""),
    (r"^first_disagreements = .*\n", ""),
    (r"^(raw_mv = )(\S+)", r"\g<1>nan"),
    (r"^(trim_code = )(\S+)", r"\g<1>six"),
    (r"^(offset step: phase 0 step 1 .* fires )([01])", r"\g<1>x"),
    (r"^(offset step: phase 2 step 1 code \d+ test_v )(\S+)", r"\g<1>volts"),
])
def test_garbled_log_raises(pattern, replacement):
    print(f"garbled log: {pattern}")
    with pytest.raises(offset.ReadError):
        offset.check_run(*offset.parse_log(edited(pattern, replacement)))


def test_log_without_steps_raises():
    print("log with figures and no steps")
    text = "\n".join(line for line in case_text().splitlines() if not line.startswith("offset step:"))
    with pytest.raises(offset.ReadError, match="no offset steps"):
        offset.parse_log(text)


def test_window_edge_raises():
    print("a trip point outside the raw window")
    steps, figures = offset.parse_log(case_text())
    tests, _ = offset.bisect_trip(offset.RAW_WINDOW, [1] * offset.RAW_STEPS)
    pinned = [(0, step, 64, test, 1, 1) for step, test in enumerate(tests)]
    steps = pinned + [row for row in steps if row[0] != offset.RAW_PHASE]
    with pytest.raises(offset.ReadError, match="window"):
        offset.check_run(steps, figures)


def test_residual_window_edge_raises():
    print("a residual beyond the 16 mV window")
    steps, figures = offset.parse_log(case_text())
    code = int(figures["trim_code"])
    tests, _ = offset.bisect_trip(offset.RESIDUAL_WINDOW, [1] * offset.RESIDUAL_STEPS)
    pinned = [(2, step, code, test, 1, 1) for step, test in enumerate(tests)]
    steps = [row for row in steps if row[0] != offset.RESIDUAL_PHASE] + pinned
    with pytest.raises(offset.ReadError, match="window"):
        offset.check_run(steps, figures)


def test_cpu_seconds():
    print("CPU time from rusage lines")
    assert offset.cpu_seconds(RUSAGE) == pytest.approx(19.875)
    with pytest.raises(offset.ReadError):
        offset.cpu_seconds(RUSAGE.replace("Netlist parsing time = 0.125\n", ""))
    with pytest.raises(offset.ReadError):
        offset.cpu_seconds(RUSAGE.replace("19.0", "nan"))


def test_post_on_missing_folder(tmp_path, monkeypatch, capsys):
    print("post script on a folder with no run log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main([]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert offset.main([]) == 1


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    print("post script on the kept sample")
    (tmp_path / "run.log").write_text(case_text() + RUSAGE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main([]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^cpu_s = 19\.88$", printed, flags=re.MULTILINE)
    assert re.search(r"^dac_step_mv = \S+$", printed, flags=re.MULTILINE)
