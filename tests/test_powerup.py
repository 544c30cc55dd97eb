"""Power-up settle time tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

from benches.blocks import powerup
from tests.conftest import ROOT

FINALS = {"v(vcm_rx)": 1.2, "v(vcm_ck)": 1.1, "v(padp)": 1.2, "v(padn)": 1.2, "v(ckpadp)": 1.1, "v(ckpadn)": 1.1,
          "v(drv_p)": 0.0}
STEP_MIDPOINT = 1.00005e-3


def write_record(path, time, columns):
    lines = [" time " + " ".join(powerup.NODES)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in zip(time, *(columns[name] for name in powerup.NODES))]
    path.write_text("\n".join(lines) + "\n")


def rise(time, final, tau):
    return final * (1 - np.exp(-time / tau))


def ramp_columns(time, tau_data, tau_clock, drive=0.0):
    data, clock = rise(time, 1.2, tau_data), rise(time, 1.1, tau_clock)
    return {"v(vcm_rx)": data, "v(padp)": data, "v(padn)": data,
            "v(vcm_ck)": clock, "v(ckpadp)": clock, "v(ckpadn)": clock, "v(drv_p)": np.full(time.size, drive)}


def step_columns(time, tau, kicks):
    after = time >= STEP_MIDPOINT
    padp, padn = (np.where(after, 1.2 + kick * np.exp(-(time - STEP_MIDPOINT) / tau), 1.2) for kick in kicks)
    drive = np.clip((time - (STEP_MIDPOINT - 50e-9)) / 100e-9, 0, 1) * 1.6
    clock = np.full(time.size, 1.1)
    return {"v(vcm_rx)": (padp + padn) / 2, "v(padp)": padp, "v(padn)": padn,
            "v(vcm_ck)": clock, "v(ckpadp)": clock, "v(ckpadn)": clock, "v(drv_p)": drive}


def write_case(folder, tau_clock_0v=0.9e-3, tau_clock_1v6=0.8e-3, tau_step=0.45e-3, kicks=(1.5, 1.4)):
    time = np.arange(0, 12e-3 + 1e-9, 4e-6)
    write_record(folder / powerup.FINAL, time[:11], {name: np.full(11, value) for name, value in FINALS.items()})
    write_record(folder / powerup.RAMPS["0 V"], time, ramp_columns(time, 0.4e-3, tau_clock_0v))
    write_record(folder / powerup.RAMPS["1.6 V"], time, ramp_columns(time, 0.4e-3, tau_clock_1v6, drive=1.6))
    step_time = np.unique(np.concatenate([np.arange(0, 10e-3 + 1e-9, 4e-6), [STEP_MIDPOINT - 50e-9, STEP_MIDPOINT,
                                                                             STEP_MIDPOINT + 50e-9]]))
    write_record(folder / powerup.STEP, step_time, step_columns(step_time, tau_step, kicks))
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


def test_script_exit(tmp_path):
    print("checking that the post script prints figures and exits non-zero on a missing record")
    command = [sys.executable, "-m", "benches.blocks.powerup"]
    environment = dict(os.environ, SIGNOFF_DIR=str(write_case(tmp_path)))
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "cm_settle_us = " in done.stdout and "cm_recover_us = " in done.stdout

    (tmp_path / powerup.STEP).unlink()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
