"""Logic bench results reading"""

import ast
from pathlib import Path

import pytest

from tb import logic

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

def test_case_list_matches_cocotb_module():
    source = Path(logic.ROOT / "tb" / "cocotb_logic.py").read_text()
    tests = [node.name for node in ast.parse(source).body
             if isinstance(node, ast.AsyncFunctionDef)
             and any("cocotb.test" in ast.unparse(decorator) for decorator in node.decorator_list)]
    assert tests == [name for name, _ in logic.CASES]
    shorts = [short for _, short in logic.CASES]
    assert len(set(shorts)) == len(shorts) and "prbs15" in shorts


def test_missing_model_parameters_raise(tmp_path):
    with pytest.raises(ValueError):
        logic.check_cases(tmp_path)
    assert logic.main(["--folder", str(tmp_path / "run"), "--cases", str(tmp_path)]) == 1
