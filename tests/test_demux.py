"""rx_clk to rx_data timing tests"""

import numpy as np
import pytest

from benches.blocks import demux
from benches.lane import waves

VDD = 1.8
EDGE = 40e-12
STEP = 1e-12
RISING = [1e-9, 5e-9, 9e-9, 13e-9, 17e-9]
END = 19e-9


def ramps(time, start, changes):
    """A rail-to-rail signal from level START that crosses mid-rail at each of CHANGES, toggling each time."""
    points_t, points_v, level = [time[0]], [start * VDD], start
    for moment in sorted(changes):
        points_t += [moment - EDGE / 2, moment + EDGE / 2]
        points_v += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    points_t.append(time[-1])
    points_v.append(level * VDD)
    return np.interp(time, points_t, points_v)


def clock(time, rising=RISING, high=2e-9):
    changes = [moment for edge in rising for moment in (edge, edge + high) if moment < END]
    return ramps(time, 0, changes)


def record(delays=None, early=None, clock_wave=None):
    """A waveform dict with every bit rising after the second edge and falling after the third.

    DELAYS maps a bit to its (rising, falling) delays, 0.5 ns otherwise. EARLY adds a toggle pair to bit 0 before
    the first edge.
    """
    time = np.arange(0, END + STEP / 2, STEP)
    data = {"time": time, demux.SUPPLY: np.full_like(time, VDD),
            demux.CLOCK: clock(time) if clock_wave is None else clock_wave(time)}
    for bit in range(demux.DATA_BITS):
        rise, fall = (delays or {}).get(bit, (0.5e-9, 0.5e-9))
        changes = [RISING[1] + rise, RISING[2] + fall]
        if early is not None and bit == 0:
            changes += [early, early + 0.2e-9]
        data[demux.bit_name(bit)] = ramps(time, 0, changes)
    return data


