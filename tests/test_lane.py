"""Lane bench measurements"""

import dataclasses

import numpy as np
import pytest

from benches.lane import characterise, lane_bench, lanedeck, phase_table
from model import afe, prbs, pulse

UI = characterise.UI


def test_nearest_code_picks_the_instant_nearest_the_peak_in_either_half():
    print("instants 1/128 ns a code from 100 ps, the second half 1 ps later: the peak at 410 ps is nearest code 40")
    instants = 100e-12 + 1e-9 / 128 * np.arange(128)
    instants[64:] += 1e-12
    code, distance = afe.nearest_code(instants, 410e-12)
    assert code == 40 and distance == pytest.approx(2.5e-12)
    print("a peak one UI later is reached by the other half at the same code")
    assert afe.nearest_code(instants, 910e-12) == (40, pytest.approx(2.5e-12))
    print("a peak just before code 0's instant is reached by code 127, through the wrap, early by 1.8 ps")
    code, distance = afe.nearest_code(instants, 95e-12)
    assert code == 127 and distance == pytest.approx(-1.8125e-12)


def test_sampling_instants_take_the_table_shape_and_the_lane_delay():
    print("a table of 100 ps + 7.8125 ps a code, ck_e measured 5 ps later at code 16 on the lane")
    codes = np.array(phase_table.TABLE_CODES)
    table = phase_table.PhaseTable(codes=codes, ck_e=100e-12 + codes * 1e-9 / 128, ck_o=None, duty=None,
                                   period=1e-9)
    instants = characterise.sampling_instants(table, 230e-12, 16)
    base = characterise.BENCH_CROSSING + characterise.SLICER_APERTURE - characterise.START
    assert instants[16] == pytest.approx(base + 230e-12)
    assert instants[20] - instants[16] == pytest.approx(4e-9 / 128)
    assert instants[127] == pytest.approx(base + 105e-12 + 127e-9 / 128)
    print("a measured delay a whole period on gives the same instants")
    assert np.allclose(characterise.sampling_instants(table, 1.23e-9, 16), instants, rtol=0, atol=1e-16)
    print("a lane delay 5 ps earlier than the table moves every instant 10 ps against the first case")
    assert np.allclose(characterise.sampling_instants(table, 220e-12, 16), instants - 10e-12, rtol=0, atol=1e-16)
    print("without a lane delay the table's own delays place the instants")
    assert np.allclose(characterise.sampling_instants(table), instants - 5e-12, rtol=0, atol=1e-16)


def test_circular_mean_wraps():
    assert lanedeck.circular_mean([490e-12, 10e-12], UI) == pytest.approx(0.0, abs=1e-15) or \
        lanedeck.circular_mean([490e-12, 10e-12], UI) == pytest.approx(UI, abs=1e-15)
    assert lanedeck.circular_mean([100e-12, 120e-12, 600e-12], UI) == pytest.approx(106.67e-12, rel=1e-3)
    with pytest.raises(ValueError):
        lanedeck.circular_mean([0.0, UI / 2], UI)


def test_fit_dac_known_line():
    print("DAC fit of a known line, rising and falling")
    codes = np.array([0, 32, 64, 127])
    outputs = (codes - 63.5) * 7e-3
    slope, intercept = characterise.fit_dac(codes, outputs)
    assert slope == pytest.approx(7e-3)
    assert intercept == pytest.approx(-63.5 * 7e-3)
    slope, _ = characterise.fit_dac(codes, outputs[::-1])
    assert slope == pytest.approx(-7e-3, rel=0.1)
    with pytest.raises(ValueError):
        characterise.fit_dac(codes, np.array([0.0, np.nan, 0.1, 0.2]))
    with pytest.raises(ValueError):
        characterise.fit_dac(codes[:1], outputs[:1])


