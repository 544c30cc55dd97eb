"""Phase table tests"""

import re

import numpy as np
import pytest

from benches.lane import lanedeck, phase_table
from test_pi import square, write_record as write_pi_record

STEP = 5e-12
CLOCK_PERIOD = 0.5e-9
PERIOD = 2 * CLOCK_PERIOD
CLOCK_START = 0.13e-9
EDGE = 40e-12
VDD = 1.8
NOMINAL = phase_table.STRIDE * PERIOD / phase_table.CODES
COUNT = len(phase_table.TABLE_CODES)
RECORD_START = phase_table.TFIRST - phase_table.RECORD_LEAD

# A code reaches ck_e this long after its select edge, so the first edges of a window still carry the code before
LATENCY = 0.3e-9

# Uneven steps (ps) from each table code to the next, 120 to 128 being what is left of the period
STEPS = np.array([64.0, 60.5, 58.0, 66.0, 63.0, 61.5, 59.0, 67.5, 62.0, 64.5, 57.5, 65.0, 61.0, 63.5, 60.0]) * 1e-12


# Synthetic records

def table(start, steps=STEPS):
    return start + np.concatenate([[0.0], np.cumsum(steps)])


def clock_wave(time):
    """Bench clock, differential, with rising zero crossings at CLOCK_START + k * CLOCK_PERIOD."""
    return 2 * lanedeck.CLOCK_AMPLITUDE * np.sin(2 * np.pi * (time - CLOCK_START) / CLOCK_PERIOD)


def window_at(moment, tfirst=phase_table.TFIRST, twindow=phase_table.TWINDOW):
    """The window whose code reaches ck_e at MOMENT, -1 for the last code held before the first window."""
    return int(np.clip(np.floor((moment - LATENCY - tfirst) / twindow), -1, COUNT - 1))


def phase_at(delays, moment):
    """The table's delay at MOMENT; before the first window code 120 holds, a period on from code 0's side."""
    window = window_at(moment)
    if window >= 0:
        return delays[window]
    return delays[-1] - PERIOD if delays[-1] > delays[0] else delays[-1] + PERIOD


def edge_times(phase, stop):
    """Rising edges one period apart plus the phase that PHASE gives at the time of each edge."""
    moments, base = [], CLOCK_START - PERIOD
    while base < stop:
        moment = base + phase(base)
        for _ in range(3):
            moment = base + phase(moment)
        if moment > 0:
            moments.append(moment)
        base += PERIOD
    return np.array(moments)


def table_record(delays, duty=None, stop=None):
    """A phase table record whose ck_e rises DELAYS after a bench clock edge, and ck_o DUTY after half a period."""
    duty = np.zeros(COUNT) if duty is None else np.asarray(duty)
    stop = phase_table.stop_time() + 0.5e-9 if stop is None else stop
    time = np.arange(RECORD_START, stop, STEP)
    cke_edges = edge_times(lambda moment: phase_at(delays, moment), stop)
    cko_edges = cke_edges + PERIOD / 2 + np.array([duty[max(window_at(moment + PERIOD / 2), 0)]
                                                   for moment in cke_edges])
    return {"time": time, "clock": clock_wave(time), "cke": square(time, cke_edges), "cko": square(time, cko_edges)}


def fake_run(data, garble=False):
    """A stand-in for spice.run that writes DATA as the deck's record instead of running ngspice."""
    def run(text, folder, name, minutes=40):
        assert f"wrdata {name}.dat clock cke cko" in text
        path = write_pi_record(folder / f"{name}.dat", data, phase_table.COLUMNS)
        if garble:
            lines = path.read_text().splitlines()
            lines[200] = lines[200].replace("e-", "x-", 1)
            path.write_text("\n".join(lines) + "\n")
        return ""
    return run


# Known answers

def test_known_delays_and_duty():
    print("uneven 8-code steps from 137 ps and ck_o off by up to 2 ps: every delay read back within 0.02 ps")
    delays = table(137e-12)
    duty = np.linspace(-2e-12, 1.5e-12, COUNT)
    found = phase_table.table_from_record(table_record(delays, duty))
    assert list(found.codes) == list(range(0, 128, 8))
    assert found.period == pytest.approx(PERIOD, abs=1e-15)
    assert np.max(np.abs(found.ck_e - delays)) < 0.02e-12
    assert np.max(np.abs(found.duty - duty)) < 0.02e-12
    assert np.max(np.abs(found.ck_o - (delays + PERIOD / 2 + duty))) < 0.02e-12


