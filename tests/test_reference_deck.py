"""Reference deck tests"""

import re

import pytest

from tools import reference_deck

LOG = """No. of Data Rows : 50009
Total analysis time (seconds) = 8.54912
Note: Simulation executed from .control section
"""


def test_analysis_time_is_read_from_the_log():
    assert reference_deck.analysis_seconds(LOG) == pytest.approx(8.54912, abs=1e-9)
    assert reference_deck.analysis_seconds(LOG.replace("8.54912", "17.1")) == pytest.approx(17.1)


@pytest.mark.parametrize("log", ["", LOG.replace("Total analysis time", "Total elapsed time"),
                                 LOG + "Total analysis time (seconds) = 9.1\n"])
def test_a_missing_or_repeated_time_fails(log):
    with pytest.raises(ValueError, match="analysis times"):
        reference_deck.analysis_seconds(log)


@pytest.mark.parametrize("value", ["8.5x", "nan", "-1.0", "0"])
def test_a_garbled_time_fails(value):
    with pytest.raises(ValueError):
        reference_deck.analysis_seconds(LOG.replace("8.54912", value))


def test_the_deck_is_a_closed_ring_on_the_kit():
    text = reference_deck.deck_text("/pdk")
    assert '.lib "/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt' in text
    stages = re.findall(r"^x(\d+) n(\d+) n(\d+) vdd inverter$", text, re.M)
    assert len(stages) == reference_deck.STAGES
    assert all(int(output) == int(name) % reference_deck.STAGES + 1 for name, _, output in stages)
    assert "set num_threads=1" in text


def test_a_run_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert reference_deck.main(["--out", str(tmp_path)]) == 1


def test_a_kit_without_its_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert reference_deck.main(["--out", str(tmp_path / "run")]) == 1
