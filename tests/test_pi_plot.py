"""Phase interpolator plot reader tests"""

import numpy as np
import pytest

from benches.blocks import pi_plot


def post_log(phases, skip=None):
    """A pi bench post log holding PHASES at codes 0 to 128, less the code SKIP."""
    lines = ["pi: reading pi.dat", "pi:  code  phase_ps  step_ps  duty_ps  swing_mv"]
    for code, phase in enumerate(phases):
        if code == skip:
            continue
        step = f"{phases[code + 1] - phase:8.3f}" if code < pi_plot.CODES else " " * 8
        lines.append(f"pi: {code:5d} {phase:9.3f} {step} {-0.5:8.3f} {400.0:9.1f}")
    lines.append("inl_ps = 1")
    return "\n".join(lines) + "\n"


def bent_table():
    codes = np.arange(pi_plot.CODES + 1)
    return 100.0 + 7.8 * codes + 3.0 * np.sin(2 * np.pi * codes / 32)


def test_reads_every_code_with_the_blank_step_of_code_128(tmp_path):
    print("pi_plot: a table of 129 codes reads back")
    path = tmp_path / "post.log"
    path.write_text(post_log(bent_table()))
    assert np.allclose(pi_plot.read_table(path), bent_table(), atol=1e-3)


def test_deviation_is_the_known_bend():
    print("pi_plot: the deviation of a bent table is its bend, centred")
    error = pi_plot.deviation(bent_table())
    codes = np.arange(pi_plot.CODES + 1)
    assert np.allclose(error, 3.0 * np.sin(2 * np.pi * codes / 32), atol=1e-9)
    assert error.max() == pytest.approx(3.0, abs=1e-9)


def test_missing_code_fails(tmp_path):
    print("pi_plot: a table without code 40 fails")
    path = tmp_path / "post.log"
    path.write_text(post_log(bent_table(), skip=40))
    with pytest.raises(ValueError, match="code 40"):
        pi_plot.read_table(path)


def test_garbled_and_missing_logs_fail(tmp_path):
    print("pi_plot: a garbled log and a missing log fail")
    path = tmp_path / "post.log"
    path.write_text("pi: error: the record ends early\n")
    with pytest.raises(ValueError, match="code 0"):
        pi_plot.read_table(path)
    with pytest.raises(ValueError, match="no post log"):
        pi_plot.read_table(tmp_path / "absent.log")


def test_main_fails_without_a_corner(tmp_path, capsys):
    print("pi_plot: a run folder without ff fails")
    for corner in ("tt", "ss"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "post.log").write_text(post_log(bent_table()))
    assert pi_plot.main([str(tmp_path), "--out", str(tmp_path / "plot.png")]) == 1
    assert "no post log" in capsys.readouterr().err
    assert not (tmp_path / "plot.png").exists()