def test_first_delay_is_taken_from_the_latest_clock_edge():
    print("ck_e 640 ps after a bench clock edge is 140 ps after the next one")
    found = phase_table.table_from_record(table_record(table(640e-12)))
    assert found.ck_e[0] == pytest.approx(140e-12, abs=0.02e-12)
    assert np.max(np.abs(np.diff(found.ck_e) - STEPS)) < 0.02e-12


def test_wrapping_table_unwraps():
    print("a table from 450 ps passes the 1 ns period at code 96 and is unwrapped")
    delays = table(450e-12)
    assert delays[-1] > PERIOD > delays[0]
    found = phase_table.table_from_record(table_record(delays))
    assert np.max(np.abs(found.ck_e - delays)) < 0.02e-12
    assert found.ck_e[-1] > PERIOD


def test_measure_runs_the_deck_and_reads_its_record(tmp_path, monkeypatch, capsys):
    print("measure writes the deck, reads the record that the run leaves and prints the table")
    delays = table(212e-12)
    monkeypatch.setattr(phase_table.spice, "run", fake_run(table_record(delays)))
    found = phase_table.measure("header.spice", "cells.spice", 0.25e-9, tmp_path)
    assert np.max(np.abs(found.ck_e - delays)) < 0.02e-12
    rows = re.findall(r"^phase_table: +(\d+) +(\S+)", capsys.readouterr().out, flags=re.MULTILINE)
    assert [int(code) for code, _ in rows] == list(range(0, 128, 8))
    assert float(rows[5][1]) == pytest.approx(delays[5] * 1e12, abs=0.02)


# Failing records

def test_missing_code_window_fails():
    print("a record that ends inside code 120's window")
    data = table_record(table(137e-12), stop=phase_table.stop_time() - 1e-9)
    with pytest.raises(ValueError, match="code 120's window .* is missing"):
        phase_table.table_from_record(data)


def test_late_record_fails():
    print("a record that starts after code 0's window has begun")
    data = table_record(table(137e-12))
    keep = data["time"] > phase_table.TFIRST + 0.2e-9
    with pytest.raises(ValueError, match="code 0's window .* is missing"):
        phase_table.table_from_record({name: values[keep] for name, values in data.items()})


def test_window_without_an_edge_fails():
    print("ck_e held low through code 40's window")
    data = table_record(table(137e-12))
    start = phase_table.window_starts()[5]
    hold = (data["time"] >= start - 0.6e-9) & (data["time"] < start + phase_table.TWINDOW + 0.1e-9)
    data["cke"][hold] = 0.0
    with pytest.raises(ValueError, match="code 40's window .* has no ck_e rising edge"):
        phase_table.table_from_record(data)


