"""Power-up settle time and pad rating tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

from benches.blocks import powerup
from tests.conftest import ROOT

FINALS = {"v(vcm_rx)": 1.2, "v(vcm_ck)": 1.1, "v(padp)": 1.2, "v(padn)": 1.2, "v(ckpadp)": 1.1, "v(ckpadn)": 1.1,
          "v(xctle.gp)": 1.2, "v(xctle.gn)": 1.2, "v(avdd)": 1.8, "v(drv_p)": 0.0, "v(drv_n)": 0.0,
          "v(ck_src_p)": 0.0, "v(ck_src_n)": 0.0}
STEP_MIDPOINT = 1.00005e-3
SEARCH_TIME = np.linspace(0, 40e-6, 401)
SEARCH_AT = 20e-6
DATA_LIMIT = 0.28
CLOCK_LIMIT = 0.61


def write_record(path, time, columns, nodes=powerup.NODES):
    lines = [" time " + " ".join(nodes)]
    rows = zip(time, *(columns[name] for name in nodes))
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def rise(time, final, tau):
    return final * (1 - np.exp(-time / tau))


def held(time, changes=None):
    """Every node of a record at its final value, except those in CHANGES."""
    columns = {name: np.full(time.size, value) for name, value in FINALS.items()}
    for name, value in (changes or {}).items():
        columns[name] = np.broadcast_to(np.asarray(value, dtype=float), time.shape).copy()
    return columns


def ramp_columns(time, tau_data, tau_clock, drive=0.0):
    data, clock = rise(time, 1.2, tau_data), rise(time, 1.1, tau_clock)
    return held(time, {"v(vcm_rx)": data, "v(padp)": data, "v(padn)": data, "v(xctle.gp)": data,
                       "v(xctle.gn)": data, "v(vcm_ck)": clock, "v(ckpadp)": clock, "v(ckpadn)": clock,
                       "v(drv_p)": drive, "v(drv_n)": drive})


def step_columns(time, tau, kicks):
    after = time >= STEP_MIDPOINT
    padp, padn = (np.where(after, 1.2 + kick * np.exp(-(time - STEP_MIDPOINT) / tau), 1.2) for kick in kicks)
    drive = np.clip((time - (STEP_MIDPOINT - 50e-9)) / 100e-9, 0, 1) * 1.6
    level = 0.4 * (drive > 1.59)
    return held(time, {"v(vcm_rx)": (padp + padn) / 2, "v(padp)": padp, "v(padn)": padn, "v(xctle.gp)": padp,
                       "v(xctle.gn)": padn, "v(drv_p)": drive + level, "v(drv_n)": drive - level})


def stepped(time, base, step, level, tau=0.4e-3):
    """A pad that jumps by STEP plus LEVEL at SEARCH_AT and decays, the level faster than the step."""
    after = time >= SEARCH_AT
    since = np.where(after, time - SEARCH_AT, 0)
    return base + after * (step * np.exp(-since / tau) + level * np.exp(-since / 10e-6))


def search_columns(data_step, clock_step):
    """A search trial whose worst data pad peaks at 1.67 V + DATA_STEP and worst clock pad at 1.34 V + CLOCK_STEP."""
    time = SEARCH_TIME
    after = (time >= SEARCH_AT).astype(float)
    padp, padn = stepped(time, 1.47, data_step, 0.2), stepped(time, 1.47, data_step, -0.2)
    ckpadp, ckpadn = stepped(time, 1.14, clock_step, 0.2), stepped(time, 1.14, clock_step, -0.2)
    return held(time, {"v(padp)": padp, "v(padn)": padn, "v(xctle.gp)": padp - 0.001, "v(xctle.gn)": padn,
                       "v(ckpadp)": ckpadp, "v(ckpadn)": ckpadn, "v(avdd)": 1.89,
                       "v(drv_p)": after * (data_step + 0.4), "v(drv_n)": after * (data_step - 0.4),
                       "v(ck_src_p)": after * (clock_step + 0.4), "v(ck_src_n)": after * (clock_step - 0.4)})


def write_searches(folder, data_limit=DATA_LIMIT, clock_limit=CLOCK_LIMIT, trials=10):
    """Bisect each limit as the deck does and write one record a trial."""
    for kind, limit in (("data", data_limit), ("clock", clock_limit)):
        low, high = 0.0, 1.6
        for trial in range(trials):
            middle = (low + high) / 2
            steps = (middle, 0.0) if kind == "data" else (0.0, middle)
            write_record(folder / f"{powerup.SEARCHES[kind]}{trial}", SEARCH_TIME, search_columns(*steps))
            low, high = (low, middle) if middle > limit else (middle, high)
    return folder


def write_case(folder, tau_clock_0v=0.9e-3, tau_clock_1v6=0.8e-3, tau_step=0.45e-3, kicks=(1.5, 1.4)):
    time = np.arange(0, 12e-3 + 1e-9, 4e-6)
    write_record(folder / powerup.FINAL, time[:11], held(time[:11]))
    write_record(folder / powerup.RAMPS["0 V"], time, ramp_columns(time, 0.4e-3, tau_clock_0v))
    write_record(folder / powerup.RAMPS["1.6 V"], time, ramp_columns(time, 0.4e-3, tau_clock_1v6, drive=1.6))
    step_time = np.unique(np.concatenate([np.arange(0, 10e-3 + 1e-9, 4e-6), [STEP_MIDPOINT - 50e-9, STEP_MIDPOINT,
                                                                             STEP_MIDPOINT + 50e-9]]))
    write_record(folder / powerup.STEP, step_time, step_columns(step_time, tau_step, kicks))
    write_searches(folder)
    write_record(folder / powerup.RATED, SEARCH_TIME, search_columns(0.27, 0.59))
    return folder


def test_known_exponential():
    print("checking rising and falling exponentials against tau ln(A / band)")
    time = np.arange(0, 12e-3, 4e-6)
    for tau, size in ((0.4e-3, 1.2), (0.9e-3, -1.1), (0.25e-3, 1.6)):
        values = 1.0 - size * np.exp(-time / tau)
        expected = tau * np.log(abs(size) / powerup.BAND)
        assert powerup.settle_time(time, values, 1.0) == pytest.approx(expected, rel=0.01)


def test_never_settles():
    print("rejecting a record that ends outside the band or enters it only in its last tenth")
    time = np.arange(0, 12e-3, 4e-6)
    with pytest.raises(ValueError, match="outside the band"):
        powerup.settle_time(time, rise(time, 1.2, 10e-3), 1.2)
    with pytest.raises(ValueError, match="last tenth"):
        powerup.settle_time(time, rise(time, 1.2, 2.75e-3), 1.2)


def test_leaves_and_returns():
    print("checking that a record which leaves the band and comes back gives its last entry")
    time = np.arange(0, 12e-3, 1e-6)
    bump = np.clip(0.06 * (1 - np.abs(time - 5.5e-3) / 0.5e-3), 0, None)
    values = rise(time, 1.2, 0.4e-3) + bump
    assert powerup.settle_time(time, values, 1.2) == pytest.approx(5.5e-3 + 0.5e-3 * 2 / 3, abs=1e-7)


def test_start_and_settled_record():
    print("checking a start time and a record that holds inside the band")
    time = np.arange(0, 10e-3, 4e-6)
    assert powerup.settle_time(time, np.full(time.size, 1.2), 1.2) == 0
    assert powerup.settle_time(time, np.full(time.size, 1.2), 1.2, start=1e-3) == 1e-3
    values = np.where(time < 1e-3, 1.2, 1.2 + 0.5 * np.exp(-(time - 1e-3) / 0.3e-3))
    assert powerup.settle_time(time, values, 1.2, start=1e-3) - 1e-3 == pytest.approx(0.3e-3 * np.log(25), rel=0.01)


def test_worst_in_either_order():
    print("checking that the slower signal is picked in either order")
    time = np.arange(0, 12e-3, 4e-6)
    slow, fast = rise(time, 1.1, 0.9e-3), rise(time, 1.2, 0.4e-3)
    for signals in ({"a": slow, "b": fast}, {"b": fast, "a": slow}):
        name, settled = powerup.worst_settle(time, signals, {"a": 1.1, "b": 1.2})
        assert name == "a"
        assert settled == pytest.approx(0.9e-3 * np.log(55), rel=0.01)


def test_stress_in_both_polarities():
    print("a node is rated by its highest value over vss or by avdd less its lowest, whichever is larger")
    time = np.linspace(0, 1e-3, 1001)
    supply = np.full(time.size, 1.8)
    bump = np.exp(-((time - 0.3e-3) / 20e-6) ** 2)
    dip = np.exp(-((time - 0.7e-3) / 20e-6) ** 2)

    # Rise to 1.9 V and dip to 0.8 V: the rise is smaller about the 1.4 V bias but is the one that breaks 1.95 V first
    volts, side = powerup.node_stress(1.4 + 0.5 * bump - 0.6 * dip, supply)
    assert (volts, side) == (pytest.approx(1.9, abs=1e-6), "above vss")

    # Rise to 1.6 V and dip to -0.25 V: avdd less the dip, 2.05 V, is the stress
    volts, side = powerup.node_stress(1.4 + 0.2 * bump - 1.65 * dip, supply)
    assert (volts, side) == (pytest.approx(2.05, abs=1e-6), "under avdd")

    # The supply is the record's own, not a constant
    volts, side = powerup.node_stress(1.4 - 1.65 * dip, supply + 0.09)
    assert (volts, side) == (pytest.approx(2.14, abs=1e-6), "under avdd")


def test_worst_node_in_either_order():
    print("the most stressed node is picked in either order")
    time = np.linspace(0, 1e-3, 101)
    record = held(time, {"v(padp)": 1.4 + 0.5 * (time > 0.5e-3), "v(xctle.gn)": 1.4 + 0.52 * (time > 0.2e-3)})
    for nodes in (["v(padp)", "v(xctle.gn)"], ["v(xctle.gn)", "v(padp)"]):
        node, volts, side = powerup.worst_stress(record, nodes)
        assert (node, side) == ("v(xctle.gn)", "above vss")
        assert volts == pytest.approx(1.92)


def test_missing_or_garbled_node_fails(tmp_path):
    print("a rated record with a node left out, or a number garbled, fails")
    record = held(SEARCH_TIME)
    del record["v(xctle.gn)"]
    with pytest.raises(ValueError, match="no v\\(xctle.gn\\)"):
        powerup.worst_stress(record)
    with pytest.raises(ValueError, match="no nodes"):
        powerup.worst_stress(held(SEARCH_TIME), {})
    with pytest.raises(ValueError, match="NaN"):
        powerup.node_stress(np.array([1.4, np.nan, 1.4]), np.full(3, 1.8))

    nodes = [name for name in powerup.NODES if name != "v(xctle.gn)"]
    write_record(tmp_path / powerup.RATED, SEARCH_TIME, search_columns(0.27, 0.59), nodes)
    with pytest.raises(ValueError, match="no vector"):
        powerup.rated_figures(tmp_path)

    write_record(tmp_path / powerup.RATED, SEARCH_TIME, search_columns(0.27, 0.59))
    rated = tmp_path / powerup.RATED
    lines = rated.read_text().splitlines()
    lines[200] = lines[200].replace("e+", "q+", 1)
    rated.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="unreadable"):
        powerup.rated_figures(tmp_path)


def test_rated_figures(tmp_path):
    print("checking the stated steps and each node's peak in a known record")
    write_record(tmp_path / powerup.RATED, SEARCH_TIME, search_columns(0.27, 0.59))
    figures = powerup.rated_figures(tmp_path)
    assert figures["data_step_v"] == pytest.approx(0.27)
    assert figures["clock_step_v"] == pytest.approx(0.59)
    assert figures["rated_padp_v"] == pytest.approx(1.94)
    assert figures["rated_gatep_v"] == pytest.approx(1.939)
    assert figures["rated_padn_v"] == pytest.approx(1.47 + 0.27 * np.exp(-20e-6 / 0.4e-3) - 0.2 * np.exp(-2))
    assert figures["rated_ckpadp_v"] == pytest.approx(1.93)
    assert figures["rated_peak_v"] == pytest.approx(1.94)


def test_largest_step():
    print("the largest passing step of a bracketing search, the trials in either order")
    trials = [(0.8, 2.47), (0.4, 2.07), (0.2, 1.87), (0.3, 1.97), (0.25, 1.92), (0.275, 1.945), (0.2875, 1.9575),
              (0.28125, 1.95125), (0.278125, 1.948125), (0.2796875, 1.9496875)]
    for ordered in (trials, trials[::-1]):
        assert powerup.largest_step(ordered, resolution=0.002) == pytest.approx(0.2796875)

    with pytest.raises(ValueError, match="every searched step"):
        powerup.largest_step([(0.8, 2.47), (0.4, 2.07)])
    with pytest.raises(ValueError, match="not bracketed"):
        powerup.largest_step([(0.1, 1.77), (0.2, 1.87)])
    with pytest.raises(ValueError, match="fails below"):
        powerup.largest_step([(0.2, 1.97), (0.3, 1.9), (0.31, 2.0)])
    with pytest.raises(ValueError, match="brackets the limit only"):
        powerup.largest_step([(0.2, 1.87), (0.4, 2.07)])
    with pytest.raises(ValueError, match="no search trials"):
        powerup.largest_step([])


def test_search_figures(tmp_path):
    print("checking the largest data and clock steps from bisection records of known limits")
    figures = powerup.search_figures(write_searches(tmp_path))
    assert DATA_LIMIT - 1.6 / 2 ** 10 <= figures["data_step_max_v"] <= DATA_LIMIT
    assert CLOCK_LIMIT - 1.6 / 2 ** 10 <= figures["clock_step_max_v"] <= CLOCK_LIMIT


def test_search_records_fail(tmp_path):
    print("rejecting a missing search, a short one, a stray record name and a clock that steps in the data search")
    with pytest.raises(ValueError, match="no records of the data"):
        powerup.search_figures(tmp_path)

    write_searches(tmp_path, trials=4)
    with pytest.raises(ValueError, match="brackets the limit only"):
        powerup.search_figures(tmp_path)

    write_searches(tmp_path)
    (tmp_path / f"{powerup.SEARCHES['clock']}x").write_text("")
    with pytest.raises(ValueError, match="not a numbered"):
        powerup.search_figures(tmp_path)
    (tmp_path / f"{powerup.SEARCHES['clock']}x").unlink()

    write_record(tmp_path / f"{powerup.SEARCHES['data']}3", SEARCH_TIME, search_columns(0.3, 0.1))
    with pytest.raises(ValueError, match="clock CM steps in the data search"):
        powerup.search_figures(tmp_path)


def test_figures(tmp_path):
    print("checking the bench figures of known records, the slower ramp in either run")
    for tau_0v, tau_1v6 in ((0.9e-3, 0.8e-3), (0.8e-3, 0.9e-3)):
        figures = powerup.settle_figures(write_case(tmp_path, tau_clock_0v=tau_0v, tau_clock_1v6=tau_1v6))
        assert figures["cm_settle_us"] == pytest.approx(0.9e3 * np.log(1.1 / powerup.BAND), rel=0.01)
    assert figures["cm_recover_us"] == pytest.approx(450 * np.log(1.5 / powerup.BAND), rel=0.01)

    print("checking the recovery from the step and the higher pad in either place")
    for kicks in ((1.5, 1.3), (1.3, 1.5)):
        figures = powerup.settle_figures(write_case(tmp_path, kicks=kicks))
        assert figures["cm_recover_us"] == pytest.approx(450 * np.log(1.5 / powerup.BAND), rel=0.01)
        assert figures["pad_peak_v"] == pytest.approx(2.7, abs=1e-6)


def test_step_missing():
    print("rejecting a step record whose driver does not step")
    time = np.arange(0, 1e-3, 1e-6)
    with pytest.raises(ValueError, match="does not step"):
        powerup.step_time(time, np.zeros(time.size))


def test_missing_and_garbled(tmp_path):
    print("rejecting missing and garbled records")
    write_case(tmp_path)
    (tmp_path / powerup.RAMPS["1.6 V"]).unlink()
    with pytest.raises(ValueError, match="no such"):
        powerup.settle_figures(tmp_path)

    write_case(tmp_path)
    step = tmp_path / powerup.STEP
    lines = step.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    step.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="unreadable"):
        powerup.settle_figures(tmp_path)

    write_case(tmp_path)
    final = tmp_path / powerup.FINAL
    final.write_text(final.read_text()[:-30])
    with pytest.raises(ValueError, match="columns"):
        powerup.settle_figures(tmp_path)

    write_case(tmp_path)
    (tmp_path / powerup.RATED).unlink()
    with pytest.raises(ValueError, match="no such"):
        powerup.all_figures(tmp_path)


def test_script_exit(tmp_path):
    print("checking that the post script prints figures and exits non-zero on a missing record")
    command = [sys.executable, "-m", "benches.blocks.powerup"]
    environment = dict(os.environ, SIGNOFF_DIR=str(write_case(tmp_path)))
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name in ("cm_settle_us", "cm_recover_us", "pad_peak_v", "data_step_max_v", "clock_step_max_v",
                 "rated_peak_v", "rated_gaten_v"):
        assert f"\n{name} = " in done.stdout

    (tmp_path / powerup.STEP).unlink()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
