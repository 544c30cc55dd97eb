"""Training runner for the lane and model benches"""

import argparse
import dataclasses
import json
import math
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The simulator's Python starts in the run folder, so the root goes on the path as an absolute name
if str(ROOT) not in sys.path:
    sys.path.append(str(ROOT))

from model.afe import AfeParams  # noqa: E402
from tb import harness  # noqa: E402

TOPLEVEL = "giera_logic"
TEST_MODULE = "tb.cocotb_train"
CONFIG_ENV = "GIERA_TRAIN_CONFIG"
PATTERNS = ("prbs7", "prbs15")
RESULT_KEYS = ("codes", "lock_cycles", "lock_us", "locked", "state", "timeouts", "unreachable", "order", "phase",
               "pi_sel", "trained_phase", "phase_valid", "phase_edges", "mid_edges")


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no RTL sources in {ROOT / 'rtl'}")
    return sources


def load_params(params):
    if isinstance(params, AfeParams):
        return params
    if isinstance(params, (str, Path)):
        return AfeParams.from_json(params)
    raise ValueError(f"params must be AfeParams or a JSON path, got {type(params).__name__}")


def with_overrides(params, offsets_v=None, noise_v=None):
    """A copy of the parameters with the offsets and noise replaced, checked again."""
    changes = {}
    if offsets_v is not None:
        changes["offsets_v"] = list(offsets_v)
    if noise_v is not None:
        changes["noise_v"] = noise_v
    return dataclasses.replace(params, **changes) if changes else params


def check_result(raw):
    """The training result in the benches' terms, or RuntimeError for a garbled one."""
    if not isinstance(raw, dict):
        raise RuntimeError(f"training result is not an object: {raw!r}")
    try:
        codes = raw["codes"]
        locked = raw["locked"]
        state = raw["state"]
        timeouts = raw["timeouts"]
        unreachable = raw["unreachable"]
        order = raw["order"]
        lock_cycles = raw["lock_cycles"]
        phase = raw["phase"]
        pi_sel = raw["pi_sel"]
        trained_phase = raw["trained_phase"]
        phase_valid = raw["phase_valid"]
        phase_edges = raw["phase_edges"]
        mid_edges = raw["mid_edges"]
    except KeyError as error:
        raise RuntimeError(f"training result misses {error}") from error

    if (not isinstance(codes, list) or len(codes) != harness.SLICERS
            or any(isinstance(c, bool) or not isinstance(c, int) or not 0 <= c < 128 for c in codes)):
        raise RuntimeError(f"training result has bad codes {codes!r}")
    if not isinstance(locked, bool):
        raise RuntimeError(f"training result has bad locked {locked!r}")
    if state not in harness.STATES:
        raise RuntimeError(f"training result has bad state {state!r}")
    if not isinstance(timeouts, list) or any(t not in harness.TIMEOUT_STATES for t in timeouts):
        raise RuntimeError(f"training result has bad timeouts {timeouts!r}")
    if (not isinstance(unreachable, list)
            or any(isinstance(i, bool) or not isinstance(i, int) or not 0 <= i < harness.SLICERS
                   for i in unreachable)):
        raise RuntimeError(f"training result has bad unreachable {unreachable!r}")
    if order not in ("even_first", "odd_first"):
        raise RuntimeError(f"training result has bad order {order!r}")
    if locked:
        if isinstance(lock_cycles, bool) or not isinstance(lock_cycles, int) or lock_cycles <= 0:
            raise RuntimeError(f"locked training result has bad lock_cycles {lock_cycles!r}")
    elif lock_cycles is not None:
        raise RuntimeError(f"unlocked training result has lock_cycles {lock_cycles!r}")
    if isinstance(pi_sel, bool) or not isinstance(pi_sel, int):
        raise RuntimeError(f"training result has bad pi_sel {pi_sel!r}")
    try:
        in_use = harness.phase_code(pi_sel)
    except ValueError as error:
        raise RuntimeError(f"training result's pi_sel is off the slice map: {error}") from error
    if isinstance(phase, bool) or not isinstance(phase, int) or phase != in_use:
        raise RuntimeError(f"training result's PHASE code {phase!r} is not pi_sel's code {in_use}")
    for name, value in (("trained_phase", trained_phase), *((f"phase_edges[{i}]", v) for i, v in
                                                           enumerate(phase_edges if isinstance(phase_edges, list)
                                                                     else [None])),
                        *((f"mid_edges[{i}]", v) for i, v in
                          enumerate(mid_edges if isinstance(mid_edges, list) else [None]))):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < harness.PHASE_CODES:
            raise RuntimeError(f"training result has bad {name} {value!r}")
    if len(phase_edges) != 2 or len(mid_edges) != 2:
        raise RuntimeError(f"training result needs two edges each, got {phase_edges!r} and {mid_edges!r}")
    if not isinstance(phase_valid, bool):
        raise RuntimeError(f"training result has bad phase_valid {phase_valid!r}")
    if not locked and state != "FAILED":
        raise RuntimeError(f"training ended neither locked nor FAILED, in {state}")

    # A time-out reads as the worst training time
    lock_us = lock_cycles * harness.WORD_NS / 1000.0 if locked else harness.WORST_TRAIN_US
    checked = {}
    if "warm" in raw:
        warm = check_result({key: value for key, value in raw["warm"].items() if key != "warm"}
                            if isinstance(raw["warm"], dict) else raw["warm"])
        checked = {"warm_lock_cycles": warm["lock_cycles"], "warm_lock_us": warm["lock_us"],
                   "warm_codes": warm["codes"], "warm_locked": warm["locked"], "warm_phase": warm["phase"]}
    return checked | {
        "codes": codes,
        "lock_cycles": lock_cycles,
        "lock_us": lock_us,
        "locked": locked,
        "state": state,
        "timeouts": timeouts,
        "unreachable": unreachable,
        "order": order,
        "phase": phase,
        "pi_sel": pi_sel,
        "trained_phase": trained_phase,
        "phase_valid": phase_valid,
        "phase_edges": phase_edges,
        "mid_edges": mid_edges,
    }


