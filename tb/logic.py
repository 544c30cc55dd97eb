"""Logic bench"""

import argparse
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in [str(Path(p).resolve()) for p in sys.path if p]:
    sys.path.append(str(ROOT))

from model.afe import AfeParams  # noqa: E402
from tb import train  # noqa: E402

TEST_MODULES = ("tb.cocotb_logic", "tb.cocotb_phase")
CASES_ENV = "GIERA_LOGIC_CASES"
CORNERS = ("tt", "ss", "ff")
SEED = 1

# Case in the order of TEST_MODULES and the name of its figure
CASES = (
    ("reset_outputs_known", "reset_known"),
    ("cold_training_tt", "cold_tt"),
    ("cold_training_ss", "cold_ss"),
    ("cold_training_ff", "cold_ff"),
    ("prbs15_lock", "prbs15"),
    ("lo_offset_beyond_reach_negative", "lo_negative"),
    ("lo_offset_beyond_reach_positive", "lo_positive"),
    ("hi_offset_beyond_reach_negative", "hi_negative"),
    ("hi_offset_beyond_reach_positive", "hi_positive"),
    ("outer_level_300mv_ff", "outer_300mv"),
    ("margin_scan_at_latency", "scan_latency"),
    ("margin_scan_at_latency_plus_two", "scan_late"),
    ("registers", "registers"),
    ("phase_stepping", "phase_step"),
    ("phase_from_host", "phase_host"),
    ("symbol_errors_counted", "errors_counted"),
    ("error_count_saturates", "errors_saturate"),
    ("reset_in_settle", "reset_settle"),
    ("reset_in_offset", "reset_offset"),
    ("reset_in_phase", "reset_phase"),
    ("reset_in_thresh", "reset_thresh"),
    ("reset_in_centre", "reset_centre"),
    ("reset_in_lock", "reset_lock"),
    ("rx_data_delay", "rx_delay"),
    ("generator_matches_model", "gen_model"),
    ("loopback_lock_prbs7", "loop_prbs7"),
    ("loopback_lock_prbs15", "loop_prbs15"),
    ("loopback_errors_counted", "loop_errors"),
    ("odd_first_training", "odd_first"),
    ("one_position_edge", "one_position"),
    ("no_open_phase", "no_eye"),
    ("reset_code_in_crossing", "crossing_start"),
    ("warm_restart_keeps_phase", "warm_phase"),
    ("phase_scan", "phase_scan"),
    ("host_phase_override", "host_phase"),
)


def read_results(path, names):
    """Failure count (0 or 1) of each named case from a results file, in the order of names.

    Raises RuntimeError for a missing or garbled file, and for a case that is missing, repeated or not named.
    """
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"simulation wrote no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuntimeError(f"cannot read simulation results {path}: {error}") from error

    found = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name in found:
            raise RuntimeError(f"{path}: case {name} is listed twice")
        if name not in names:
            raise RuntimeError(f"{path}: unknown case {name!r}")
        # A skipped case did not run, so it counts as failed
        found[name] = int(any(case.find(tag) is not None for tag in ("failure", "error", "skipped")))
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"{path}: cases missing from the results: {', '.join(missing)}")
    return {name: found[name] for name in names}


def report(failures, cases=CASES):
    """Lines of the bench's output: a verdict per case, then the figures."""
    lines = [f"{name}: {'fail' if failures[name] else 'pass'}" for name, _ in cases]
    lines += [f"{short}_failures = {failures[name]}" for name, short in cases]
    lines += [f"cases = {len(cases)}", f"failures = {sum(failures[name] for name, _ in cases)}"]
    return lines


def check_cases(folder):
    """Load the model parameters of every corner, raising ValueError for a missing or garbled one."""
    for corner in CORNERS:
        params = AfeParams.from_json(Path(folder) / f"afe_{corner}.json")
        if params.corner != corner:
            raise ValueError(f"afe_{corner}.json holds the {params.corner} corner")


def chosen_cases(names=None):
    """The (case, figure) pairs of CASES named in NAMES, in CASES' order, or every one; an unknown name raises
    ValueError."""
    if names is None:
        return CASES
    known = {name for name, _ in CASES}
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise ValueError(f"no such cases: {', '.join(unknown) or 'none named'}")
    return tuple((name, short) for name, short in CASES if name in names)


def run(folder, cases_folder, cases=CASES):
    """Build the RTL, run the cases and return the failure count of each."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases_folder = Path(cases_folder).resolve()
    check_cases(cases_folder)
    log = folder / "logic.log"
    results_xml = folder / "logic_results.xml"
    results_xml.unlink(missing_ok=True)

    print(f"logic: building {train.TOPLEVEL} in {folder / 'build'}", flush=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=train.rtl_sources(), hdl_toplevel=train.TOPLEVEL, build_args=["-g2012"],
                     timescale=("1ns", "1ps"), build_dir=folder / "build", log_file=folder / "build.log",
                     always=True)
    except (Exception, SystemExit) as error:
        raise RuntimeError(f"RTL build failed ({error}), see {folder / 'build.log'}") from error

    print(f"logic: running {len(cases)} cases on the model parameters in {cases_folder}, log {log}", flush=True)
    names = [name for name, _ in cases]
    try:
        runner.test(test_module=list(TEST_MODULES), hdl_toplevel=train.TOPLEVEL, build_dir=folder / "build",
                    test_dir=folder, extra_env={CASES_ENV: str(cases_folder)}, seed=SEED,
                    results_xml=str(results_xml), log_file=log,
                    testcase=None if cases is CASES else names)
    except (Exception, SystemExit) as error:
        modules = ", ".join(TEST_MODULES)
        raise RuntimeError(f"simulation of {modules} did not run to its end ({error}), see {log}") from error
    return read_results(results_xml, names)


def main(argv=None):
    started = time.monotonic()
    parser = argparse.ArgumentParser(description="Run the self-checking cases of giera_logic on the lane model")
    parser.add_argument("--folder", help="build and run folder (default: $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"),
                        help="folder of the model parameters afe_tt.json, afe_ss.json and afe_ff.json")
    parser.add_argument("--only", help="comma-separated cases to run instead of all, for a short bench of its own")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic")

    try:
        cases = chosen_cases(args.only.split(",") if args.only else None)
        failures = run(folder, args.cases, cases)
    except (RuntimeError, ValueError) as error:
        print(f"logic: error: {error}", file=sys.stderr, flush=True)
        return 1
    for line in report(failures, cases):
        print(line)
    print(f"logic: {len(cases)} cases in {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
