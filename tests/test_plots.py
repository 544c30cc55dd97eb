"""Budget plot tests"""

import numpy as np
import pytest

from model import plots

UI = 500e-12
TRAINED_CODE = 84


def code_phases(trained=TRAINED_CODE, phase=10e-12):
    """Every code's phase about the pulse peak, 7.8125 ps a code with a bow, wrapped to half a UI."""
    codes = np.arange(128)
    phases = phase + (codes - trained) * 7.8125e-12 + 3e-12 * np.sin(2 * np.pi * codes / 128)
    return (phases + UI / 2) % UI - UI / 2


def record(path, codes=False, **changes):
    phases = np.linspace(-300e-12, 300e-12, 31)
    fine = np.linspace(-300e-12, 300e-12, 301)
    rates = np.minimum(1.0, 10 ** (-20 + 60 * (fine / 300e-12) ** 2))
    data = {"corner": "tt", "phases": phases, "edges": np.full((31, 3, 2), 0.05), "fine_phases": fine,
            "eye_rates": np.column_stack([rates] * 3), "lane_rates": rates, "interval": np.array([-100e-12, 90e-12]),
            "rate": 1e-12, "thresholds": np.array([-0.2, 0.0, 0.2]), "density_grid": np.linspace(-0.4, 0.4, 801),
            "density": np.full((31, 800), 1e-4), "noise_v": 1.4e-3, "jitter_s": 1.8e-12, "aperture_s": 48e-12,
            "duty_error_s": -5e-12, "displacement_v": 10e-3}
    if codes:
        data |= {"trained_code": TRAINED_CODE, "trained_phase_s": code_phases()[TRAINED_CODE],
                 "code_phases_s": code_phases()}
    data.update(changes)
    data = {key: value for key, value in data.items() if value is not None}
    np.savez(path, **data)
    return path


@pytest.mark.parametrize("codes", (False, True), ids=("older record", "with codes"))
def test_plots_are_drawn_from_a_record(tmp_path, codes):
    print(f"draw both plots from a synthetic record {'with' if codes else 'without'} the interpolator codes")
    path = record(tmp_path / "budget.npz", codes=codes)
    held = set(plots.CODE_KEYS) & set(plots.load(path))
    assert held == (set(plots.CODE_KEYS) if codes else set())
    assert plots.main([str(path), "--out", str(tmp_path / "img")]) == 0
    assert 1000 < (tmp_path / "img" / "bathtub_tt.png").stat().st_size < 80_000
    assert (tmp_path / "img" / "stat_eye_tt.png").stat().st_size > 1000


def test_code_axis_follows_the_phase_table(tmp_path):
    print("map phases to codes about the trained code through code_phases_s, across the wrap")
    loaded = plots.load(record(tmp_path / "budget.npz", codes=True))
    to_code, to_phase = plots.code_axis(loaded)
    phases = code_phases()
    assert to_code(np.array([phases[TRAINED_CODE] * 1e12]))[0] == pytest.approx(TRAINED_CODE)
    assert to_phase(np.array([90.0, 100.0])) == pytest.approx(phases[[90, 100]] * 1e12)
    assert to_code(phases[[70, 110]] * 1e12) == pytest.approx([70, 110])

    # Codes more than a quarter period away have wrapped phases a UI off, and past 127 they go on from 0
    assert to_phase(np.array([40.0]))[0] == pytest.approx(phases[40] * 1e12 - UI * 1e12)
    assert to_phase(np.array([130.0]))[0] == pytest.approx(phases[2] * 1e12 + UI * 1e12)

    # The ticks are not uniform in phase
    steps = np.diff(to_phase(np.arange(64.0, 110.0, 8.0)))
    assert steps.max() - steps.min() > 0.5


def test_code_axis_wraps_about_a_trained_code_near_zero(tmp_path):
    print("unwrap the codes about trained code 3, so that codes 127 and 0 are neighbours")
    phases = code_phases(trained=3, phase=-240e-12)
    loaded = plots.load(record(tmp_path / "budget.npz", codes=True, trained_code=3, trained_phase_s=phases[3],
                               code_phases_s=phases))
    to_code, to_phase = plots.code_axis(loaded)
    assert to_phase(np.array([3.0]))[0] == pytest.approx(phases[3] * 1e12)
    assert to_phase(np.array([-1.0]))[0] == pytest.approx(phases[127] * 1e12 - UI * 1e12)
    assert np.all(np.diff(to_phase(np.arange(-61.0, 67.0))) > 0)


@pytest.mark.parametrize("changes", [
    {"code_phases_s": code_phases()[:127]},
    {"code_phases_s": np.tile(code_phases(), (2, 1))},
    {"code_phases_s": np.append(code_phases(), 0.0)},
    {"code_phases_s": np.where(np.arange(128) == 5, np.nan, code_phases())},
    {"code_phases_s": code_phases() + UI},
    {"code_phases_s": np.arange(128)},
    {"trained_code": 128},
    {"trained_code": 84.0},
    {"trained_code": np.array([84])},
    {"trained_phase_s": code_phases()[83]},
], ids=("127 phases", "two rows", "129 phases", "a NaN", "not wrapped", "integers", "code 128", "code a float",
        "code an array", "phase of another code"))
def test_garbled_codes_fail(tmp_path, changes):
    print(f"refuse a record with a garbled {list(changes)[0]}")
    path = record(tmp_path / "budget.npz", codes=True, **changes)
    key = list(changes)[0]
    with pytest.raises(ValueError, match=key):
        plots.load(path)
    assert plots.main([str(path), "--out", str(tmp_path / "img")]) == 1
    assert not (tmp_path / "img").exists()


def test_phases_that_fall_back_fail(tmp_path):
    print("refuse code phases that do not rise with the code")
    phases = code_phases()
    phases[[90, 91]] = phases[[91, 90]]
    path = record(tmp_path / "budget.npz", codes=True, code_phases_s=phases)
    with pytest.raises(ValueError, match="does not rise"):
        plots.load(path)
    assert plots.main([str(path), "--out", str(tmp_path / "img")]) == 1


@pytest.mark.parametrize("key", plots.CODE_KEYS)
def test_a_record_with_some_codes_fails(tmp_path, key):
    print(f"refuse a record with the codes but not {key}")
    path = record(tmp_path / "budget.npz", codes=True, **{key: None})
    with pytest.raises(ValueError, match=f"lacks {key}"):
        plots.load(path)


@pytest.mark.parametrize("changes", [{"lane_rates": None}, {"edges": np.full((31, 3, 2), np.nan)},
                                     {"fine_phases": np.array([])}])
def test_a_garbled_record_fails(tmp_path, changes):
    print(f"refuse a record with {list(changes)} missing or garbled")
    path = record(tmp_path / "budget.npz", **changes)
    with pytest.raises(ValueError):
        plots.load(path)
    assert plots.main([str(path), "--out", str(tmp_path)]) == 1


def test_a_missing_record_fails(tmp_path):
    print("refuse a record that is not there")
    assert plots.main([str(tmp_path / "none.npz"), "--out", str(tmp_path)]) == 1
