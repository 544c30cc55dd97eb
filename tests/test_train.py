"""Training runner and harness tests"""

import json

import pytest

from model.afe import Afe
from tb import harness, train
from tb.cocotb_smoke import nominal_params

LOCKED = {"codes": [38, 63, 89, 38, 63, 89], "lock_cycles": 980, "locked": True, "state": "LOCKED",
          "timeouts": [], "unreachable": [], "order": "odd_first", "phase": 21,
          "pi_sel": harness.phase_select(21), "trained_phase": 21, "phase_valid": True, "phase_edges": [3, 40],
          "mid_edges": [1, 42]}
FAILED = {"codes": [0, 63, 127, 63, 63, 63], "lock_cycles": None, "locked": False, "state": "FAILED",
          "timeouts": ["OFFSET"], "unreachable": [0, 2], "order": "even_first", "phase": 0, "pi_sel": 0,
          "trained_phase": 0, "phase_valid": False, "phase_edges": [0, 0], "mid_edges": [0, 0]}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("train")


def near_ideal(params, codes):
    ideal = Afe(params).ideal_codes()
    return all(abs(c - i) <= 1 for c, i in zip(codes, ideal))


# Result decoding

def test_lock_us_from_cycles():
    assert train.check_result(dict(LOCKED))["lock_us"] == pytest.approx(7.84)


def test_result_keeps_the_interpolator_code_and_selects():
    result = train.check_result(dict(LOCKED))
    assert result["phase"] == 21 and result["pi_sel"] == harness.phase_select(21)


def test_lock_us_of_failed_is_worst_case():
    assert harness.WORST_TRAIN_CYCLES == 65 + 4 * 1281 + 513
    assert train.check_result(dict(FAILED))["lock_us"] == pytest.approx(45.616)


@pytest.mark.parametrize("change", [
    {"codes": [38, 63, 89, 38, 63]},
    {"codes": [38, 63, 89, 38, 63, 128]},
    {"codes": [38, 63, 89, 38, 63, True]},
    {"locked": 1},
    {"lock_cycles": None},
    {"lock_cycles": 0},
    {"state": "LOCKING"},
    {"timeouts": ["RESET"]},
    {"unreachable": [6]},
    {"order": "even"},
    {"phase": 22},
    {"phase": None},
    {"pi_sel": harness.phase_select(21) ^ 1 << 63},
    {"pi_sel": True},
    {"trained_phase": 128},
    {"phase_valid": 1},
    {"phase_edges": [3]},
    {"phase_edges": [3, -1]},
    {"mid_edges": None},
])
def test_garbled_locked_result_raises(change):
    with pytest.raises(RuntimeError):
        train.check_result({**LOCKED, **change})


@pytest.mark.parametrize("change", [{"lock_cycles": 980}, {"state": "THRESH"}])
def test_garbled_failed_result_raises(change):
    with pytest.raises(RuntimeError):
        train.check_result({**FAILED, **change})


def test_result_missing_key_raises():
    result = dict(LOCKED)
    del result["order"]
    with pytest.raises(RuntimeError):
        train.check_result(result)


def test_result_file_missing_or_garbled_raises(tmp_path):
    with pytest.raises(RuntimeError):
        train.read_result(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"codes\": [1, 2")
    with pytest.raises(RuntimeError):
        train.read_result(tmp_path / "bad.json")
    (tmp_path / "list.json").write_text("[]")
    with pytest.raises(RuntimeError):
        train.read_result(tmp_path / "list.json")


def test_results_xml_with_failure_raises(tmp_path):
    failing = tmp_path / "failing.xml"
    failing.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
                       '</testsuite></testsuites>')
    with pytest.raises(RuntimeError, match="b"):
        train.check_passed(failing)
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites/>")
    with pytest.raises(RuntimeError):
        train.check_passed(empty)
    with pytest.raises(RuntimeError):
        train.check_passed(tmp_path / "none.xml")


def test_status_decoding():
    status = 6 | 1 << 4 | 0b000010 << 5 | 0b100101 << 11 | 1 << 17 | 1 << 18
    decoded = harness.decode_status(status)
    assert decoded == {"state": "LOCKED", "locked": True, "timeouts": ["OFFSET"], "unreachable": [0, 2, 5],
                       "order": "odd_first", "scan_done": True}
    assert harness.decode_status(8 | 0b100000 << 5)["timeouts"] == ["LOCK"]
    assert harness.decode_status(8 | 0b010100 << 5)["timeouts"] == ["PHASE", "CENTRE"]
    assert [harness.decode_status(code)["state"] for code in (2, 4, 15)] == ["PHASE", "CENTRE", "IDLE"]
    for status in (-1, 9, 14):
        with pytest.raises(ValueError):
            harness.decode_status(status)