def read_result(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"simulation wrote no result file {path}")
    try:
        raw = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RuntimeError(f"cannot read training result {path}: {error}") from error
    return check_result(raw)


def check_passed(results_xml):
    """Raise unless the results file lists passing tests only."""
    try:
        tree = ElementTree.parse(results_xml)
    except (OSError, ElementTree.ParseError) as error:
        raise RuntimeError(f"cannot read simulation results {results_xml}: {error}") from error
    cases = list(tree.iter("testcase"))
    failed = [c.get("name") for c in cases if c.find("failure") is not None or c.find("error") is not None]
    if not cases or failed:
        raise RuntimeError(f"training simulation failed ({len(cases)} cases, failed {failed}), "
                           f"see {results_xml}")


def build(folder):
    """Compile the RTL for Icarus in folder/build and return the runner."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    log = folder / "build.log"
    print(f"train: building {TOPLEVEL} in {folder / 'build'}", flush=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOPLEVEL, build_args=["-g2012"],
                     timescale=("1ns", "1ps"), build_dir=folder / "build", log_file=log)
    except (Exception, SystemExit) as error:
        raise RuntimeError(f"RTL build failed ({error}), see {log}") from error
    return runner


def simulate(runner, folder, test_module, extra_env=None, seed=1, name="sim"):
    """Run a cocotb test module on the built RTL and raise unless every test passed."""
    folder = Path(folder).resolve()
    results_xml = folder / f"{name}_results.xml"
    log = folder / f"{name}.log"
    results_xml.unlink(missing_ok=True)
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, build_dir=folder / "build", test_dir=folder,
                    extra_env=dict(extra_env or {}), seed=seed, results_xml=str(results_xml), log_file=log)
    except (Exception, SystemExit) as error:
        raise RuntimeError(f"simulation of {test_module} failed ({error}), see {log}") from error
    check_passed(results_xml)
    return results_xml


def train(params, folder, seed=1, offsets_v=None, noise_v=None, pattern="prbs7", rx_delay_ns=0.5, warm=False,
          phase=None):
    """Train the RTL on the model in Icarus and return the result.

    With PHASE, the host writes that interpolator code into PHASE after reset. With warm, a locked training is
    followed by a warm restart, whose lock cycles, lock time and codes are returned as warm_lock_cycles,
    warm_lock_us, warm_codes and warm_phase.
    """
    if phase is not None and (isinstance(phase, bool) or not isinstance(phase, int) or not 0 <= phase < 128):
        raise ValueError(f"phase must be a code 0..127, got {phase!r}")
    if pattern not in PATTERNS:
        raise ValueError(f"pattern must be one of {PATTERNS}, got {pattern!r}")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    params = with_overrides(load_params(params), offsets_v, noise_v)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # Inputs for the simulation
    params_path = folder / "train_params.json"
    result_path = folder / "train_result.json"
    config_path = folder / "train_config.json"
    result_path.unlink(missing_ok=True)
    params.to_json(params_path)
    config = {"params": str(params_path), "result": str(result_path), "seed": seed, "pattern": pattern,
              "rx_delay_ns": rx_delay_ns, "warm": bool(warm), "phase": phase}
    config_path.write_text(json.dumps(config, indent=2) + "\n")

    runner = build(folder)
    print(f"train: simulating {params.corner}, {params.order}, {pattern}, seed {seed}, "
          f"noise {params.noise_v * 1e3:g} mV", flush=True)
    simulate(runner, folder, TEST_MODULE, {CONFIG_ENV: str(config_path)}, seed=seed, name="train")

    result = read_result(result_path)
    lock = f"locked in {result['lock_cycles']} cycles" if result["locked"] else "not locked"
    print(f"train: {result['state']}, {lock}, lock_us {result['lock_us']:.3f}, codes {result['codes']}, "
          f"interpolator code {result['phase']} (edges {result['phase_edges'][0]} and {result['phase_edges'][1]}, "
          f"mid eyes {result['mid_edges'][0]} and {result['mid_edges'][1]}), "
          f"order {result['order']}, timeouts {result['timeouts']}, unreachable {result['unreachable']}, "
          f"{time.monotonic() - started:.1f} s", flush=True)
    return result


def millivolt_list(text):
    try:
        values = [float(v) * 1e-3 for v in text.split(",")]
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"bad offsets {text!r}: {error}") from error
    if len(values) != harness.SLICERS or not all(math.isfinite(v) for v in values):
        raise argparse.ArgumentTypeError(f"need {harness.SLICERS} finite offsets in mV, got {text!r}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train giera_logic on the lane model")
    parser.add_argument("params", help="model parameters (JSON)")
    parser.add_argument("--out", required=True, help="result file (JSON)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--noise-mv", type=float, default=None)
    parser.add_argument("--offsets-mv", type=millivolt_list, default=None)
    parser.add_argument("--pattern", choices=PATTERNS, default="prbs7")
    parser.add_argument("--folder", default=str(ROOT / "build" / "train"), help="build and run folder")
    args = parser.parse_args(argv)

    noise_v = None if args.noise_mv is None else args.noise_mv * 1e-3
    result = train(args.params, args.folder, seed=args.seed, offsets_v=args.offsets_mv, noise_v=noise_v,
                   pattern=args.pattern)
    Path(args.out).write_text(json.dumps(result, indent=2) + "\n")
    print(f"train: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
