"""Reference deck tests"""

import os
import re

import pytest

from tools import reference_deck


def write(tmp_path, text):
    (tmp_path / reference_deck.RECORD).write_text(text)
    return tmp_path / reference_deck.RECORD


def test_the_time_is_read_back(tmp_path):
    assert reference_deck.read_seconds(write(tmp_path, "cpu_seconds = 14.512\n")) == pytest.approx(14.512)
    assert reference_deck.read_seconds(write(tmp_path, "cpu_seconds = 29.0\n")) == pytest.approx(29.0)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        reference_deck.read_seconds(tmp_path / reference_deck.RECORD)


@pytest.mark.parametrize("text", ["", "cpu_seconds =\n", "wall_seconds = 14.5\n",
                                  "cpu_seconds = 14.5\ncpu_seconds = 15.0\n"])
def test_a_record_without_one_time_fails(tmp_path, text):
    with pytest.raises(ValueError, match="CPU times"):
        reference_deck.read_seconds(write(tmp_path, text))


@pytest.mark.parametrize("value", ["14.5x", "nan", "-1.0", "0"])
def test_a_garbled_time_fails(tmp_path, value):
    with pytest.raises(ValueError):
        reference_deck.read_seconds(write(tmp_path, f"cpu_seconds = {value}\n"))


def test_the_read_mode_fails_on_a_missing_record(tmp_path):
    assert reference_deck.main(["--out", str(tmp_path), "--read"]) == 1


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
    assert not (tmp_path / "run" / reference_deck.RECORD).exists()


def test_a_run_writes_a_time_that_reads_back(tmp_path):
    seconds = reference_deck.run(tmp_path, os.environ["PDK_ROOT"])
    assert reference_deck.read_seconds(tmp_path / reference_deck.RECORD) == pytest.approx(seconds, abs=1e-3)
    assert 1 < seconds < 600
