"""Logic bench results reading"""

import ast
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from model import prbs
from model.afe import Afe, AfeParams, StreamAfe
from tb import harness, logic

CASES = (("alpha_case", "alpha"), ("beta_case", "beta"), ("gamma_case", "gamma"))
NAMES = [name for name, _ in CASES]


def case_xml(name, verdict=""):
    return f'<testcase classname="tb.cocotb_logic" name="{name}" time="1.0">{verdict}</testcase>'


def results_file(path, *cases):
    path.write_text('<?xml version="1.0" encoding="utf-8"?>\n<testsuites name="cocotb tests">'
                    f'<testsuite name="tb.cocotb_logic">{"".join(cases)}</testsuite></testsuites>\n')
    return path


FAILURE = '<failure message="Test failed with RANDOM_SEED=1" />'


# Known answers

def test_two_passes_one_failure(tmp_path):
    path = results_file(tmp_path / "results.xml", case_xml("alpha_case"), case_xml("beta_case", FAILURE),
                        case_xml("gamma_case"))
    failures = logic.read_results(path, NAMES)
    assert failures == {"alpha_case": 0, "beta_case": 1, "gamma_case": 0}
    assert logic.report(failures, CASES) == [
        "alpha_case: pass", "beta_case: fail", "gamma_case: pass",
        "alpha_failures = 0", "beta_failures = 1", "gamma_failures = 0",
        "cases = 3", "failures = 1"]


def test_case_order_in_file_does_not_matter(tmp_path):
    path = results_file(tmp_path / "results.xml", case_xml("gamma_case", FAILURE), case_xml("beta_case"),
                        case_xml("alpha_case"))
    failures = logic.read_results(path, NAMES)
    assert list(failures) == NAMES
    assert failures == {"alpha_case": 0, "beta_case": 0, "gamma_case": 1}
    assert logic.report(failures, CASES)[-2:] == ["cases = 3", "failures = 1"]
    assert "gamma_failures = 1" in logic.report(failures, CASES)


def test_cases_of_two_modules(tmp_path):
    print("checking that the cases of both modules are read")
    phase_case = '<testcase classname="tb.cocotb_phase" name="gamma_case" time="1.0"></testcase>'
    path = results_file(tmp_path / "results.xml", case_xml("alpha_case"), case_xml("beta_case", FAILURE),
                        phase_case)
    assert logic.read_results(path, NAMES) == {"alpha_case": 0, "beta_case": 1, "gamma_case": 0}


def test_error_and_skip_count_as_failed(tmp_path):
    path = results_file(tmp_path / "results.xml", case_xml("alpha_case", '<error message="crash" />'),
                        case_xml("beta_case", "<skipped />"), case_xml("gamma_case"))
    assert logic.read_results(path, NAMES) == {"alpha_case": 1, "beta_case": 1, "gamma_case": 0}


# Missing or garbled results

def test_missing_case_raises(tmp_path):
    path = results_file(tmp_path / "results.xml", case_xml("alpha_case"), case_xml("gamma_case"))
    with pytest.raises(RuntimeError, match="beta_case"):
        logic.read_results(path, NAMES)


def test_repeated_or_unknown_case_raises(tmp_path):
    repeated = results_file(tmp_path / "repeated.xml", case_xml("alpha_case"), case_xml("alpha_case"),
                            case_xml("beta_case"), case_xml("gamma_case"))
    with pytest.raises(RuntimeError, match="twice"):
        logic.read_results(repeated, NAMES)
    unknown = results_file(tmp_path / "unknown.xml", case_xml("alpha_case"), case_xml("beta_case"),
                           case_xml("gamma_case"), case_xml("delta_case"))
    with pytest.raises(RuntimeError, match="delta_case"):
        logic.read_results(unknown, NAMES)


def test_missing_or_garbled_file_raises(tmp_path):
    with pytest.raises(RuntimeError):
        logic.read_results(tmp_path / "none.xml", NAMES)
    garbled = tmp_path / "garbled.xml"
    garbled.write_text('<testsuites><testsuite><testcase name="alpha_case">')
    with pytest.raises(RuntimeError):
        logic.read_results(garbled, NAMES)
    empty = tmp_path / "empty.xml"
    empty.write_text("")
    with pytest.raises(RuntimeError):
        logic.read_results(empty, NAMES)


def test_no_cases_raises(tmp_path):
    with pytest.raises(RuntimeError):
        logic.read_results(results_file(tmp_path / "results.xml"), NAMES)


# Bench set-up

def test_case_list_matches_cocotb_modules():
    print(f"checking the case list against {', '.join(logic.TEST_MODULES)}")
    tests = []
    for module in logic.TEST_MODULES:
        source = Path(logic.ROOT / (module.replace(".", "/") + ".py")).read_text()
        tests += [node.name for node in ast.parse(source).body
                  if isinstance(node, ast.AsyncFunctionDef)
                  and any("cocotb.test" in ast.unparse(decorator) for decorator in node.decorator_list)]
    assert tests == [name for name, _ in logic.CASES]
    shorts = [short for _, short in logic.CASES]
    assert len(set(shorts)) == len(shorts) and "prbs15" in shorts


def test_missing_model_parameters_raise(tmp_path):
    with pytest.raises(ValueError):
        logic.check_cases(tmp_path)
    assert logic.main(["--folder", str(tmp_path / "run"), "--cases", str(tmp_path)]) == 1


# Streamed lane model

