"""Clock buffers' I/Q skew"""

import numpy as np
import pytest

from benches.lane import lane

VDD = 1.8
PERIOD = 1e-9
STEP = 1e-12
EDGE = 40e-12
STOP = 40e-9
NODES = {name: lane.WAVE_NODES[name] for name in ("ck_e", "ck_o", "ck_q", "ck_qb")}


def clock(time, rising):
    """A 1 GHz clock of trapezoids with 40 ps edges whose mid-rail rising crossings are at RISING modulo the period."""
    phase = (time - rising + EDGE / 2) % PERIOD
    up = np.clip(phase / EDGE, 0, 1)
    down = np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    return VDD * (up - down)


def record(lag_q=0.0, lag_qb=0.0, first=0.3e-9):
    """ck_e rising at FIRST, ck_o half a period later, and each Q phase a quarter period plus its lag after."""
    time = np.arange(0, STOP, STEP)
    rising = {"ck_e": first, "ck_o": first + PERIOD / 2, "ck_q": first + PERIOD / 4 + lag_q,
              "ck_qb": first + 3 * PERIOD / 4 + lag_qb}
    return {"time": time, **{NODES[name]: clock(time, edge) for name, edge in rising.items()}}


def test_iq_skew_known_lags():
    print("ck_q 3 ps late and ck_qb 7 ps early against I + T/4 over a 1 GHz record")
    skew_e, skew_o, period = lane.iq_skew(record(3e-12, -7e-12), VDD, 4e-9, STOP)
    assert skew_e == pytest.approx(3e-12, abs=0.05e-12)
    assert skew_o == pytest.approx(-7e-12, abs=0.05e-12)
    assert period == pytest.approx(PERIOD, rel=1e-4)


def test_iq_skew_unequal_sides_in_both_orders():
    print("each side keeps its own skew, whichever side is the larger")
    skew_e, skew_o, _ = lane.iq_skew(record(-9e-12, 2e-12), VDD, 4e-9, STOP)
    assert skew_e == pytest.approx(-9e-12, abs=0.05e-12) and skew_o == pytest.approx(2e-12, abs=0.05e-12)
    skew_e, skew_o, _ = lane.iq_skew(record(2e-12, -9e-12), VDD, 4e-9, STOP)
    assert skew_e == pytest.approx(2e-12, abs=0.05e-12) and skew_o == pytest.approx(-9e-12, abs=0.05e-12)


def test_iq_skew_swapped_quadrature_is_half_a_period_off():
    print("ck_q and ck_qb swapped put each Q edge half a period from where it belongs")
    swapped = record(3e-12, 3e-12)
    swapped[NODES["ck_q"]], swapped[NODES["ck_qb"]] = swapped[NODES["ck_qb"]], swapped[NODES["ck_q"]]
    skew_e, skew_o, _ = lane.iq_skew(swapped, VDD, 4e-9, STOP)
    assert abs(skew_e) == pytest.approx(PERIOD / 2 - 3e-12, abs=0.05e-12)
    assert abs(skew_o) == pytest.approx(PERIOD / 2 - 3e-12, abs=0.05e-12)


def test_iq_skew_takes_rising_edges_only():
    print("a Q clock with its duty cycle off moves its falling edges, not the skew")
    found = record(4e-12, 4e-12)
    time = found["time"]
    found[NODES["ck_q"]] = np.where((time - 0.3e-9 - PERIOD / 4 - 4e-12) % PERIOD < 0.6 * PERIOD, VDD, 0.0)
    skew_e, _, _ = lane.iq_skew(found, VDD, 4e-9, STOP)
    assert skew_e == pytest.approx(4e-12, abs=1.1e-12)


def test_iq_skew_rejects_missing_empty_or_garbled_records():
    print("a missing, empty, short, dead or garbled clock must raise")
    good = record()
    broken = []
    broken.append({key: value for key, value in good.items() if key != NODES["ck_qb"]})
    broken.append({key: value for key, value in good.items() if key != "time"})
    broken.append({key: np.array([]) for key in good})
    broken.append(dict(good, **{NODES["ck_q"]: np.full(good["time"].size, VDD / 4)}))
    broken.append(dict(good, **{NODES["ck_e"]: np.where(good["time"] < 6e-9, good[NODES["ck_e"]], 0.0)}))
    garbled = good[NODES["ck_o"]].copy()
    garbled[5000] = np.nan
    broken.append(dict(good, **{NODES["ck_o"]: garbled}))
    broken.append(dict(good, **{NODES["ck_q"]: good[NODES["ck_q"]][:-3]}))
    for case in broken:
        with pytest.raises(ValueError):
            lane.iq_skew(case, VDD, 4e-9, STOP)
