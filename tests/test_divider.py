"""Divider ratio and skew tests"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches.blocks import divider

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
INPUT_HZ = 2.6e9
OUTPUT_PERIOD = 1 / 1.3e9
STEP = 2e-12
STOP = 45e-9
FIRST = 100e-12


def square(time, toggles, swing=0.8, edge=30e-12):
    """A differential square wave starting low, flipping at each toggle with a straight edge."""
    points_t, points_v, level = [time[0]], [-swing], -1
    for moment in toggles:
        points_t += [moment - edge / 2, moment + edge / 2]
        points_v += [level * swing, -level * swing]
        level = -level
    points_t.append(time[-1])
    points_v.append(level * swing)
    return np.interp(time, points_t, points_v)


def toggles(period=OUTPUT_PERIOD, first=FIRST, stop=STOP):
    return np.arange(first, stop - period, period / 2)


def write_record(path, time, clock, in_phase, quadrature):
    lines = [" " + "".join(f"{name:<18}" for name in ("time", "clock", "i_out", "q_out"))]
    for row in zip(time, clock, in_phase, quadrature):
        lines.append(" " + "".join(f"{value: .10e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def time():
    return np.arange(0, STOP, STEP)


@pytest.fixture
def clock(time):
    return 0.2 * np.sin(2 * np.pi * INPUT_HZ * time)


@pytest.fixture
def quadrature_pair(time):
    in_phase = square(time, toggles())
    quadrature = square(time, toggles(first=FIRST + OUTPUT_PERIOD / 4))
    return in_phase, quadrature


def test_known_ratio(time, clock, quadrature_pair):
    print("checking a 1.3 GHz output against a 2.6 GHz input")
    in_phase, _ = quadrature_pair
    assert divider.ratio(time, clock, in_phase) == pytest.approx(2.0, abs=1e-3)

    # Divide by three, so that the ratio is not a constant
    long_time = np.arange(0, 62e-9, STEP)
    third = square(long_time, toggles(period=3 / INPUT_HZ, stop=long_time[-1]))
    long_clock = 0.2 * np.sin(2 * np.pi * INPUT_HZ * long_time)
    assert divider.ratio(long_time, long_clock, third) == pytest.approx(3.0, abs=1e-3)


def test_missed_edge(time, clock):
    print("checking an output with one toggle missed")
    moments = np.delete(toggles(), 41)
    value = divider.ratio(time, clock, square(time, moments))
    assert not 1.99 <= value <= 2.01
    assert value == pytest.approx(2.02, abs=1e-3)


def test_flat_and_short_records(time, clock):
    print("rejecting flat, stuck and short records")
    with pytest.raises(ValueError, match="flat"):
        divider.ratio(time, clock, 0.02 * np.sin(2 * np.pi * 1.3e9 * time))
    with pytest.raises(ValueError, match="flat"):
        divider.ratio(time, clock, np.full_like(time, 0.6))
    with pytest.raises(ValueError, match="flat"):
        divider.ratio(time, np.zeros_like(time), square(time, toggles()))
    short = square(time, toggles(stop=30e-9))
    with pytest.raises(ValueError, match="periods"):
        divider.ratio(time, clock, short)


def test_noise_inside_band(time, clock):
    print("checking that ripple inside the hysteresis band adds no edge")
    rng = np.random.default_rng(7)
    ripple = rng.uniform(-0.045, 0.045, time.size)
    slow = 0.3 * np.sin(2 * np.pi * 1.3e9 * time) + ripple
    rising, falling = divider.edges(time, slow)
    clean_rising, clean_falling = divider.edges(time, 0.3 * np.sin(2 * np.pi * 1.3e9 * time))
    assert rising.size == clean_rising.size
    assert falling.size == clean_falling.size

    # A plain zero-crossing count would see many more
    assert np.count_nonzero((slow[:-1] < 0) & (slow[1:] >= 0)) > 3 * rising.size
    assert divider.ratio(time, clock, slow) == pytest.approx(2.0, abs=5e-3)


def test_edge_on_zero_crossing():
    print("checking that an edge pausing inside the band is placed on its zero crossing")
    time = np.arange(0, 3e-9, 1e-12)
    points_t = [0, 1.000e-9, 1.010e-9, 1.200e-9, 1.250e-9, 2.000e-9, 2.010e-9, 2.200e-9, 2.250e-9, 3e-9]
    points_v = [-0.5, -0.5, 0.02, 0.02, 0.5, 0.5, -0.02, -0.02, -0.5, -0.5]
    rising, falling = divider.edges(time, np.interp(time, points_t, points_v))
    assert rising == pytest.approx([1e-9 + 10e-12 * 0.5 / 0.52], abs=1e-15)
    assert falling == pytest.approx([2e-9 + 10e-12 * 0.5 / 0.52], abs=1e-15)


def test_known_skew_sign(time, quadrature_pair):
    print("checking Q late and Q early by known amounts")
    in_phase, _ = quadrature_pair
    for shift in (12e-12, -7e-12):
        quadrature = square(time, toggles(first=FIRST + OUTPUT_PERIOD / 4 + shift))
        deviations = divider.skew_signed(time, in_phase, quadrature, OUTPUT_PERIOD)
        assert deviations.size > 100
        assert deviations == pytest.approx(np.full(deviations.size, shift), abs=0.05e-12)
        assert divider.worst_skew(time, in_phase, quadrature, OUTPUT_PERIOD) == pytest.approx(shift, abs=0.05e-12)

    # An inverted Q sits half a period away
    inverted = -square(time, toggles(first=FIRST + OUTPUT_PERIOD / 4))
    assert abs(divider.worst_skew(time, in_phase, inverted, OUTPUT_PERIOD)) == pytest.approx(
        OUTPUT_PERIOD / 2, abs=0.1e-12)


def test_worst_skew_in_both_orders(time, quadrature_pair):
    print("checking the worst skew when the larger one is negative and when it is positive")
    in_phase, _ = quadrature_pair
    base = toggles(first=FIRST + OUTPUT_PERIOD / 4)
    for steady, odd_one in ((5e-12, -9e-12), (-5e-12, 9e-12)):
        moments = base + steady
        moments[30] = base[30] + odd_one
        quadrature = square(time, moments)
        assert divider.worst_skew(time, in_phase, quadrature, OUTPUT_PERIOD) == pytest.approx(odd_one, abs=0.05e-12)


def test_main_prints_magnitude(tmp_path, time, clock, quadrature_pair, capsys):
    print("checking the printed figures of a record with Q early")
    in_phase, _ = quadrature_pair
    quadrature = square(time, toggles(first=FIRST + OUTPUT_PERIOD / 4 - 7e-12))
    path = write_record(tmp_path / "divider.dat", time, clock, in_phase, quadrature)
    assert divider.main(["divider", str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["ratio"]) == pytest.approx(2.0, abs=1e-3)
    assert float(figures["iq_skew_ps"]) == pytest.approx(7.0, abs=0.05)


def test_missing_and_garbled_records(tmp_path, time, clock, quadrature_pair):
    print("rejecting missing, garbled and incomplete records")
    assert divider.main(["divider", str(tmp_path / "absent.dat")]) != 0
    assert divider.main(["divider", str(CASES / "divider_garbled.dat")]) != 0
    with pytest.raises(ValueError, match="unreadable|columns"):
        divider.measure(CASES / "divider_garbled.dat")

    # Q column left out
    in_phase, _ = quadrature_pair
    path = tmp_path / "two.dat"
    lines = [" time clock i_out"] + [f" {a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(time, clock, in_phase)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="no vector"):
        divider.measure(path)

    # Q stops toggling halfway
    quadrature = square(time, toggles(first=FIRST + OUTPUT_PERIOD / 4, stop=STOP / 2))
    path = write_record(tmp_path / "stuck.dat", time, clock, in_phase, quadrature)
    with pytest.raises(ValueError, match="Q output holds"):
        divider.measure(path)

    # Flat output through the command line, as signoff runs it
    flat = write_record(tmp_path / "flat.dat", time, clock, np.zeros_like(time), np.zeros_like(time))
    result = subprocess.run([sys.executable, "-m", "benches.blocks.divider", str(flat)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "flat" in result.stderr
    assert "ratio =" not in result.stdout


def test_deck_cells_are_fixtures_that_make_builds():
    print("every subcircuit of the divider deck is cml_div or a fixture of cml_div.toml, and make netlists builds each")
    with open(ROOT / "signoff" / "cml_div.toml", "rb") as handle:
        config = tomllib.load(handle)
    fixtures = set()
    for path in config["spice"]["include"]:
        match = re.fullmatch(r"build/netlists/(\w+)\.spice", path)
        assert match, f"{path} is not a netlist that make builds"
        fixtures.add(match[1])
    built = re.search(r"^CELLS := (.*)$", (ROOT / "Makefile").read_text(), re.M)[1].split()
    assert fixtures <= set(built), f"make netlists does not build {sorted(fixtures - set(built))}"
    deck = (ROOT / "benches" / "divider.sp").read_text()
    used = {line.split()[-1] for line in deck.splitlines() if line[:1].lower() == "x"}
    assert used == fixtures | set(config["library"]["cells"])