def test_code_split_order():
    packed = sum(code << 7 * i for i, code in enumerate([1, 2, 3, 100, 5, 127]))
    assert harness.split_codes(packed) == [1, 2, 3, 100, 5, 127]


def test_timeout_word_fields():
    assert harness.timeout_word() == 0x20504008
    assert harness.cycle_bound(harness.timeout_word()) == 64 + 16 * (4 * 80 + 32) + 64
    with pytest.raises(ValueError):
        harness.timeout_word(code_wait=256)


def test_offsets_argument():
    assert train.millivolt_list("1,-2,3,0,0,500") == pytest.approx([0.001, -0.002, 0.003, 0, 0, 0.5])
    for text in ("1,2,3", "1,2,3,4,5,x", "1,2,3,4,5,nan"):
        with pytest.raises(Exception):
            train.millivolt_list(text)


def test_bad_params_raise(tmp_path):
    with pytest.raises(ValueError):
        train.load_params(42)
    with pytest.raises(ValueError):
        train.load_params(tmp_path / "none.json")
    with pytest.raises(ValueError):
        train.with_overrides(nominal_params(), offsets_v=[0.0] * 5)
    with pytest.raises(ValueError):
        train.with_overrides(nominal_params(), noise_v=-0.001)


# Training in Icarus

def test_trains_even_first(folder):
    params = nominal_params("even_first")
    result = train.train(params, folder)
    assert result["locked"] and result["state"] == "LOCKED" and result["order"] == "even_first"
    assert 1030 <= result["lock_cycles"] <= 1070
    assert result["lock_us"] == pytest.approx(result["lock_cycles"] * 0.008)
    assert near_ideal(params, result["codes"]), result["codes"]


def test_trains_with_the_host_code_in_phase(folder):
    print("PHASE written with 100 after reset: the lane trains and the selects end at code 100")
    params = nominal_params("even_first")
    result = train.train(params, folder, phase=100)
    assert result["locked"] and result["phase"] == 100 and result["pi_sel"] == harness.phase_select(100)
    assert train.train(params, folder)["phase"] == 0
    with pytest.raises(ValueError):
        train.train(params, folder, phase=128)


def test_trains_odd_first_from_json(folder, tmp_path):
    params = nominal_params("odd_first")
    params.to_json(tmp_path / "odd.json")
    result = train.train(tmp_path / "odd.json", folder)
    assert result["locked"] and result["order"] == "odd_first"
    assert near_ideal(params, result["codes"]), result["codes"]


def test_offset_moves_codes(folder):
    # -13.6 mV on e_lo and +13.6 mV on o_hi, two codes each
    params = nominal_params("even_first")
    base = Afe(params).ideal_codes()
    result = train.train(params, folder, offsets_v=[-0.0136, 0, 0, 0, 0, 0.0136])
    assert result["locked"]
    assert abs(result["codes"][0] - (base[0] + 2)) <= 1 and abs(result["codes"][5] - (base[5] - 2)) <= 1


def test_hi_beyond_reach_flags_both_outer(folder):
    result = train.train(nominal_params(), folder, offsets_v=[0, 0, -0.5, 0, 0, 0])
    assert result["state"] == "FAILED" and not result["locked"] and result["lock_cycles"] is None
    assert result["timeouts"] == ["OFFSET"] and result["unreachable"] == [0, 2]
    assert result["lock_us"] == pytest.approx(45.616)


def test_lo_beyond_reach_flags_lo_only(folder):
    result = train.train(nominal_params(), folder, offsets_v=[0, 0, 0, -0.5, 0, 0])
    assert result["state"] == "FAILED"
    assert result["timeouts"] == ["OFFSET"] and result["unreachable"] == [3]


def test_failed_simulation_raises(folder):
    # A data delay past half the rx_clk period stops the lane inside the simulation
    with pytest.raises(RuntimeError):
        train.train(nominal_params(), folder, rx_delay_ns=3.0)


def test_command_line(folder, tmp_path):
    nominal_params("odd_first").to_json(tmp_path / "params.json")
    out = tmp_path / "result.json"
    assert train.main([str(tmp_path / "params.json"), "--out", str(out), "--folder", str(folder),
                       "--noise-mv", "2", "--seed", "3"]) == 0
    result = json.loads(out.read_text())
    assert set(result) == set(train.RESULT_KEYS) and result["locked"] and result["order"] == "odd_first"


def test_smoke_suite(folder):
    runner = train.build(folder)
    train.simulate(runner, folder, "tb.cocotb_smoke", name="smoke")