def write(path, data, every=10):
    names = list(data)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*(data[name][::every] for name in names)):
        lines.append(" " + "".join(f"{value: .10e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_delays():
    print("delays, period, duty and capture window of a known record")
    figures = demux.measure(record({3: (0.3e-9, 0.9e-9)}))
    assert figures["clk_q_min_ns"] == pytest.approx(0.3, abs=1e-3)
    assert figures["clk_q_max_ns"] == pytest.approx(0.9, abs=1e-3)
    assert figures["rx_clk_period_ns"] == pytest.approx(4.0, abs=1e-3)
    assert figures["rx_clk_duty_pct"] == pytest.approx(50.0, abs=0.1)
    assert figures["data_changes"] == 32
    assert figures["clock_edges"] == 5

    # Falling edges at 3, 7 and 11 ns, so bit 3 falls 1.1 ns before one and rises 2.3 ns after another
    assert figures["capture_setup_ns"] == pytest.approx(1.1, abs=1e-3)
    assert figures["capture_hold_ns"] == pytest.approx(2.3, abs=1e-3)


def test_duty_follows_high_time():
    print("duty of a clock that is high for 1.5 ns of 4 ns")
    figures = demux.measure(record(clock_wave=lambda time: clock(time, high=1.5e-9)))
    assert figures["rx_clk_duty_pct"] == pytest.approx(37.5, abs=0.1)


@pytest.mark.parametrize("slow, fast", [(0, 15), (15, 0), (6, 9)])
def test_extreme_bits_in_both_orders(slow, fast):
    print(f"slowest bit {slow}, fastest bit {fast}")
    figures = demux.measure(record({slow: (0.6e-9, 1.7e-9), fast: (0.15e-9, 0.55e-9)}))
    assert figures["clk_q_max_ns"] == pytest.approx(1.7, abs=1e-3)
    assert figures["clk_q_min_ns"] == pytest.approx(0.15, abs=1e-3)
    assert figures["slowest"][1:3] == (slow, False)
    assert figures["fastest"][1:3] == (fast, True)


def test_rising_and_falling_extremes():
    print("the slowest change is a rising one and the fastest a falling one")
    figures = demux.measure(record({4: (1.2e-9, 0.2e-9)}))
    assert figures["slowest"][1:3] == (4, True)
    assert figures["fastest"][1:3] == (4, False)


def test_change_before_first_edge_ignored():
    print("a toggle at 0.3 ns, before the first rx_clk edge, is left out")
    plain = demux.measure(record())
    early = demux.measure(record(early=0.3e-9))
    assert early["data_changes"] == plain["data_changes"] == 32
    assert early["clk_q_min_ns"] == pytest.approx(0.5, abs=1e-3)
    assert early["clk_q_max_ns"] == pytest.approx(0.5, abs=1e-3)


def test_late_change_belongs_to_last_edge():
    print("a change 3.5 ns after an edge is not taken for an early change of the next one")
    figures = demux.measure(record({2: (3.5e-9, 0.5e-9)}))
    assert figures["clk_q_max_ns"] == pytest.approx(3.5, abs=1e-3)
    assert figures["clk_q_min_ns"] == pytest.approx(0.5, abs=1e-3)


def test_bit_that_never_changes_fails():
    print("a stuck bit and a bit that only rises fail")
    data = record()
    data[demux.bit_name(7)] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="rx_data7 rising, rx_data7 falling"):
        demux.measure(data)
    data = record()
    data[demux.bit_name(11)] = ramps(data["time"], 0, [RISING[1] + 0.5e-9])
    with pytest.raises(ValueError, match="rx_data11 falling"):
        demux.measure(data)


def test_clock_without_edges_fails():
    print("a flat rx_clk and one with a single edge fail")
    with pytest.raises(ValueError, match="rising edges"):
        demux.measure(record(clock_wave=lambda time: np.zeros_like(time)))
    with pytest.raises(ValueError, match="rising edges"):
        demux.measure(record(clock_wave=lambda time: ramps(time, 0, [RISING[0]])))


def test_unsteady_supply_fails():
    print("a record whose dvdd is not a supply fails")
    data = record()
    data[demux.SUPPLY] = np.linspace(0, VDD, data["time"].size)
    with pytest.raises(ValueError, match="dvdd"):
        demux.measure(data)


def test_main_prints_figures(tmp_path, capsys):
    print("the post script reads a record and prints its figures")
    path = write(tmp_path / "demux.txt", record({9: (0.25e-9, 1.1e-9)}))
    assert demux.main(["demux", str(path)]) == 0
    out = capsys.readouterr().out
    assert "clk_q_min_ns = 0.25" in out
    assert "clk_q_max_ns = 1.1" in out
    assert "slowest change: rx_data9 falling" in out


def test_main_reads_signoff_folder(tmp_path, capsys, monkeypatch):
    print("without an argument the record is read from SIGNOFF_DIR")
    write(tmp_path / demux.RECORD, record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert demux.main(["demux"]) == 0
    assert "clk_q_max_ns = 0.5" in capsys.readouterr().out


def test_main_fails_on_missing_and_garbled_records(tmp_path, capsys):
    print("a missing record, a cut row, a missing vector and a stuck bit exit non-zero")
    assert demux.main(["demux", str(tmp_path / "absent.txt")]) == 1

    text = write(tmp_path / "good.txt", record()).read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[:-30])
    assert demux.main(["demux", str(cut)]) == 1

    data = record()
    del data[demux.bit_name(12)]
    assert demux.main(["demux", str(write(tmp_path / "short.txt", data))]) == 1

    data = record()
    data[demux.bit_name(5)] = np.full_like(data["time"], VDD)
    assert demux.main(["demux", str(write(tmp_path / "stuck.txt", data))]) == 1
    assert "clk_q" not in capsys.readouterr().out


def test_record_crossings_are_exact():
    print("the synthetic ramps cross mid-rail where they are told to")
    time = np.arange(0, 4e-9, STEP)
    wave = ramps(time, 0, [1.2345e-9, 2.5e-9])
    assert waves.crossings(time, wave, VDD / 2, True)[0] == pytest.approx(1.2345e-9, abs=1e-15)
    assert waves.crossings(time, wave, VDD / 2, False)[0] == pytest.approx(2.5e-9, abs=1e-15)
