"""Phase interpolator reader tests"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.blocks import pi

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECKS = {name: ROOT / "benches" / f"{name}.sp" for name in ("pi", "pi_settle", "pi_temp")}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

STEP = 5e-12
CLOCK_PERIOD = 0.5e-9
PERIOD = 2 * CLOCK_PERIOD
CLOCK_START = 0.1e-9
EDGE = 40e-12
VDD = 1.8
PHASE_0 = 310e-12
NOMINAL = PERIOD / pi.CODES

# A code reaches ck_e this long after its select edge, so the first edge of a window may still carry the code
# before it, as in the circuit
LATENCY = 0.3e-9


# Synthetic records

def clock_wave(time):
    """Bench clock with rising zero crossings at CLOCK_START + k * CLOCK_PERIOD."""
    return 0.4 * np.sin(2 * np.pi * (time - CLOCK_START) / CLOCK_PERIOD)


def square(time, rising, high=VDD, edge=EDGE):
    """A rail-to-rail clock rising at each time of RISING and falling half a period later."""
    points_t, points_v = [time[0]], [0.0]
    for moment in rising:
        for centre, level in ((moment, high), (moment + PERIOD / 2, 0.0)):
            points_t += [centre - edge / 2, centre + edge / 2]
            points_v += [high - level, level]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


def code_at(moments, tfirst=pi.TFIRST, tcode=pi.TCODE):
    """The code that reaches ck_e at each moment, as the bench steps down from code 0 once a window.

    Code 128 is code 0 a period on, so the first window's code 0 takes the table's phase at 128.
    """
    window = np.floor((np.asarray(moments) - LATENCY - tfirst) / tcode).astype(int)
    return pi.CODES - np.clip(window, 0, pi.CODES)


def edge_times(phase_at, stop):
    """Rising edges one period apart plus the phase that PHASE_AT gives at the time of each edge."""
    moments, base = [], CLOCK_START
    while base < stop:
        moment = base + phase_at(base)
        for _ in range(3):
            moment = base + phase_at(moment)
        moments.append(moment)
        base += PERIOD
    return np.array(moments)


def table(steps, phase_0=PHASE_0):
    return phase_0 + np.concatenate([[0.0], np.cumsum(steps)])


def uniform_steps():
    return np.full(pi.CODES, NOMINAL)


def table_record(phase, duty=None, swing=None, stop=None):
    """A pi.dat record: each code's ck_e at its PHASE after a bench clock edge, ck_o DUTY late and pid of SWING."""
    duty = np.zeros(pi.CODES + 1) if duty is None else np.asarray(duty)
    swing = np.full(pi.CODES + 1, 0.4) if swing is None else np.asarray(swing)
    stop = pi.TFIRST + (pi.CODES + 1) * pi.TCODE + 1e-9 if stop is None else stop
    time = np.arange(0, stop, STEP)
    cke_edges = edge_times(lambda moment: phase[code_at(moment)], stop)
    cko_edges = cke_edges + PERIOD / 2 + duty[code_at(cke_edges + PERIOD / 2)]
    pid = swing[code_at(time)] / 2 * np.sin(2 * np.pi * (time - CLOCK_START - PHASE_0) / PERIOD)
    return {"time": time, "clock": clock_wave(time), "cke": square(time, cke_edges), "cko": square(time, cko_edges),
            "pid": pid}