def test_clock_at_the_bench_rate_fails():
    print("ck_e rising every bench clock period, as from a divider that does not divide")
    data = table_record(table(137e-12))
    rising = np.arange(RECORD_START + 0.2e-9, data["time"][-1], CLOCK_PERIOD)
    time = data["time"]
    points_t, points_v = [time[0]], [0.0]
    for moment in rising:
        points_t += [moment - EDGE / 2, moment + EDGE / 2, moment + CLOCK_PERIOD / 2 - EDGE / 2,
                     moment + CLOCK_PERIOD / 2 + EDGE / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    data["cke"] = np.interp(time, points_t, points_v)
    with pytest.raises(ValueError, match="500.0 ps apart, not one period"):
        phase_table.table_from_record(data)


@pytest.mark.parametrize("first, second, worst", [(-3e-12, -1e-12, 32), (-1e-12, -3e-12, 88)])
def test_falling_table_fails(first, second, worst):
    print(f"steps of {first * 1e12:+.0f} ps from code 32 and {second * 1e12:+.0f} ps from code 88: the worst is named")
    steps = STEPS.copy()
    steps[4], steps[11] = first, second
    with pytest.raises(ValueError, match=f"-3.0 ps from code {worst} to {worst + 8}, so the table does not rise"):
        phase_table.table_from_record(table_record(table(137e-12, steps)))


def test_reversed_table_fails():
    print("a table that falls as the code rises")
    with pytest.raises(ValueError, match="does not rise"):
        phase_table.table_from_record(table_record(table(900e-12, -STEPS)))


def test_table_past_a_period_fails():
    print("steps of 70 ps span 1050 ps from code 0 to 120, so 120 to 128 would step back")
    with pytest.raises(ValueError, match="spans 1050.0 ps"):
        phase_table.table_from_record(table_record(table(137e-12, np.full(COUNT - 1, 70e-12))))


def test_table_with_a_jump_fails():
    print("a 300 ps jump from code 40 to 48 cannot be unwrapped")
    steps = np.full(COUNT - 1, 40e-12)
    steps[5] = 300e-12
    with pytest.raises(ValueError, match="from code 40 to 48.*does not unwrap"):
        phase_table.table_from_record(table_record(table(137e-12, steps)))


def test_flat_clock_fails():
    print("ck_o stuck at mid-rail")
    data = table_record(table(137e-12))
    data["cko"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(ValueError, match="ck_o swings 0 mV, not rail to rail"):
        phase_table.table_from_record(data)


def test_garbled_record_fails(tmp_path, monkeypatch):
    print("a record with an unreadable number, read directly and through measure")
    data = table_record(table(137e-12))
    path = write_pi_record(tmp_path / "garbled.dat", data, phase_table.COLUMNS)
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="unreadable number"):
        phase_table.read_record(path)
    monkeypatch.setattr(phase_table.spice, "run", fake_run(data, garble=True))
    with pytest.raises(ValueError, match="unreadable number"):
        phase_table.measure("header.spice", "cells.spice", 0.0, tmp_path)


def test_missing_record_fails(tmp_path, monkeypatch):
    print("a run that leaves no record")
    monkeypatch.setattr(phase_table.spice, "run", lambda text, folder, name, minutes=40: "")
    with pytest.raises(ValueError, match="no such waveform file"):
        phase_table.measure("header.spice", "cells.spice", 0.0, tmp_path)


def test_missing_column_fails(tmp_path):
    print("a record without ck_o")
    data = table_record(table(137e-12))
    lines = [" time clock cke"] + [f" {a:.10e} {b:.10e} {c:.10e}" for a, b, c in
                                   zip(data["time"], data["clock"], data["cke"])]
    (tmp_path / "short.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="no vector 'cko'"):
        phase_table.read_record(tmp_path / "short.dat")


# Interpolation

@pytest.fixture(scope="module")
def known():
    delays = table(137e-12)
    duty = np.linspace(-2e-12, 1.5e-12, COUNT)
    return phase_table.PhaseTable(np.array(phase_table.TABLE_CODES), delays, delays + PERIOD / 2 + duty, duty,
                                  PERIOD)


def test_interpolation_on_and_between_table_codes(known):
    print("codes 40 and 43: the table's own value and three eighths of the step from 40 to 48")
    assert phase_table.interpolate(known, 40) == pytest.approx(known.ck_e[5], abs=1e-18)
    assert phase_table.interpolate(known, 43) == pytest.approx(known.ck_e[5] + 3 / 8 * STEPS[5], abs=1e-18)
    assert phase_table.interpolate(known, 5) == pytest.approx(known.ck_e[0] + 5 / 8 * STEPS[0], abs=1e-18)
    found = phase_table.interpolate(known, np.arange(128))
    assert found.shape == (128,)
    assert np.all(np.diff(found) > 0)


def test_interpolation_across_the_wrap(known):
    print("codes 124 and 127 lie between code 120 and code 0 a period on")
    last = known.ck_e[-1]
    wrap = known.ck_e[0] + PERIOD - last
    assert wrap == pytest.approx(PERIOD - np.sum(STEPS), abs=1e-18)
    assert phase_table.interpolate(known, 124) == pytest.approx(last + wrap / 2, abs=1e-18)
    assert phase_table.interpolate(known, 127) == pytest.approx(last + 7 / 8 * wrap, abs=1e-18)


def test_interpolation_of_ck_o(known):
    print("ck_o at code 124 is half a period after ck_e plus its interpolated duty error")
    duty = (known.duty[-1] + known.duty[0]) / 2
    assert phase_table.interpolate(known, 124, "ck_o") == pytest.approx(
        phase_table.interpolate(known, 124) + PERIOD / 2 + duty, abs=1e-18)


@pytest.mark.parametrize("code", [-1, 128, 3.5, float("nan")])
def test_interpolation_outside_the_codes_fails(known, code):
    print(f"code {code} is no code")
    with pytest.raises(ValueError, match="whole numbers from 0 to 127"):
        phase_table.interpolate(known, code)


# Deck

def gray_selects(code):
    """Levels of sel0 to sel63: slice j's low bit is high for codes j+1 to j+64, its high bit for j+33 to j+96."""
    selects = []
    for slice_ in range(32):
        selects += [int((code - slice_ - 1) % 128 < 64), int((code - slice_ - 33) % 128 < 64)]
    return selects


def pwl_levels(text):
    """{wire: level(time)} of every select source, a constant or a PWL of 0 and {vdd}."""
    levels = {}
    for wire, value in re.findall(r"^vsel(\d+) sel\1 0 (.+?)\s*$", text, flags=re.MULTILINE):
        words = [1.0 if word == "{vdd}" else float(word) for word in
                 re.fullmatch(r"pwl\((.*)\)", value).group(1).split()] if value.startswith("pwl") else None
        if words is None:
            levels[int(wire)] = (lambda level: lambda moment: level)(1 if value == "{vdd}" else int(value))
            continue
        times, values = words[0::2], words[1::2]
        assert np.all(np.diff(times) > 0)
        levels[int(wire)] = (lambda times, values: lambda moment: round(np.interp(moment, times, values)))(
            times, values)
    assert sorted(levels) == list(range(64))
    return levels


def code_held(levels, moment):
    found = [levels[wire](moment) for wire in range(64)]
    codes = [code for code in range(128) if gray_selects(code) == found]
    assert len(codes) == 1, f"the selects at {moment * 1e9:.3f} ns are no code"
    return codes[0]


def test_selects_follow_the_select_map():
    print("the deck's select levels are the shared select map, one wire a code step")
    for code in range(128):
        assert phase_table.selects(code) == gray_selects(code)
    for code in range(0, 128, 8):
        changed = sum(a != b for a, b in zip(gray_selects(code), gray_selects((code + 8) % 128)))
        assert changed == 8
    with pytest.raises(ValueError):
        phase_table.selects(128)


def test_deck_steps_through_the_table_codes():
    print("code 120 until the first window, then each table code through its own window, with 50 ps edges")
    text = phase_table.deck("/corner/header.spice", "/corner/cells.spice", 0.3e-9)
    levels = pwl_levels(text)
    assert code_held(levels, phase_table.TFIRST - 1e-12) == 120
    for start, code in zip(phase_table.window_starts(), phase_table.TABLE_CODES):
        assert code_held(levels, start + phase_table.SELECT_EDGE + 1e-12) == code
        assert code_held(levels, start + phase_table.TWINDOW - 1e-12) == code
    assert phase_table.TWINDOW == pytest.approx(phase_table.WINDOW_PERIODS * PERIOD + NOMINAL, abs=1e-18)
    runs = re.findall(r"^tran 1p (\S+) (\S+) (\S+)$", text, flags=re.MULTILINE)
    assert len(runs) == 1
    assert float(runs[0][0]) == pytest.approx(phase_table.stop_time(), abs=1e-15)
    assert float(runs[0][1]) <= phase_table.TFIRST


def test_deck_holds_the_clock_path():
    print("the deck includes the corner's files, the lane's bench clock and divider start, and records its clocks")
    crossing = 0.3e-9
    text = phase_table.deck("/corner/header.spice", "/corner/cells.spice", crossing, record="table_run")
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    for line in lanedeck.clock_source(crossing):
        assert line in lines
    for line in ("xdiv ckpadp ckpadn ip in qp qn ib avdd 0 cml_div", "xckbuf pp pn ck_e ck_o ib avdd 0 ckbuf",
                 "xesd_clock ckpadp ckpadn avdd 0 pad_esd", "xterm_clock ckpadp ckpadn vcm_ck 0 term",
                 "xbias iref ib vcm_rx vcm_ck avdd 0 bias", "cload_e ck_e 0 125f", "cload_o ck_o 0 113f",
                 "vavdd avdd 0 {vdd}", "iref avdd iref 100u", ".option klu", "set num_threads=1",
                 "let clock = v(ck_src_p) - v(ck_src_n)", "wrdata table_run.dat clock cke cko"):
        assert line in lines
    interpolator = next(line for line in lines if line.startswith("xpi "))
    assert interpolator.split()[5:69] == [f"sel{wire}" for wire in range(63, -1, -1)]
    starts = [line for line in lines if line.startswith(".ic")]
    assert starts == [lanedeck.DIVIDER_START.replace("xlane.", "")]
    assert "xlane" not in text