def synthetic_characterisation(level_volts, delay_e, vdd=1.8, step=2e-12):
    """A record shaped like the characterisation run: a pulse from idle, then the level run.

    Each symbol of the level run holds LEVEL_VOLTS[level] around its sampling instant 600 ps after its driver slot.
    """
    stop = characterise.START + len(characterise.CHARACTERISE_SIDE) * UI + characterise.CHARACTERISE_TAIL
    time = np.arange(0, stop, step)
    signal = np.zeros(time.size)

    # Hold each level-run symbol over its UI, delayed as the channel does
    for n, level in enumerate(characterise.LEVEL_RUN_LEVELS):
        begin = characterise.START + (characterise.LEVEL_RUN_FIRST + n) * UI + 350e-12
        signal[(time >= begin) & (time < begin + UI)] = level_volts[level]
    bump = np.clip(1 - np.abs(time - characterise.START - 600e-12) / UI, 0, None)
    signal = signal + 0.5 * prbs.LEVEL_VOLTS[2] * bump
    clock_e = np.where(((time - delay_e) % 1e-9) < 0.5e-9, vdd, 0.0)
    clock_o = vdd - clock_e
    return {"time": time, characterise.WAVE_NODES["dp"]: signal / 2, characterise.WAVE_NODES["dn"]: -signal / 2,
            characterise.WAVE_NODES["ck_e"]: clock_e, characterise.WAVE_NODES["ck_o"]: clock_o}


def test_characterisation_known_record():
    print("level means, pulse peak and clock delay of a synthetic record")
    level_volts = np.array([-0.3, -0.1, 0.1, 0.3])
    record = synthetic_characterisation(level_volts, delay_e=130e-12)
    result = characterise.analyse_characterisation(record, 1.8)
    assert result.level_means == pytest.approx(level_volts, abs=1e-9)
    assert result.level_values == pytest.approx(level_volts[characterise.LEVEL_RUN_LEVELS], abs=1e-9)
    assert result.peak_delay == pytest.approx(600e-12, abs=3e-12)
    assert result.cursors[0] == pytest.approx(0.5, rel=1e-2)
    assert result.cursors[1] == pytest.approx(0.0, abs=1e-3)
    assert max(result.cursors) == characterise.POST_CURSORS
    assert result.clock_delay == pytest.approx(130e-12, abs=3e-12)
    assert abs(result.duty_error) < 3e-12


def test_characterisation_rejects_swapped_levels():
    record = synthetic_characterisation(np.array([0.3, 0.1, -0.1, -0.3]), delay_e=130e-12)
    with pytest.raises(ValueError):
        characterise.analyse_characterisation(record, 1.8)


def test_characterisation_rejects_dead_clock():
    record = synthetic_characterisation(np.array([-0.3, -0.1, 0.1, 0.3]), delay_e=130e-12)
    record[characterise.WAVE_NODES["ck_e"]] = np.zeros_like(record["time"])
    with pytest.raises(ValueError):
        characterise.analyse_characterisation(record, 1.8)


