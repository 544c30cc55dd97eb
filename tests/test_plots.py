"""Budget plot tests"""

import numpy as np
import pytest

from model import plots


def record(path, **changes):
    phases = np.linspace(-300e-12, 300e-12, 31)
    fine = np.linspace(-300e-12, 300e-12, 301)
    rates = np.minimum(1.0, 10 ** (-20 + 60 * (fine / 300e-12) ** 2))
    data = {"corner": "tt", "phases": phases, "edges": np.full((31, 3, 2), 0.05), "fine_phases": fine,
            "eye_rates": np.column_stack([rates] * 3), "lane_rates": rates, "interval": np.array([-100e-12, 90e-12]),
            "rate": 1e-12, "thresholds": np.array([-0.2, 0.0, 0.2]), "density_grid": np.linspace(-0.4, 0.4, 801),
            "density": np.full((31, 800), 1e-4), "noise_v": 1.4e-3, "jitter_s": 1.8e-12, "aperture_s": 48e-12,
            "duty_error_s": -5e-12, "displacement_v": 10e-3}
    data.update(changes)
    data = {key: value for key, value in data.items() if value is not None}
    np.savez(path, **data)
    return path


def test_plots_are_drawn_from_a_record(tmp_path):
    print("draw both plots from a synthetic record")
    assert plots.main([str(record(tmp_path / "budget.npz")), "--out", str(tmp_path / "img")]) == 0
    assert (tmp_path / "img" / "bathtub_tt.png").stat().st_size > 1000
    assert (tmp_path / "img" / "stat_eye_tt.png").stat().st_size > 1000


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
