"""Channel model tests"""

import math
import os
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from benches.lane import digital_load
from model import channel

ROOT = Path(__file__).resolve().parents[1]


def run_ngspice(folder, body):
    """Run a deck around the written subcircuit and return its wrdata table."""
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    channel.write_spice(channel.NOMINAL, folder / "channel.spice")
    deck = folder / "check.sp"
    deck.write_text("channel check\n.include channel.spice\n" + body + "\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([executable, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    table = folder / "out.txt"
    assert table.exists(), result.stdout + result.stderr
    return np.loadtxt(table)


def test_s21_matches_ngspice_ac(tmp_path):
    lines = [
        "vsrcp srcp 0 dc 0 ac 1",
        "vsrcn srcn 0 dc 0 ac -1",
        "rsrcp srcp inp 50",
        "rsrcn srcn inn 50",
        "xchannel inp inn outp outn channel",
        "rloadp outp 0 50",
        "rloadn outn 0 50",
        ".control",
        "set wr_singlescale",
        "ac dec 10 100meg 10g",
        "wrdata out.txt v(outp) v(outn)",
        ".endc",
    ]
    table = run_ngspice(tmp_path, "\n".join(lines))
    freq = table[:, 0]
    assert np.any(np.isclose(freq, 1e9, rtol=1e-9))

    # Compare each side, sourced with 1 V of the 2 V pair
    model = channel.s21(channel.NOMINAL, freq)
    model_db = 20 * np.log10(np.abs(model))
    for name, column, sign in (("p", 1, 2.0), ("n", 3, -2.0)):
        side = sign * (table[:, column] + 1j * table[:, column + 1])
        error_db = np.abs(20 * np.log10(np.abs(side)) - model_db)
        error_phase = np.abs(np.angle(side / model))
        at_1g = np.argmin(np.abs(freq - 1e9))
        print(f"side {name}: {-20 * np.log10(abs(side[at_1g])):.4f} dB at 1 GHz (model {-model_db[at_1g]:.4f}), "
              f"worst {error_db.max():.4f} dB and {error_phase.max():.4f} rad up to 10 GHz")
        assert error_db.max() < 0.05
        assert error_phase.max() < 0.01


def test_pulse_matches_ngspice_transient(tmp_path):
    ui, edge = channel.UI, channel.EDGE
    lines = [
        f"vsrcp srcp 0 pulse(0 1 0 {edge:g} {edge:g} {ui - edge:g} 1)",
        "rsrcp srcp inp 50",
        "rsrcn inn 0 50",
        "xchannel inp inn outp outn channel",
        "rloadp outp 0 50",
        "rloadn outn 0 50",
        ".control",
        "tran 1p 4n 0 1p",
        "wrdata out.txt v(outp)",
        ".endc",
    ]
    table = run_ngspice(tmp_path, "\n".join(lines))
    time, simulated = table[:, 0], table[:, 1]

    model_time, model_response = channel.pulse_response(channel.NOMINAL, ui, edge)
    model = np.interp(time, model_time, model_response)
    peak = model.max()
    error = np.max(np.abs(simulated - model)) / peak
    model_peak = time[np.argmax(model)]
    simulated_peak = time[np.argmax(simulated)]
    print(f"peak {peak * 1e3:.2f} mV at {model_peak * 1e12:.0f} ps (ngspice {simulated_peak * 1e12:.0f} ps), "
          f"worst difference {error * 100:.3f} % of the peak")
    assert error < 0.03
    assert abs(model_peak - simulated_peak) < 10e-12


def test_lossless_ladder_is_dc_divider():
    lossless = replace(channel.NOMINAL, r_dc=0.0, skin=(), dielectric=())
    assert abs(0.5 * channel.s21(lossless, 0.0)[0] - 0.5) < 1e-12

    # Resistance of the line alone sets the nominal DC divider
    total = channel.NOMINAL.r_dc * channel.NOMINAL.length
    expected = 50.0 / (100.0 + total)
    assert abs(0.5 * channel.s21(channel.NOMINAL, 0.0)[0] - expected) < 1e-12


def test_lossless_ladder_delay():
    lossless = replace(channel.NOMINAL, r_dc=0.0, skin=(), dielectric=(), c_pad=0.0, c_receiver_esd=0.0)
    expected = lossless.length * math.sqrt(lossless.l * lossless.c)
    measured = channel.group_delay(lossless, 100e6)
    print(f"lossless delay {measured * 1e12:.1f} ps, expected {expected * 1e12:.1f} ps")
    assert abs(measured / expected - 1) < 0.02


def test_nominal_loss():
    loss = channel.loss_db(channel.NOMINAL, 1e9, receiver_esd=True)[0]
    written = channel.loss_db(channel.NOMINAL, 1e9)[0]
    print(f"loss at 1 GHz {loss:.3f} dB, {written:.3f} dB without the receiver's diodes")
    assert 8.0 <= loss <= 8.5
    assert 8.0 <= written <= 8.5


def test_receiver_pad_capacitors():
    print("the far end carries the whole pad capacitance and the receive end the rest after the diodes")
    nominal = channel.NOMINAL
    assert nominal.c_pad == 200e-15
    assert 0 < nominal.c_receiver_esd < nominal.c_pad
    capacitors = {line.split()[0]: float(line.split()[3]) for line in channel.spice_subckt(nominal).splitlines()
                  if line.startswith("cpad_")}
    assert capacitors["cpad_p_in"] == capacitors["cpad_n_in"] == pytest.approx(200e-15)
    expected = 200e-15 - nominal.c_receiver_esd
    assert capacitors["cpad_p_out"] == capacitors["cpad_n_out"] == pytest.approx(expected)

    print("counting the diodes back in gives the whole pad at both ends")
    both = replace(nominal, c_receiver_esd=0.0)
    freq = np.array([0.5e9, 1e9, 3e9])
    assert np.allclose(channel.s21(nominal, freq, receiver_esd=True), channel.s21(both, freq))
    assert not np.allclose(channel.s21(nominal, freq), channel.s21(both, freq))


def test_loss_grows_with_frequency():
    freq = np.logspace(8, np.log10(5e9), 400)
    loss = channel.loss_db(channel.NOMINAL, freq)
    assert np.all(np.diff(loss) > 0)
    assert loss[-1] > 2 * loss[np.searchsorted(freq, 1e9)]


def test_pulse_area_is_dc_gain():
    time, response = channel.pulse_response(channel.NOMINAL)
    area = np.sum(response) * (time[1] - time[0])
    expected = 0.5 * channel.s21(channel.NOMINAL, 0.0)[0].real * channel.UI
    assert abs(area / expected - 1) < 1e-3


def test_cursors_known_answer():
    time = np.arange(0, 5e-9, 1e-12)
    peak_time = 2e-9
    # Slow decay after the peak and a fast rise before it
    response = np.where(time < peak_time, np.exp((time - peak_time) / 200e-12),
                        np.exp(-(time - peak_time) / 1e-9))
    response = 0.4 * response
    found_time, peak, taps = channel.cursors(time, response)
    assert abs(found_time - peak_time) < 1e-15
    assert abs(peak - 0.4) < 1e-12
    assert abs(taps[-1] - math.exp(-2.5)) < 1e-3
    assert abs(taps[0] - 1.0) < 1e-12
    assert abs(taps[1] - math.exp(-0.5)) < 1e-3
    assert abs(taps[2] - math.exp(-1.0)) < 1e-3


def test_written_part_is_current():
    written = (ROOT / "benches" / "parts" / "channel.spice").read_text()
    assert written == channel.spice_subckt(channel.NOMINAL)
    assert written.startswith("* Generated by model/channel.py")


def test_receiver_esd_is_the_diodes_capacitance(tmp_path):
    print("the receive end leaves out pad_esd's capacitance on one pad at vcm_rx, by .ac of the kit's tt models")
    netlist = ROOT / "build" / "netlists" / "pad_esd.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make netlists"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    lines = ["pad diode capacitance", *digital_load.header("tt"), f'.include "{netlist}"', ".temp 27",
             "vavdd avdd 0 1.8", "vpadp padp 0 dc 1.4 ac 1", "vpadn padn 0 dc 1.4", "xesd padp padn avdd 0 pad_esd",
             ".control", "set wr_singlescale", "ac lin 1 1g 1g",
             "let capacitance = -imag(i(vpadp)) / (2 * pi * frequency)", "wrdata out.txt capacitance", ".endc", ".end"]
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    (tmp_path / "diodes.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([executable, "-b", "diodes.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    measured = float(np.loadtxt(tmp_path / "out.txt", ndmin=2)[0, 1])
    model = channel.NOMINAL.c_receiver_esd
    print(f"pad_esd on one pad at 1.4 V: {measured * 1e15:.2f} fF, model {model * 1e15:.2f} fF")
    assert measured == pytest.approx(model, rel=0.01)


@pytest.mark.parametrize("change", [
    {"length": -0.08},
    {"length": 0.0},
    {"length": float("nan")},
    {"r_dc": float("nan")},
    {"r_dc": -1.0},
    {"c": float("inf")},
    {"sections": 0},
    {"sections": 2.5},
    {"skin": ((float("nan"), 1e-9),)},
    {"skin": ((10.0, -1e-9),)},
    {"dielectric": ((0.1,),)},
    {"z_port": 0.0},
    {"c_receiver_esd": -1e-15},
    {"c_receiver_esd": 250e-15},
    {"c_receiver_esd": float("nan")},
])
def test_garbled_parameter_raises(change):
    with pytest.raises(ValueError):
        replace(channel.NOMINAL, **change)