def write_record(path, data, columns=pi.COLUMNS):
    names = ["time"] + list(columns)
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in zip(*(data[name] for name in names)):
        lines.append(" " + "".join(f"{value: .10e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, flags=re.MULTILINE)}


@pytest.fixture(scope="module")
def wrapping():
    """A table of even steps that starts at 310 ps, so it passes the 1 ns output period at code 88."""
    return table(uniform_steps())


# Code table

def test_wrapping_table_unwraps(wrapping):
    print("even steps from 310 ps: the table unwraps past the output period")
    data = table_record(wrapping)
    figures = pi.table_figures(data)
    assert wrapping[pi.CODES] > PERIOD
    assert figures["step_max_ps"] == pytest.approx(NOMINAL * 1e12, abs=1e-3)
    assert figures["step_min_ps"] == pytest.approx(NOMINAL * 1e12, abs=1e-3)
    assert figures["period_ps"] == pytest.approx(1000, abs=1e-3)
    assert figures["delay_ps"] == pytest.approx(310, abs=1e-3)
    assert figures["inl_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["interp_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["duty_ps"] == pytest.approx(0, abs=1e-3)
    assert figures["swing_min_mv"] == pytest.approx(400, abs=0.05)


def test_main_prints_table_and_figures(tmp_path, wrapping, capsys):
    print("the command line prints the table and every figure")
    swing = np.full(pi.CODES + 1, 0.4)
    swing[48] = 0.23
    write_record(tmp_path / "pi.dat", table_record(wrapping, swing=swing))
    assert pi.main(["--dir", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    figures = figures_of(output)
    assert set(figures) == {"step_max_ps", "step_min_ps", "inl_ps", "swing_min_mv", "duty_ps", "interp_ps",
                            "period_ps", "delay_ps"}
    assert figures["swing_min_mv"] == pytest.approx(230, abs=0.05)
    assert figures["period_ps"] == pytest.approx(1000, abs=1e-3)
    rows = re.findall(r"^pi: +(\d+) +(\S+)", output, flags=re.MULTILINE)
    assert [int(code) for code, _ in rows] == list(range(pi.CODES + 1))
    assert float(rows[100][1]) == pytest.approx((PHASE_0 + 100 * NOMINAL) * 1e12, abs=1e-3)


@pytest.mark.parametrize("first, second", [(1.6, 1.3), (1.3, 1.6)])
def test_largest_and_smallest_step(first, second, capsys):
    print(f"steps of {first} and {second} times nominal at codes 20 and 70, each followed by a short one")
    steps = uniform_steps()
    steps[20] *= first
    steps[70] *= second
    steps[[21, 71]] += NOMINAL - steps[[20, 70]]
    figures = pi.table_figures(table_record(table(steps)))
    assert figures["step_max_ps"] == pytest.approx(1.6 * NOMINAL * 1e12, abs=1e-3)
    assert figures["step_min_ps"] == pytest.approx(0.4 * NOMINAL * 1e12, abs=1e-3)
    largest = 20 if first > second else 70
    output = capsys.readouterr().out
    assert f"from code {largest} to {largest + 1}\n" in output
    assert f"(forwards) from code {largest + 1} to {largest + 2}\n" in output


@pytest.mark.parametrize("code", [70, 127])
def test_backward_step_is_negative_and_named(code, capsys):
    print(f"a step of -3 ps from code {code} is the smallest and is named")
    steps = uniform_steps()
    steps[code] = -3e-12
    steps[code - 1] += NOMINAL + 3e-12
    figures = pi.table_figures(table_record(table(steps)))
    assert figures["step_min_ps"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["step_max_ps"] == pytest.approx(2 * NOMINAL * 1e12 + 3, abs=1e-3)
    output = capsys.readouterr().out
    assert re.search(rf"smallest step -3\.000 ps \(backwards\) from code {code} to {(code + 1) % pi.CODES}\b", output)


def bent_deviation(peak, valley):
    """Piecewise-straight deviation from the line: PEAK at code 32, VALLEY at code 96, none at 0 and 128."""
    return np.interp(np.arange(pi.CODES + 1), [0, 32, 96, 128], [0, peak, valley, 0])


@pytest.mark.parametrize("peak, valley", [(6e-12, -2e-12), (2e-12, -6e-12)])
def test_inl_of_a_bent_table(peak, valley):
    print(f"deviation {peak * 1e12:+.0f} ps at code 32 and {valley * 1e12:+.0f} ps at code 96: INL 4 ps")
    phase = PHASE_0 + NOMINAL * np.arange(pi.CODES + 1) + bent_deviation(peak, valley)
    assert pi.inl(phase) * 1e12 == pytest.approx(4.0, abs=1e-9)
    figures = pi.table_figures(table_record(phase))
    assert figures["inl_ps"] == pytest.approx(4.0, abs=1e-3)
    assert figures["step_max_ps"] == pytest.approx((NOMINAL + max(peak, -valley) / 32) * 1e12, abs=1e-3)


def test_inl_with_codes_in_reverse():
    print("the bent table with the phase falling as the code rises: the same 4 ps")
    rising = PHASE_0 + NOMINAL * np.arange(pi.CODES + 1) + bent_deviation(6e-12, -2e-12)
    falling = 2 * PHASE_0 + PERIOD - rising
    assert falling[pi.CODES] - falling[0] == pytest.approx(-PERIOD, abs=1e-18)
    assert pi.inl(falling) * 1e12 == pytest.approx(4.0, abs=1e-9)
    figures = pi.table_figures(table_record(falling))
    assert figures["inl_ps"] == pytest.approx(4.0, abs=1e-3)
    assert figures["period_ps"] == pytest.approx(-1000, abs=1e-3)
    assert figures["step_max_ps"] < 0


def test_inl_slope_is_the_period_over_128():
    print("a steady 8 ps step that closes with one backward step is 11.9 ps from the line, not on it")
    steps = np.full(pi.CODES, 8e-12)
    steps[-1] = PERIOD - 127 * 8e-12
    phase = table(steps)
    assert pi.inl(phase) * 1e12 == pytest.approx(127 * (8 - 1000 / 128) / 2, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [(4e-12, -2e-12, 31), (2e-12, -4e-12, 95)])
def test_interpolation_error_at_a_quadrant_boundary(first, second, worst):
    print(f"steps {first * 1e12:+.0f} ps at code 31 and {second * 1e12:+.0f} ps at code 95: 3.5 ps at code {worst}")
    steps = uniform_steps()
    steps[31] += first
    steps[95] += second

    # Close the period with a straight segment between two anchors
    steps[64:72] -= (first + second) / 8
    phase = table(steps)
    error, code = pi.interpolation_error(phase)
    assert error * 1e12 == pytest.approx(3.5, abs=1e-9)
    assert code == worst
    figures = pi.table_figures(table_record(phase))
    assert figures["interp_ps"] == pytest.approx(3.5, abs=1e-3)


def test_bend_on_an_anchor_interpolates_exactly():
    print("8.5 ps steps to code 32 and even ones after: straight between anchors, so no error")
    steps = np.concatenate([np.full(32, 8.5e-12), np.full(96, (PERIOD - 32 * 8.5e-12) / 96)])
    phase = table(steps)
    assert pi.interpolation_error(phase)[0] == pytest.approx(0, abs=1e-18)
    assert pi.inl(phase) * 1e12 == pytest.approx(32 * (8.5 - 1000 / 128) / 2, abs=1e-9)


@pytest.mark.parametrize("late, early, worst, word", [(4e-12, -2.5e-12, 4.0, "late"),
                                                      (2.5e-12, -6e-12, 6.0, "early")])
def test_duty_early_and_late(wrapping, late, early, worst, word, capsys):
    print(f"ck_o late by {late * 1e12} ps at code 10 and early by {-early * 1e12} ps at code 90")
    duty = np.full(pi.CODES + 1, 1e-12)
    duty[10] = late
    duty[90] = early
    figures = pi.table_figures(table_record(wrapping, duty=duty))
    assert figures["duty_ps"] == pytest.approx(worst, abs=1e-3)
    assert f"ck_o {word} by {worst:.3f} ps" in capsys.readouterr().out


def test_least_swing_over_the_codes(wrapping):
    print("a dip to 210 mV at code 16 and 250 mV at code 80: 210 mV")
    swing = np.full(pi.CODES + 1, 0.45)
    swing[16] = 0.21
    swing[80] = 0.25
    figures = pi.table_figures(table_record(wrapping, swing=swing))
    assert figures["swing_min_mv"] == pytest.approx(210, abs=0.05)


# Failing records

def test_missing_record_fails(tmp_path, capsys):
    print("no pi.dat in the run folder")
    assert pi.main(["--dir", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_missing_code_window_fails(tmp_path, wrapping, capsys):
    print("a record that ends inside the last window, code 0's")
    data = table_record(wrapping, stop=pi.TFIRST + pi.CODES * pi.TCODE + 1e-9)
    with pytest.raises(pi.ReadError, match="code 0's window .* is missing"):
        pi.table_figures(data)
    write_record(tmp_path / "pi.dat", data)
    assert pi.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "code 0's window" in captured.err
    assert " = " not in captured.out


def test_window_without_an_edge_fails(wrapping):
    print("ck_e held low through code 40's window")
    data = table_record(wrapping)
    start = pi.TFIRST + (pi.CODES - 40) * pi.TCODE
    hold = (data["time"] >= start) & (data["time"] < start + pi.TCODE + 0.6e-9)
    data["cke"][hold] = 0.0
    with pytest.raises(pi.ReadError, match="code 40's window .* has no ck_e rising edge"):
        pi.table_figures(data)


def test_flat_clock_fails(wrapping):
    print("ck_e stuck at mid-rail")
    data = table_record(wrapping)
    data["cke"] = np.full_like(data["time"], 0.9)
    with pytest.raises(pi.ReadError, match="not rail to rail"):
        pi.table_figures(data)


def test_table_that_does_not_turn_fails():
    print("a table that comes back to code 0's phase without turning a period")
    phase = PHASE_0 + 3e-12 * np.sin(np.pi * np.arange(pi.CODES + 1) / 64)
    with pytest.raises(pi.ReadError, match="turns 0 periods"):
        pi.table_figures(table_record(phase))


def test_table_with_a_jump_fails():
    print("a 300 ps jump between two codes cannot be unwrapped")
    steps = np.full(pi.CODES, (PERIOD - 300e-12) / 127)
    steps[40] = 300e-12
    with pytest.raises(pi.ReadError, match="from code 40 to 41.*does not unwrap"):
        pi.table_figures(table_record(table(steps)))


@pytest.mark.parametrize("flag", [[], ["--settle"], ["--temp"]])
def test_garbled_record_fails(tmp_path, flag):
    print(f"a record with an unreadable number, read with {flag or 'no flag'}")
    name = {"--settle": "pi_settle", "--temp": "pi_temp"}.get(flag[0] if flag else None, "pi")
    (tmp_path / f"{name}.dat").write_text((CASES / "pi_garbled.dat").read_text())
    result = subprocess.run([sys.executable, "-m", "benches.blocks.pi", *flag, "--dir", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "unreadable number" in result.stderr
    assert " = " not in result.stdout


def test_truncated_record_fails(tmp_path, wrapping, capsys):
    print("a record cut off in the middle of a row")
    path = write_record(tmp_path / "pi.dat", table_record(wrapping))
    text = path.read_text()
    path.write_text(text[: len(text) - 40])
    assert pi.main(["--dir", str(tmp_path)]) == 1
    assert "columns" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, wrapping, capsys):
    print("a record without pid")
    data = table_record(wrapping)
    lines = [" time clock cke cko"] + [f" {a:.10e} {b:.10e} {c:.10e} {d:.10e}" for a, b, c, d in
                                       zip(data["time"], data["clock"], data["cke"], data["cko"])]
    (tmp_path / "pi.dat").write_text("\n".join(lines) + "\n")
    assert pi.main(["--dir", str(tmp_path)]) == 1
    assert "no vector 'pid'" in capsys.readouterr().err


# Settling

def settle_record(steps, taus, stop=None):
    """A pi_settle.dat record: at each select edge the phase moves by one step, exponentially with its TAU."""
    first = steps[0][0]
    stop = steps[-1][1] + 0.5e-9 if stop is None else stop
    time = np.arange(0, stop, STEP)
    old = PHASE_0

    # Phase after each edge, each code one step on
    moves = []
    for index, ((edge, end, _, _), tau) in enumerate(zip(steps, taus)):
        new = old + NOMINAL
        moves.append((edge, old, new, tau))
        old = new

    def phase_at(moment):
        value = PHASE_0
        for edge, before, after, tau in moves:
            if moment > edge:
                value = after + (before - after) * np.exp(-(moment - edge) / tau)
        return value

    cke_edges = edge_times(phase_at, stop)
    data = {"time": time, "clock": clock_wave(time), "cke": square(time, cke_edges),
            "cko": square(time, cke_edges + PERIOD / 2), "pid": 0.4 * np.sin(2 * np.pi * time / PERIOD)}
    assert first > 1e-9
    return data, cke_edges, phase_at


def expected_settle(cke_edges, phase_at, edge, end, tolerance=pi.SETTLE_TOLERANCE):
    """From the edges themselves: the first edge after which every phase stays within TOLERANCE of the last."""
    inside = cke_edges[(cke_edges > edge) & (cke_edges <= end)]
    phases = np.array([moment - CLOCK_START - PERIOD * round((moment - CLOCK_START) / PERIOD - 0.5)
                       for moment in inside])
    outside = np.flatnonzero(np.abs(phases - phases[-1]) > tolerance)
    return inside[outside[-1] + 1] - edge


SYNTHETIC_STEPS = pi.SETTLE_STEPS


def test_known_exponential_settling():
    print("a step settling with a 1.5 ns time constant is inside 0.5 ps after 1.5 ns * ln(15.6)")
    data, cke_edges, phase_at = settle_record(SYNTHETIC_STEPS, (1.5e-9, 1.5e-9, 1.5e-9))
    edge, end = SYNTHETIC_STEPS[0][:2]
    settle, moved = pi.settle_time(pi.clock_rising(data["time"], data["clock"]), cke_edges, edge, end)
    crossing = 1.5e-9 * np.log(NOMINAL / pi.SETTLE_TOLERANCE)
    first_edge = cke_edges[cke_edges > edge + crossing][0] - edge
    assert crossing == pytest.approx(4.1233e-9, abs=1e-13)
    assert settle == pytest.approx(first_edge, abs=1e-15)
    assert settle == pytest.approx(expected_settle(cke_edges, phase_at, edge, end), abs=1e-15)
    assert 4.12e-9 < settle < 5.13e-9
    assert moved == pytest.approx(-NOMINAL, rel=1e-3)


@pytest.mark.parametrize("taus, slowest", [((2.5e-9, 1.0e-9, 1.5e-9), 0), ((1.0e-9, 1.5e-9, 2.5e-9), 2)])
def test_slowest_step_is_reported(tmp_path, taus, slowest, capsys):
    print(f"time constants {taus}: step {slowest} of the wrap and the quadrant boundary sets settle_ns")
    data, cke_edges, phase_at = settle_record(SYNTHETIC_STEPS, taus)
    edge, end = SYNTHETIC_STEPS[slowest][:2]
    expected = expected_settle(cke_edges, phase_at, edge, end)
    assert 2.5e-9 * np.log(NOMINAL / pi.SETTLE_TOLERANCE) < expected < 7.9e-9
    figures = pi.settle_figures(data, SYNTHETIC_STEPS)
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, abs=1e-6)

    # The same through the command line
    write_record(tmp_path / "pi_settle.dat", data)
    assert pi.main(["--settle", "--dir", str(tmp_path)]) == 0
    assert figures_of(capsys.readouterr().out)["settle_ns"] == pytest.approx(expected * 1e9, abs=1e-5)


def test_step_that_does_not_move_fails():
    print("a select edge after which the phase stays where it was")
    data, cke_edges, _ = settle_record(SYNTHETIC_STEPS, (1e-9, 1e-9, 1e-9))
    clock_edges = pi.clock_rising(data["time"], data["clock"])
    with pytest.raises(pi.ReadError, match="within the 0.5 ps band"):
        pi.settle_time(clock_edges, cke_edges, 25e-9, 34e-9)


def test_phase_still_moving_fails():
    print("a phase that drifts 0.4 ps a nanosecond to the end of its hold")
    edge, end = SYNTHETIC_STEPS[0][:2]
    time = np.arange(0, end + 0.5e-9, STEP)
    cke_edges = edge_times(lambda moment: PHASE_0 + (moment > edge) * (NOMINAL + 0.4e-3 * (moment - edge)),
                           time[-1])
    with pytest.raises(pi.ReadError, match="still moving"):
        pi.settle_time(pi.clock_rising(time, clock_wave(time)), cke_edges, edge, end)


def test_short_settle_record_fails():
    print("a settling record that ends before the last hold does")
    last = SYNTHETIC_STEPS[-1]
    data, _, _ = settle_record(SYNTHETIC_STEPS, (1e-9, 1e-9, 1e-9), stop=(last[0] + last[1]) / 2)
    with pytest.raises(pi.ReadError, match=f"before the hold of code {last[3]} ends"):
        pi.settle_figures(data, SYNTHETIC_STEPS)


# Clock path delay

def temp_record(delay, stop=pi.TEMP_END + 0.5e-9, drift=0.0):
    time = np.arange(0, stop, STEP)
    cke_edges = edge_times(lambda moment: delay + drift * moment, time[-1])
    return {"time": time, "clock": clock_wave(time), "cke": square(time, cke_edges),
            "cko": square(time, cke_edges + PERIOD / 2), "pid": 0.4 * np.sin(2 * np.pi * time / PERIOD)}


@pytest.mark.parametrize("delay, expected", [(137e-12, 137.0), (637e-12, 137.0), (412e-12, 412.0)])
def test_known_clock_path_delay(tmp_path, delay, expected, capsys):
    print(f"ck_e {delay * 1e12:.0f} ps after a bench clock edge: {expected} ps from the latest one")
    figures = pi.temp_figures(temp_record(delay))
    assert figures["delay_ps"] == pytest.approx(expected, abs=1e-3)
    write_record(tmp_path / "pi_temp.dat", temp_record(delay))
    assert pi.main(["--temp", "--dir", str(tmp_path)]) == 0
    assert figures_of(capsys.readouterr().out)["delay_ps"] == pytest.approx(expected, abs=1e-3)


def test_delay_on_a_clock_edge_fails():
    print("ck_e edges that straddle a bench clock edge")
    time = np.arange(0, pi.TEMP_END + 0.5e-9, STEP)
    cke_edges = edge_times(lambda moment: 499.95e-12 + 0.1e-12 * (round(moment / PERIOD) % 2), time[-1])
    data = {"time": time, "clock": clock_wave(time), "cke": square(time, cke_edges)}
    with pytest.raises(pi.ReadError, match="spreads"):
        pi.temp_figures(data)


def test_drifting_delay_fails():
    print("a delay still drifting 0.1 ps a nanosecond")
    with pytest.raises(pi.ReadError, match="spreads"):
        pi.temp_figures(temp_record(200e-12, drift=0.1e-12 / 1e-9))


def test_short_temp_record_fails(tmp_path, capsys):
    print("a code-0 record that ends early")
    write_record(tmp_path / "pi_temp.dat", temp_record(200e-12, stop=pi.TEMP_END - 2e-9))
    assert pi.main(["--temp", "--dir", str(tmp_path)]) == 1
    assert "record ends" in capsys.readouterr().err


# Decks

def seconds(word):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", word.lower())
    if not match:
        raise ValueError(f"not a time: {word!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_text(name):
    if not DECKS[name].is_file():
        pytest.fail(f"{DECKS[name]} is missing")
    return DECKS[name].read_text()


def deck_params(text):
    return {name.lower(): seconds(value) for name, value in
            re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)}


def evaluate(word, params):
    """A number or a braced expression of the deck's parameters; vdd counts as 1, a logic high."""
    expression = word.strip("{}")
    expression = re.sub(r"\b(\d+(?:\.\d*)?)([fpnum])\b", lambda match: f"({match.group(1)}*{SCALE[match.group(2)]!r})",
                        expression)
    names = dict(params, vdd=1.0)
    if not re.fullmatch(r"[\w.()*+\- ]+", expression):
        raise ValueError(f"not an expression: {word!r}")
    return eval(expression, {"__builtins__": {}}, names)


def select_levels(text):
    """{wire: level(time)} of every select source, each a constant or one PULSE."""
    params = deck_params(text)
    levels = {}
    for wire, value in re.findall(r"^vsel(\d+) sel\1 0 (.+?)\s*$", text, flags=re.MULTILINE | re.IGNORECASE):
        pulse = re.fullmatch(r"pulse\((.*)\)", value, flags=re.IGNORECASE)
        if not pulse:
            levels[int(wire)] = (lambda level: lambda moment: level)(round(evaluate(value, params)))
            continue
        words = [evaluate(word, params) for word in re.findall(r"\{[^}]*\}|\S+", pulse.group(1))]
        first, second, delay, rise, _, width, period = words

        def level(moment, first=first, second=second, delay=delay, rise=rise, width=width, period=period):
            if moment <= delay + rise / 2:
                return round(first)
            offset = (moment - delay) % period
            return round(second if rise / 2 < offset < rise + width else first)
        levels[int(wire)] = level
    assert sorted(levels) == list(range(2 * 32))
    return levels


def gray_selects(code):
    """Levels of sel0 to sel63: slice j's low bit is high for codes j+1 to j+64, its high bit for j+33 to j+96."""
    selects = []
    for slice_ in range(32):
        selects += [int((code - slice_ - 1) % pi.CODES < 64), int((code - slice_ - 33) % pi.CODES < 64)]
    return selects


def code_held(levels, moment):
    found = [levels[wire](moment) for wire in range(64)]
    codes = [code for code in range(pi.CODES) if gray_selects(code) == found]
    assert len(codes) == 1, f"the selects at {moment * 1e9:.3f} ns are no code"
    return codes[0]


def test_gray_selects_flip_one_wire_a_step():
    print("one select wire changes from each code to the next, the wrap included")
    assert gray_selects(0) == [0] * 64
    for code in range(pi.CODES):
        assert sum(a != b for a, b in zip(gray_selects(code), gray_selects((code + 1) % pi.CODES))) == 1


def test_reader_windows_match_the_pi_deck():
    print("tcode and tfirst of benches/pi.sp against the reader's, and the code each window holds, stepping down")
    text = deck_text("pi")
    params = deck_params(text)
    assert params["tcode"] == pytest.approx(pi.TCODE, abs=1e-15)
    assert pi.TCODE == pytest.approx(2 * PERIOD - PERIOD / pi.CODES, abs=1e-18)
    assert params["tfirst"] == pytest.approx(pi.TFIRST, abs=1e-15)
    levels = select_levels(text)
    assert code_held(levels, pi.TFIRST - 1e-9) == 1
    for window in range(pi.CODES + 1):
        start = pi.TFIRST + window * pi.TCODE
        assert code_held(levels, start + 0.1e-9) == (pi.CODES - window) % pi.CODES
        assert code_held(levels, start + pi.TCODE - 1e-12) == (pi.CODES - window) % pi.CODES
    runs = re.findall(r"^tran \S+ (\S+) (\S+)", text, flags=re.MULTILINE)
    assert seconds(runs[-1][0]) >= pi.TFIRST + (pi.CODES + 1) * pi.TCODE
    assert seconds(runs[-1][1]) <= pi.TFIRST + pi.TCODE / 2
    assert "wrdata pi.dat clock cke cko pid" in text


def test_reader_steps_match_the_settle_deck():
    print("select edges and holds of benches/pi_settle.sp against the reader's")
    text = deck_text("pi_settle")
    levels = select_levels(text)
    judged = {(old, new) for _, _, old, new in pi.SETTLE_STEPS}
    assert judged == {(31, 32), (32, 33), (127, 0)}
    for edge, end, old, new in pi.SETTLE_STEPS:
        assert code_held(levels, edge - 1e-12) == old
        for moment in np.arange(edge + 0.1e-9, end, 0.1e-9):
            assert code_held(levels, moment) == new
    runs = re.findall(r"^tran \S+ (\S+) (\S+)", text, flags=re.MULTILINE)
    assert seconds(runs[-1][0]) >= max(end for _, end, _, _ in pi.SETTLE_STEPS)
    assert seconds(runs[-1][1]) <= min(edge for edge, _, _, _ in pi.SETTLE_STEPS) - 2e-9
    assert "wrdata pi_settle.dat clock cke cko pid" in text


def test_reader_hold_matches_the_temp_deck():
    print("code-0 hold of benches/pi_temp.sp against the reader's")
    text = deck_text("pi_temp")
    levels = select_levels(text)
    for moment in np.arange(0, pi.TEMP_END, 0.5e-9):
        assert code_held(levels, moment) == 0
    runs = re.findall(r"^tran \S+ (\S+) (\S+)", text, flags=re.MULTILINE)
    assert seconds(runs[-1][0]) == pytest.approx(pi.TEMP_END, abs=1e-15)
    assert seconds(runs[-1][1]) < pi.TEMP_SETTLED
    assert pi.TEMP_END - pi.TEMP_SETTLED >= (pi.TEMP_EDGES + 1) * PERIOD
    assert "wrdata pi_temp.dat clock cke cko pid" in text


def test_wrapped_keeps_values_within_half_a_period():
    assert pi.wrapped(260e-12, 500e-12) == pytest.approx(-240e-12)
    assert pi.wrapped(-260e-12, 500e-12) == pytest.approx(240e-12)
    assert pi.wrapped(1.1e-9, 1e-9) == pytest.approx(0.1e-9)


# Slice 0 deck

SLICE0_DECK = ROOT / "benches" / "pi_slice0.sp"
SLICE0_END = pi.SLICE0_FIRST + (len(pi.SLICE0_CODES) - 1) * pi.SLICE0_HOLD


def slice0_record(phases, stop=SLICE0_END + 0.5e-9):
    """A pi_slice0.dat record: ck_e at each code's phase of PHASES, the codes changing at the deck's select edges."""
    time = np.arange(0, stop, STEP)

    def phase_at(moment):
        index = int(np.floor((moment - LATENCY - pi.SLICE0_FIRST) / pi.SLICE0_HOLD)) + 1
        return phases[min(max(index, 0), len(phases) - 1)]

    cke_edges = edge_times(phase_at, stop)
    return {"time": time, "clock": clock_wave(time), "cke": square(time, cke_edges),
            "cko": square(time, cke_edges + PERIOD / 2), "pid": 0.4 * np.sin(2 * np.pi * time / PERIOD)}


def test_slice0_known_steps(tmp_path, capsys):
    print("steps of 7.0, 8.5, 6.0 and 9.25 ps from 990 ps, so the phase passes the period: each read back")
    steps = np.array([7.0, 8.5, 6.0, 9.25]) * 1e-12
    phases = table(steps, phase_0=990e-12)
    figures = pi.slice0_figures(slice0_record(phases))
    assert figures["step_min_ps"] == pytest.approx(6.0, abs=1e-3)
    assert figures["step_max_ps"] == pytest.approx(9.25, abs=1e-3)
    output = capsys.readouterr().out
    rows = re.findall(r"^pi_slice0: +(\d+) +(\S+) +(\S+)$", output, flags=re.MULTILINE)
    assert [int(code) for code, _, _ in rows] == list(pi.SLICE0_CODES[:-1])
    assert [float(step) for _, _, step in rows] == pytest.approx(steps * 1e12, abs=1e-3)
    assert "smallest step 6.000 ps (forwards) from code 0 to 1\n" in output
    assert "largest step 9.250 ps from code 1 to 2\n" in output

    # The same through the command line
    write_record(tmp_path / "pi_slice0.dat", slice0_record(phases))
    assert pi.main(["--slice0", "--dir", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert set(figures) == {"step_min_ps", "step_max_ps"}
    assert figures["step_min_ps"] == pytest.approx(6.0, abs=1e-3)
    assert figures["step_max_ps"] == pytest.approx(9.25, abs=1e-3)


def test_slice0_backward_step_is_negative(capsys):
    print("slice 0 steering to -Q: a step of -6.75 ps from code 0 to 1 is the smallest")
    phases = table(np.array([NOMINAL, NOMINAL, -6.75e-12, NOMINAL]))
    figures = pi.slice0_figures(slice0_record(phases))
    assert figures["step_min_ps"] == pytest.approx(-6.75, abs=1e-3)
    assert figures["step_max_ps"] == pytest.approx(NOMINAL * 1e12, abs=1e-3)
    assert "smallest step -6.750 ps (backwards) from code 0 to 1\n" in capsys.readouterr().out


def test_slice0_missing_hold_fails(tmp_path, capsys):
    print("a record that ends inside the last hold, code 2's")
    data = slice0_record(table(np.full(4, NOMINAL)), stop=SLICE0_END - pi.SLICE0_HOLD / 2)
    with pytest.raises(pi.ReadError, match="code 2's hold .* is missing"):
        pi.slice0_figures(data)
    write_record(tmp_path / "pi_slice0.dat", data)
    assert pi.main(["--slice0", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "record ends" in captured.err
    assert " = " not in captured.out


def test_slice0_hold_without_an_edge_fails():
    print("ck_e held low through the last period of code 0's hold")
    data = slice0_record(table(np.full(4, NOMINAL)))
    end = pi.SLICE0_FIRST + 2 * pi.SLICE0_HOLD
    data["cke"][(data["time"] >= end - 1.2e-9) & (data["time"] < end)] = 0.0
    with pytest.raises(pi.ReadError, match="code 0's hold .* has no ck_e rising edge"):
        pi.slice0_figures(data)


@pytest.mark.parametrize("damage, message", [("number", "unreadable number"), ("cut", "columns")])
def test_slice0_garbled_record_fails(tmp_path, damage, message):
    print(f"a slice 0 record with {'an unreadable number' if damage == 'number' else 'its last row cut'}")
    path = write_record(tmp_path / "pi_slice0.dat", slice0_record(table(np.full(4, NOMINAL))))
    lines = path.read_text().splitlines()
    if damage == "number":
        words = lines[3000].split()
        words[2] = words[2].replace("e", "x", 1)
        lines[3000] = " ".join(words)
    else:
        lines[-1] = lines[-1][: len(lines[-1]) // 2]
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, "-m", "benches.blocks.pi", "--slice0", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert " = " not in result.stdout


def test_reader_holds_match_the_slice0_deck():
    print("select edges and holds of benches/pi_slice0.sp against the reader's")
    if not SLICE0_DECK.is_file():
        pytest.fail(f"{SLICE0_DECK} is missing")
    text = SLICE0_DECK.read_text()
    params = deck_params(text)
    assert params["tfirst"] == pytest.approx(pi.SLICE0_FIRST, abs=1e-15)
    assert params["thold"] == pytest.approx(pi.SLICE0_HOLD, abs=1e-15)
    codes = pi.SLICE0_CODES
    assert all((new - old) % pi.CODES == 1 for old, new in zip(codes, codes[1:]))
    levels = select_levels(text)
    for moment in np.arange(0, pi.SLICE0_FIRST, 0.1e-9):
        assert code_held(levels, moment) == codes[0]
    for index, code in enumerate(codes[1:]):
        start = pi.SLICE0_FIRST + index * pi.SLICE0_HOLD
        for moment in np.arange(start + 0.1e-9, start + pi.SLICE0_HOLD, 0.1e-9):
            assert code_held(levels, moment) == code
    runs = re.findall(r"^tran \S+ (\S+) (\S+)", text, flags=re.MULTILINE)
    assert seconds(runs[-1][0]) >= SLICE0_END
    assert seconds(runs[-1][1]) < pi.SLICE0_FIRST - pi.SLICE0_HOLD + 1e-12
    assert "wrdata pi_slice0.dat clock cke cko pid" in text
