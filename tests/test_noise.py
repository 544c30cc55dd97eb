"""Noise and clock jitter tests"""

import math

import numpy as np
import pytest

from benches.lane import noise

LOG = """Circuit: giera ckbuf noise tt
op_s2p_v = 0.871859
noise_s2p_v = 0.0200639
ctle_noise_v = 6.70651e-04
"""


def test_figures_are_read_from_an_ngspice_log():
    print("read three figures from a log")
    figures = noise.read_figures(LOG, ["op_s2p_v", "noise_s2p_v", "ctle_noise_v"])
    assert figures == {"op_s2p_v": 0.871859, "noise_s2p_v": 0.0200639, "ctle_noise_v": 6.70651e-04}


@pytest.mark.parametrize("text", [LOG.replace("noise_s2p_v = 0.0200639", ""),
                                  LOG.replace("0.0200639", "nan"),
                                  LOG.replace("0.0200639", "inf"),
                                  LOG.replace("0.0200639", "1e"),
                                  ""])
def test_a_missing_or_garbled_figure_fails(text):
    print("refuse a log that lacks noise_s2p_v or gives it as no number")
    with pytest.raises(ValueError):
        noise.read_figures(text, ["op_s2p_v", "noise_s2p_v"])


@pytest.mark.parametrize("value", [0.0, -2e-4])
def test_zero_or_negative_noise_is_refused(value):
    print(f"refuse a noise figure of {value} V rms")
    with pytest.raises(ValueError):
        noise.positive_noise({"ctle_noise_v": value}, ["ctle_noise_v"])


def test_slope_at_the_crossings_of_a_sine():
    # 1 GHz, 0.9 V amplitude about 0.9 V: the slope at the mid-level crossings is 2 pi f A = 5.655 mV/ps
    time = np.arange(0, 5e-9, 1e-12)
    values = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rising = noise.crossing_slopes(time, values, 0.9, rising=True, after=0.5e-9)
    falling = noise.crossing_slopes(time, values, 0.9, rising=False, after=0.5e-9)
    print(f"slopes (mV/ps) rising {np.round(rising * 1e-9, 4)}, falling {np.round(falling * 1e-9, 4)}")
    assert rising == pytest.approx(np.full(rising.size, 2 * np.pi * 1e9 * 0.9), rel=1e-4)
    assert falling == pytest.approx(np.full(falling.size, -2 * np.pi * 1e9 * 0.9), rel=1e-4)
    assert rising.size == 4 and falling.size == 4


def test_rise_time_of_a_trapezoid():
    # Edges of 100 ps from 0 to 1.8 V: 20 % to 80 % takes 60 ps
    time = np.arange(0, 4e-9, 1e-12)
    phase = time % 1e-9
    values = 1.8 * np.clip(np.minimum(phase / 100e-12, (600e-12 - phase) / 100e-12), 0, 1)
    found = noise.rise_time(time, values, 0.36, 1.44, after=0.5e-9)
    print(f"rise time {found * 1e12:.2f} ps")
    assert found == pytest.approx(60e-12, abs=0.5e-12)


def test_jitter_is_noise_over_slope():
    # 20 mV rms over 13 mV/ps is 1.538 ps rms, whichever way the edge goes
    print("20 mV over 13 mV/ps, rising and falling; refuse a flat edge and a nan noise")
    assert noise.jitter(20e-3, 13e-3 / 1e-12) == pytest.approx(20 / 13 * 1e-12)
    assert noise.jitter(20e-3, -13e-3 / 1e-12) == pytest.approx(20 / 13 * 1e-12)
    with pytest.raises(ValueError):
        noise.jitter(20e-3, 0.0)
    with pytest.raises(ValueError):
        noise.jitter(math.nan, 1e10)


def test_no_crossing_fails():
    time = np.arange(0, 1e-9, 1e-12)
    print("refuse a flat record with no crossing")
    with pytest.raises(ValueError):
        noise.crossing_slopes(time, np.full(time.size, 0.2), 0.9)
    with pytest.raises(ValueError):
        noise.rise_time(time, np.full(time.size, 0.2), 0.36, 1.44)


def test_noise_decks_keep_klu_off_and_feed_the_supply_from_vdd():
    codes = [39, 63, 88, 39, 63, 88]
    decks = [noise.ctle_deck("giera CTLE noise nokit", "header.spice", "cells.spice", "/root", codes),
             noise.clock_deck("giera clock path noise nokit", "header.spice", "cells.spice", ["0"] * 64)]
    print("both decks: a title line, no KLU, avdd from {vdd}, a noise run each")
    for text in decks:
        assert text.splitlines()[0].startswith("giera ")
        assert ".option klu" not in text.lower()
        assert "vavdd avdd 0 {vdd}" in text
        assert "noise v(" in text
    assert decks[0].count(" slicer\n") == 6 and decks[0].count(" thr_dac\n") == 6
    assert "xdac_e_hi code_hi 0 code_hi code_hi 0 0 0" in decks[0] and "v(rp_e_hi,rn_e_hi)" in decks[0]
    with pytest.raises(ValueError):
        noise.ctle_deck("giera", "h", "n", "/root", [128, 63, 88, 39, 63, 88])