TT = logic.ROOT / "tests" / "cases" / "afe_tt.json"
STEPS = 300
WARM_STEPS = 16


def noisy_params(order="even_first"):
    params = AfeParams.from_json(TT)
    offsets = [float(v) for v in np.random.default_rng(7).normal(0.0, 0.03, harness.SLICERS)]
    return dataclasses.replace(params, offsets_v=offsets, noise_v=0.002, order=order)


def code_plan(afe):
    """Codes and cal of each step: cal first, then the ideal codes with a step of 3 codes now and then."""
    ideal = afe.ideal_codes()
    return [([min(127, code + 3) for code in ideal] if step % 50 >= 40 else ideal, int(step < 10))
            for step in range(STEPS)]


def afe_and_loopback(pattern, order, lag=0, corrupt_at=None):
    """rx_data of an Afe and of a StreamAfe sent the Afe's pattern lag steps late, from step WARM_STEPS on."""
    params = noisy_params(order)
    period = Afe(params, pattern=pattern).period
    afe = Afe(params, pattern=pattern, seed=5, start_symbol=period - harness.STEP_SYMBOLS)
    loop = StreamAfe(params, seed=5)
    levels = afe.levels(harness.STEP_SYMBOLS - harness.STEP_SYMBOLS * lag, harness.STEP_SYMBOLS * STEPS)
    ours, theirs = [], []
    for step, (codes, cal) in enumerate(code_plan(afe)):
        if step == corrupt_at:
            afe.corrupt(3)
            loop.corrupt(3)
        theirs.append(afe.step(codes, cal))
        loop.send(levels[harness.STEP_SYMBOLS * step:harness.STEP_SYMBOLS * (step + 1)])
        ours.append(loop.step(codes, cal))
    return theirs[WARM_STEPS:], ours[WARM_STEPS:]


def test_gen_levels_known_answer():
    print("checking the symbol order of gen_word")
    # Symbols 0 to 3 hold the bit pairs 00, 01, 11, 10, msb in the odd bit
    assert list(harness.gen_levels(0b10110100)) == [0, 1, 2, 3] + [0] * 12
    assert list(harness.gen_levels(0b10 << 30)) == [0] * 15 + [3]
    bits = prbs.prbs7(32)
    word = sum(int(bit) << (n ^ 1) for n, bit in enumerate(bits))
    assert list(harness.gen_levels(word)) == list(prbs.pam4_prbs7_symbols(16))


@pytest.mark.parametrize("word", [-1, 1 << 32, 1.0, True, "0"])
def test_gen_levels_bad_word(word):
    with pytest.raises(ValueError):
        harness.gen_levels(word)


@pytest.mark.parametrize("pattern, order", [("prbs7", "even_first"), ("prbs15", "odd_first")])
def test_loopback_matches_afe(pattern, order):
    print(f"checking the loopback against Afe, {pattern}, {order}")
    theirs, ours = afe_and_loopback(pattern, order, corrupt_at=200)
    assert ours == theirs
    clean, _ = afe_and_loopback(pattern, order)
    assert clean != theirs, "the corrupted symbols changed nothing"


def test_loopback_one_step_late_differs():
    print("checking that the loopback's delay is one step")
    theirs, ours = afe_and_loopback("prbs7", "even_first", lag=1)
    assert sum(a != b for a, b in zip(theirs, ours)) > len(theirs) // 2


def test_loopback_corrupt_offset_flips_one_msb():
    print("checking that a planted error is one symbol's msb")
    params = dataclasses.replace(noisy_params(), noise_v=0.0)
    ideal = Afe(params).ideal_codes()
    levels = np.resize(prbs.pam4_prbs7_symbols(prbs.PRBS7_PERIOD), harness.STEP_SYMBOLS * 40)
    words = {}
    for offset in (None, 3):
        loop = StreamAfe(params)
        for step in range(40):
            if step == 30 and offset is not None:
                loop.corrupt(1, offset=offset)
            loop.send(levels[harness.STEP_SYMBOLS * step:harness.STEP_SYMBOLS * (step + 1)])
            words[offset, step] = loop.step(ideal, 0)
    assert [words[3, step] ^ words[None, step] for step in range(28, 33)] == [0, 0, 1 << 7, 0, 0]


def test_loopback_garbled_input_raises():
    loop = StreamAfe(noisy_params())
    with pytest.raises(RuntimeError):
        loop.step([64] * 6, 0)
    with pytest.raises(ValueError):
        loop.send([0] * 7)
    with pytest.raises(ValueError):
        loop.send([0, 1, 2, 3, 4, 0, 1, 2])
    with pytest.raises(ValueError):
        loop.send([0.5] * 8)
    loop.send([0] * 8)
    with pytest.raises(RuntimeError):
        loop.send([0] * 8)
    with pytest.raises(ValueError):
        loop.step([64] * 5, 0)
    with pytest.raises(ValueError):
        loop.corrupt(-1)
    with pytest.raises(ValueError):
        StreamAfe(TT)


def test_chosen_cases_keep_the_bench_order():
    print("--only runs the named cases in the bench's order, and an unknown or empty list fails")
    assert logic.chosen_cases() == logic.CASES
    chosen = logic.chosen_cases(["phase_scan", "prbs15_lock"])
    assert chosen == (("prbs15_lock", "prbs15"), ("phase_scan", "phase_scan"))
    for names in (["prbs15_lock", "nosuch"], []):
        with pytest.raises(ValueError):
            logic.chosen_cases(names)
