"""Waveform reading and PAM4 stimulus tests"""

import shutil
import subprocess

import numpy as np
import pytest

from benches.lane import stimulus, waves
from model.prbs import LEVEL_VOLTS, pam4_prbs7_symbols
from benches.lane.stimulus import EDGE, UI, driver_elements, driver_waveforms, write_driver


def write_wrdata(path, names, columns, header=True):
    lines = []
    if header:
        lines.append(" " + "".join(f"{name:<16}" for name in names))
    for row in zip(*columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def record(tmp_path):
    t = np.linspace(0, 4e-9, 41)
    a = np.sin(2 * np.pi * 1e9 * t)
    b = 2 * t / 1e-9
    path = write_wrdata(tmp_path / "good.txt", ["time", "v(a)", "b"], [t, a, b])
    return path, t, a, b


def test_read(record):
    print("reading a wrdata record")
    path, t, a, b = record
    data = waves.read(path, ["v(a)", "B"], end_time=4e-9, min_rows=41)
    assert set(data) == {"time", "v(a)", "B"}
    assert np.allclose(data["time"], t, rtol=1e-7)
    assert np.allclose(data["v(a)"], a, atol=1e-8)
    assert np.allclose(data["B"], b, rtol=1e-7)


def test_read_failures(record, tmp_path):
    print("rejecting missing, short and garbled records")
    path, t, a, b = record
    with pytest.raises(ValueError, match="no such"):
        waves.read(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(ValueError, match="no vector"):
        waves.read(path, ["v(c)"])
    with pytest.raises(ValueError, match="rows"):
        waves.read(path, ["v(a)"], min_rows=100)
    with pytest.raises(ValueError, match="ends"):
        waves.read(path, ["v(a)"], end_time=5e-9)

    # Cut the last row in the middle
    text = path.read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[:-20])
    with pytest.raises(ValueError, match="columns"):
        waves.read(cut, ["v(a)"])

    # Empty file, header only
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        waves.read(empty, ["v(a)"])
    header_only = tmp_path / "header.txt"
    header_only.write_text(text.splitlines()[0] + "\n")
    with pytest.raises(ValueError, match="rows"):
        waves.read(header_only, ["v(a)"])

    # NaN and time going back
    nan = a.copy()
    nan[7] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        waves.read(write_wrdata(tmp_path / "nan.txt", ["time", "v(a)"], [t, nan]), ["v(a)"])
    back = t.copy()
    back[[10, 11]] = back[[11, 10]]
    with pytest.raises(ValueError, match="time"):
        waves.read(write_wrdata(tmp_path / "back.txt", ["time", "v(a)"], [back, a]), ["v(a)"])


def test_read_needs_singlescale_and_names(record, tmp_path):
    print("rejecting records without wr_vecnames or wr_singlescale")
    path, t, a, b = record
    bare = write_wrdata(tmp_path / "bare.txt", [], [t, a], header=False)
    with pytest.raises(ValueError, match="wr_vecnames"):
        waves.read(bare, ["v(a)"])
    double = write_wrdata(tmp_path / "double.txt", ["time", "v(a)", "time", "b"], [t, a, t, b])
    with pytest.raises(ValueError, match="wr_singlescale"):
        waves.read(double, ["v(a)"])


def test_sample():
    print("sampling by linear interpolation")
    t = np.array([0.0, 1e-9, 2e-9])
    y = np.array([0.0, 1.0, -1.0])
    assert waves.sample(t, y, [0.25e-9, 1.5e-9, 2e-9]) == pytest.approx([0.25, 0.0, -1.0])
    for outside in ([-1e-12], [0.5e-9, 2.001e-9]):
        with pytest.raises(ValueError):
            waves.sample(t, y, outside)
    with pytest.raises(ValueError):
        waves.sample(t, y, [])
    with pytest.raises(ValueError):
        waves.sample(t[::-1], y, [1e-9])


def test_crossings():
    print("finding rising and falling crossings")
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert waves.crossings(t, y, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert waves.crossings(t, y, 0.25, rising=False) == pytest.approx([1.75, 3.75])
    assert waves.crossings(t, y, 2.0).size == 0


def test_driver_levels_and_edges():
    print("checking driver levels and edge timing")
    levels = np.array([0, 3, 3, 1, 2])
    start = 1e-9
    times, vp, vn = driver_waveforms(levels, vcm=1.2, start=start)
    assert (UI, EDGE) == (500e-12, 60e-12)
    assert (vp + vn) / 2 == pytest.approx(np.full(times.size, 1.2))

    # Open-circuit differential is twice the matched-load level
    centres = start + (np.arange(levels.size) + 0.5) * UI + EDGE
    differential = np.interp(centres, times, vp - vn)
    assert differential == pytest.approx(2 * LEVEL_VOLTS[levels], abs=1e-12)
    assert differential[[0, 1, 3]] == pytest.approx([-0.8, 0.8, -0.8 / 3], abs=1e-4)

    # Rising edge 0 to 3 spans exactly one edge time from the symbol boundary
    rising = waves.crossings(times, vp - vn, 0.0, rising=True)
    falling = waves.crossings(times, vp - vn, 0.0, rising=False)
    assert rising[0] == pytest.approx(start + UI + EDGE / 2)
    assert falling[0] == pytest.approx(start + 3 * UI + EDGE * 0.75)
    with pytest.raises(ValueError):
        driver_waveforms(levels, vcm=1.2, edge=UI)
    with pytest.raises(ValueError):
        driver_waveforms([], vcm=1.2)
    with pytest.raises(ValueError):
        driver_waveforms([0, 5], vcm=1.2)


def test_driver_element_text(tmp_path):
    print("writing the PWL source lines")
    text_p, text_n = driver_elements([0, 3], vcm=1.2, nodes=("dp", "dn"))
    assert text_p.splitlines()[0] == "Vdrvp dp 0 PWL("
    assert text_n.splitlines()[0] == "Vdrvn dn 0 PWL("
    points = np.array([line.split()[1:] for line in text_p.splitlines()[1:-1]], dtype=float)
    assert np.allclose(points, [[0, 0.8], [500e-12, 0.8], [560e-12, 1.6], [1e-9, 1.6]],
                       rtol=1e-9, atol=0)
    path_p, path_n = write_driver(tmp_path / "p.inc", tmp_path / "n.inc", [0, 3], vcm=1.2)
    assert path_p.read_text().startswith("Vdrvp drvp 0 PWL(")
    assert path_n.read_text().startswith("Vdrvn drvn 0 PWL(")


def test_driver_in_ngspice(tmp_path):
    print("running the driver into a matched load in ngspice")
    levels = pam4_prbs7_symbols(20)
    write_driver(tmp_path / "p.inc", tmp_path / "n.inc", levels, vcm=1.2, start=1e-9)
    deck = tmp_path / "driver.sp"
    deck.write_text(
        "PAM4 driver into a matched load\n"
        ".include p.inc\n.include n.inc\n"
        "Rsp drvp padp 50\nRsn drvn padn 50\n"
        "Rtp padp mid 50\nRtn padn mid 50\nVmid mid 0 1.2\n"
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        "tran 5p 11.5n\nwrdata driver.txt v(padp) v(padn)\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    data = waves.read(tmp_path / "driver.txt", ["v(padp)", "v(padn)"], end_time=11e-9)
    centres = 1e-9 + (np.arange(20) + 0.5) * UI + EDGE / 2
    pad = waves.sample(data["time"], data["v(padp)"] - data["v(padn)"], centres)
    assert pad == pytest.approx(LEVEL_VOLTS[levels], abs=1e-6)


def test_driver_idle_lead_in():
    print("an idle driver holds the CM until the first symbol")
    times, vp, vn = driver_waveforms([3, 0], vcm=1.0, start=1e-9, idle=True)
    assert np.allclose(times[:4], [0, 1e-9, 1e-9 + EDGE, 1.5e-9])
    assert np.allclose(vp[:3], [1.0, 1.0, 1.4])
    assert np.allclose(vn[:3], [1.0, 1.0, 0.6])
    with pytest.raises(ValueError):
        driver_waveforms([3, 0], vcm=1.0, start=0.0, idle=True)


def test_behavioural_driver_follows_the_pwl_points(tmp_path):
    print("running the behavioural driver beside a PWL source in ngspice")
    levels = pam4_prbs7_symbols(20)
    times, plus, _ = driver_waveforms(levels, vcm=1.2, start=1e-9, idle=True)
    source = stimulus.pwl_source("bdrv_p", "drv_b", "0", times, plus)
    assert source.splitlines()[0] == "bdrv_p drv_b 0 v = pwl(time,"
    assert source.rstrip().endswith(")")
    deck = tmp_path / "driver.sp"
    deck.write_text("behavioural PAM4 driver against a PWL source\n" + source
                    + stimulus.pwl_element("vdrv_p", "drv_v", "0", times, plus)
                    + "rb drv_b 0 50\nrv drv_v 0 50\n"
                    ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                    "tran 2p 11.5n 0 2p\nwrdata driver.txt v(drv_b) v(drv_v)\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    data = waves.read(tmp_path / "driver.txt", ["v(drv_b)", "v(drv_v)"], end_time=11e-9)
    assert np.max(np.abs(data["v(drv_b)"] - data["v(drv_v)"])) < 1e-6
    moments = np.linspace(0.5e-9, 11e-9, 400)
    assert waves.sample(data["time"], data["v(drv_b)"], moments) == pytest.approx(np.interp(moments, times, plus),
                                                                                 abs=1e-6)


@pytest.mark.parametrize("times, volts", [([0.0], [1.0]), ([0.0, 1e-9], [1.0]), ([0.0, 0.0], [1.0, 2.0]),
                                          ([0.0, np.nan], [1.0, 2.0])])
def test_behavioural_driver_refuses_bad_points(times, volts):
    with pytest.raises(ValueError):
        stimulus.pwl_source("bdrv_p", "drv_p", "0", times, volts)