def test_received_words_known_pattern():
    print("rx_data strobed at falling rx_clk")
    vdd, period, step = 1.8, 4e-9, 10e-12
    time = np.arange(0, 10 * period, step)
    record = {"time": time, characterise.WAVE_NODES["rx_clk"]: np.where((time % period) < period / 2, vdd, 0.0)}
    expected = [0x1234 + 977 * n & 0xFFFF for n in range(10)]
    index = np.minimum((time // period).astype(int), 9)
    for bit in range(16):
        record[f"v(rx_data{bit})"] = np.array([vdd * (expected[i] >> bit & 1) for i in index], dtype=float)
    strobes, words = lane_bench.received_words(record, vdd, 1e-9, time[-1])
    assert list(words) == expected[: words.size]
    assert strobes[0] == pytest.approx(period / 2, abs=step)


def test_received_words_reject_undecided_bit():
    vdd, period, step = 1.8, 4e-9, 10e-12
    time = np.arange(0, 6 * period, step)
    record = {"time": time, characterise.WAVE_NODES["rx_clk"]: np.where((time % period) < period / 2, vdd, 0.0)}
    for bit in range(16):
        record[f"v(rx_data{bit})"] = np.zeros_like(time)
    record["v(rx_data7)"] = np.full_like(time, vdd / 2)
    with pytest.raises(ValueError):
        lane_bench.received_words(record, vdd, 1e-9, time[-1])


def test_code_nodes_msb_first():
    codes = {name: 0 for name in lanedeck.CODE_NAMES}
    codes["ce_lo"] = 0b1000001
    nodes = lanedeck.code_nodes(codes)
    assert len(nodes) == 42
    assert nodes[:7] == ["code_hi", "0", "0", "0", "0", "0", "code_hi"]
    codes["co_hi"] = 128
    with pytest.raises(ValueError):
        lanedeck.code_nodes(codes)


def synthetic_lane(flip=None, vdd=1.8, step=5e-12, peak_delay=700e-12, start_symbol=0, delay_words=3,
                   symbols=lane_bench.LANE_SYMBOLS):
    """A lane record with known slicer-input levels, slicer clocks, rx_clk and rx_data words.

    Word w, strobed at the falling rx_clk edge at (4 w + 2) ns, holds symbols 8 (w - delay_words) onwards.
    """
    pattern = prbs.pam4_prbs7_symbols(start_symbol + symbols + lane_bench.SHIFTS[-1] + 8)
    levels = pattern[start_symbol:]
    stop = characterise.START + symbols * UI
    time = np.arange(0, stop + 2e-9, step)
    volts = np.array([-0.3, -0.1, 0.12, 0.3])

    # Hold each symbol's level around its sampling instant
    index = np.clip(np.rint((time - characterise.START - peak_delay) / UI).astype(int), 0, levels.size - 1)
    signal = volts[levels[index]]

    # Place the slicer clocks so that their sampling instants fall on the symbol centres
    phase = (time - characterise.START - peak_delay + characterise.SLICER_APERTURE) % (2 * UI)
    clock_e = np.where(phase < UI, vdd, 0.0)
    clock_o = vdd - clock_e

    # Build rx_data words of eight symbols, strobed at the falling rx_clk
    period = 8 * UI
    rx_clk = np.where((time % period) < period / 2, vdd, 0.0)
    word_index = (time // period).astype(int)
    record = {"time": time, characterise.WAVE_NODES["dp"]: signal / 2, characterise.WAVE_NODES["dn"]: -signal / 2,
              characterise.WAVE_NODES["ck_e"]: clock_e, characterise.WAVE_NODES["ck_o"]: clock_o, characterise.WAVE_NODES["rx_clk"]: rx_clk,
              characterise.WAVE_NODES["iavdd"]: np.full(time.size, -10e-3), characterise.WAVE_NODES["idvdd"]: np.full(time.size, -1e-3)}
    words = {}
    for word in np.unique(word_index):
        first = 8 * (word - delay_words)
        if first < 0:
            words[word] = 0
            continue
        bits = prbs.bits_from_levels(levels[first: first + 8])
        value = 0
        for k in range(8):
            value |= int(bits[2 * k]) << (2 * k + 1) | int(bits[2 * k + 1]) << (2 * k)
        words[word] = value
    if flip is not None:
        words[flip] ^= 1 << 6
    values = np.array([words[w] for w in word_index])
    for bit in range(16):
        record[f"v(rx_data{bit})"] = vdd * ((values >> bit) & 1).astype(float)
    return record, levels, stop, peak_delay


def test_analyse_lane_known_record():
    print("a clean synthetic lane gives no errors, its eyes, its pipeline delay and its energy")
    record, levels, stop, peak_delay = synthetic_lane()
    result = lane_bench.analyse_lane(record, levels, 1.8, stop, peak_delay)
    alignment = result["alignment"]
    assert alignment.errors == 0
    assert alignment.compared >= lane_bench.MIN_COMPARED
    assert alignment.shift == 0
    assert result["heights"] == pytest.approx([0.2, 0.22, 0.18], abs=1e-9)
    assert result["pipeline_s"] == pytest.approx(3 * 4e-9 + 2e-9 - characterise.START - peak_delay, abs=20e-12)
    assert result["analog_a"] == pytest.approx(10e-3)
    assert result["digital_a"] == pytest.approx(1e-3)


def test_analyse_lane_pipeline_follows_delay():
    print("one word less of demux delay takes exactly 4 ns off the pipeline")
    record, levels, stop, peak_delay = synthetic_lane(delay_words=2)
    result = lane_bench.analyse_lane(record, levels, 1.8, stop, peak_delay)
    assert result["alignment"].errors == 0
    assert result["alignment"].shift == 8
    assert result["pipeline_s"] == pytest.approx(2 * 4e-9 + 2e-9 - characterise.START - peak_delay, abs=20e-12)


def test_run_covers_every_position():
    print("the lane's PRBS7 run shows each half all 127 positions, and a run of 160 symbols does not")
    even, odd = set(), set()
    for first in lane_bench.RUN_STARTS:
        record, levels, stop, peak_delay = synthetic_lane(start_symbol=first)
        alignment = lane_bench.analyse_lane(record, levels, 1.8, stop, peak_delay)["alignment"]
        assert alignment.errors == 0
        assert alignment.compared >= 254
        seen_even, seen_odd = lane_bench.pattern_positions(alignment, first)
        even |= seen_even
        odd |= seen_odd
    assert len(even) == len(odd) == 127

    record, levels, stop, peak_delay = synthetic_lane(symbols=160)
    alignment = lane_bench.analyse_lane(record, levels, 1.8, stop, peak_delay)["alignment"]
    seen_even, seen_odd = lane_bench.pattern_positions(alignment, 0)
    assert alignment.errors == 0
    assert len(seen_even) < 127 and len(seen_odd) < 127


def test_analyse_lane_counts_one_wrong_symbol():
    record, levels, stop, peak_delay = synthetic_lane(flip=10)
    result = lane_bench.analyse_lane(record, levels, 1.8, stop, peak_delay)
    assert result["alignment"].errors == 1


def test_analyse_lane_dead_rx_data():
    record, levels, stop, peak_delay = synthetic_lane()
    for bit in range(16):
        record[f"v(rx_data{bit})"] = np.zeros_like(record["time"])
    result = lane_bench.analyse_lane(record, levels, 1.8, stop, peak_delay)
    assert result["alignment"].errors > 50


def synthetic_model(dc_gain=0.5):
    """The characterisation of a synthetic record and the model built from it, code 0 sampling 300 ps before the
    peak at 1/128 ns a code."""
    record = synthetic_characterisation(np.array([-0.3, -0.1, 0.1, 0.3]), delay_e=130e-12)
    characterisation = characterise.analyse_characterisation(record, 1.8)
    corner = characterise.Corner("tt", 1.8, None, None, None)
    codes = np.array(characterise.DAC_CODES)
    instants = characterisation.peak_delay - 300e-12 + np.arange(128) * 1e-9 / 128
    params = characterise.afe_parameters(corner, characterisation, dc_gain, codes, (codes - 63.5) * 6.84e-3, instants)
    return characterisation, params


def test_lane_model_is_nominal_whatever_the_logic_bench_uses():
    print("the lane's model has no offsets and no noise, and a +30 mV offset elsewhere leaves its codes alone")
    characterisation, params = synthetic_model()
    assert params.offsets_v == [0.0] * 6 and params.noise_v == 0.0
    before = afe.Afe(params).ideal_codes()
    logic_case = dataclasses.replace(params, offsets_v=[0.0, 0.0, 0.0, 0.0, 0.0, 0.030], noise_v=2e-3)
    assert afe.Afe(logic_case).ideal_codes()[5] != before[5]
    assert afe.Afe(params).ideal_codes() == before
    assert params.offsets_v == [0.0] * 6

    # The tail brings the cursors to the mid-band gain
    assert sum(params.cursors.values()) == pytest.approx(0.5, abs=3e-3)
    _, raised = synthetic_model(0.53)
    assert max(raised.cursors) > characterise.POST_CURSORS
    assert sum(raised.cursors.values()) == pytest.approx(0.53, abs=pulse.TAIL_FLOOR / (1 - pulse.TAIL_FALLBACK_RATIO))


def test_lane_model_keeps_the_pulse_and_every_eighth_instant():
    print("the model's pulse is the characterisation's on a 10 ps grid, and its table the instants of codes 0, 8, ...")
    characterisation, params = synthetic_model()
    assert params.pulse["step_s"] == pytest.approx(10e-12)
    grid = params.pulse["start_s"] + params.pulse["step_s"] * np.arange(len(params.pulse["volts"]))
    assert np.allclose(params.pulse["volts"], np.interp(grid, characterisation.pulse_time, characterisation.pulse))
    assert params.phase["codes"] == list(range(0, 128, 8))
    assert params.phase["instants_s"][5] == pytest.approx(characterisation.peak_delay - 300e-12 + 40e-9 / 128)
    print("code 38 samples 3.1 ps before the peak, and its main cursor is within 1 % of the peak's")
    assert afe.sampling_instant(params, 38) - characterisation.peak_delay == pytest.approx(-300e-12 + 38e-9 / 128)
    assert afe.cursors_at(params, 38)[0] == pytest.approx(params.cursors[0], rel=0.01)


def test_clock_source_starts_at_zero():
    print("the bench clock starts from zero at its delay, so the board capacitors charge to no offset")
    for crossing, delay in ((130e-12, 130e-12), (630e-12, 130e-12), (-70e-12, 430e-12)):
        lines = lanedeck.clock_source(crossing)
        for line in lines[:2]:
            words = line.split("sin(")[1].rstrip(")").split()
            offset, amplitude, frequency, start, damping, phase = (float(w) for w in words)
            assert offset == 0.0 and phase == 0.0 and damping == 0.0
            assert frequency == pytest.approx(2e9)
            assert start == pytest.approx(delay, abs=1e-15)
            assert abs(amplitude) == pytest.approx(lanedeck.CLOCK_AMPLITUDE)
        assert float(lines[0].split()[4]) == -float(lines[1].split()[4])


def test_characterisation_codes_near_training():
    print("the characterisation's fixed DAC codes: lo below mid below hi, each half alike")
    codes = characterise.CHARACTERISE_CODES
    assert set(codes) == set(characterise.lanedeck.CODE_NAMES)
    for half in "eo":
        assert codes[f"c{half}_lo"] < codes[f"c{half}_mid"] < codes[f"c{half}_hi"]
    assert codes["ce_hi"] == codes["co_hi"] and codes["ce_lo"] == codes["co_lo"]


def test_clock_delay_counts_from_the_bench_crossing():
    print("the clock delay is taken from the bench clock's own crossing, in both directions")
    record = synthetic_characterisation(np.array([-0.3, -0.1, 0.1, 0.3]), delay_e=130e-12)
    assert characterise.analyse_characterisation(record, 1.8, 100e-12).clock_delay == pytest.approx(30e-12, abs=3e-12)
    assert characterise.analyse_characterisation(record, 1.8, -100e-12).clock_delay == pytest.approx(230e-12, abs=3e-12)
    delay, duty = characterise.clock_delays(record, 1.8, 20e-12)
    assert delay == pytest.approx(110e-12, abs=3e-12) and abs(duty) < 3e-12


def test_midband_deck_drives_both_sides_and_loads_the_ctle():
    print("the mid-band deck drives p at +1 and n at -1 and loads dp and dn with six slicers in reset")
    corner = characterise.Corner("tt", 1.8, "header.spice", "cells.spice", None)
    codes = dict(characterise.CHARACTERISE_CODES)
    text = characterise.midband_deck(corner, codes)
    assert "vdrv_p drv_p 0 0 ac 1\n" in text and "vdrv_n drv_n 0 0 ac 1 180\n" in text
    assert sum(line.startswith("xsl_") and " dp dn " in line for line in text.splitlines()) == 6
    assert f"xdac_e_hi {characterise.noise.code_bits(codes['ce_hi'])} " in text
    assert "real(v(dp) - v(dn))" in text and "at=1e+06" in text
    assert "klu" not in text.lower()


def midband_log(midband, low):
    lines = []
    for label, gain in (("midband", midband), ("low", low)):
        if gain is not None:
            lines += [f"{label}_re = {gain.real:g}", f"{label}_im = {gain.imag:g}"]
    return "\n".join(lines) + "\n"


def test_midband_gain_reads_both_points(monkeypatch, tmp_path):
    print("mid-band gain from a known log, and a log without a point fails")
    corner = characterise.Corner("tt", 1.8, "header.spice", "cells.spice", tmp_path)
    codes = characterise.midscale_codes()
    monkeypatch.setattr(characterise.spice, "run", lambda *args: midband_log(0.6 + 0.008j, 0.59 + 0.035j))
    midband, low = characterise.midband_gain(corner, codes)
    assert midband == pytest.approx(abs(0.6 + 0.008j)) and low == pytest.approx(abs(0.59 + 0.035j))
    monkeypatch.setattr(characterise.spice, "run", lambda *args: midband_log(0.59 + 0.035j, 0.6 + 0.008j))
    assert characterise.midband_gain(corner, codes) == (pytest.approx(abs(0.59 + 0.035j)), pytest.approx(abs(0.6 + 0.008j)))
    monkeypatch.setattr(characterise.spice, "run", lambda *args: midband_log(0.6 + 0.008j, None))
    with pytest.raises(ValueError):
        characterise.midband_gain(corner, codes)
    monkeypatch.setattr(characterise.spice, "run", lambda *args: "midband_re =\nmidband_im =\nlow_re =\nlow_im =\n")
    with pytest.raises(ValueError):
        characterise.midband_gain(corner, codes)
