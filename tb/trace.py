"""Training trace and margin scan runner"""

import argparse
import dataclasses
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The simulator's Python starts in the run folder, so the root goes on the path as an absolute name
if str(ROOT) not in sys.path:
    sys.path.append(str(ROOT))

from model.afe import AfeParams  # noqa: E402
from tb import train, trace_csv  # noqa: E402
from tb.cocotb_logic import NOISE_V, seeded_offsets  # noqa: E402

TEST_MODULE = "tb.cocotb_trace"
CONFIG_ENV = "GIERA_TRACE_CONFIG"
DEFAULT_SEED = 101
GENERATOR = "tb/trace.py (giera_logic RTL in Icarus on the lane model)"


def shown_path(path):
    """The parameter file relative to the repository when it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def run(params_path, folder, seed=DEFAULT_SEED):
    """Trace a training and scan every slicer and the phase; return the run's summary or raise RuntimeError."""
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    base = AfeParams.from_json(params_path)
    params = dataclasses.replace(base, offsets_v=seeded_offsets(seed), noise_v=NOISE_V)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # Inputs for the simulation, with old outputs removed so that none is read by mistake
    paths = {name: folder / file for name, file in (("params", "trace_params.json"), ("config", "trace_config.json"),
                                                     ("result", "trace_result.json"), ("trace", "trace.csv"),
                                                     ("scan", "margin_scan.csv"))}
    for name in ("result", "trace", "scan"):
        paths[name].unlink(missing_ok=True)
    params.to_json(paths["params"], generator=f"{GENERATOR}, seed {seed}")
    header = trace_csv.header_line(GENERATOR, shown_path(params_path), params.corner, seed, params.offsets_v,
                                   params.noise_v)
    config = {"params": str(paths["params"]), "seed": seed, "header": header, "trace": str(paths["trace"]),
              "scan": str(paths["scan"]), "result": str(paths["result"])}
    paths["config"].write_text(json.dumps(config, indent=2) + "\n")

    runner = train.build(folder)
    print(f"trace: simulating {params.corner} from {shown_path(params_path)}, seed {seed}, offsets "
          f"{[round(v * 1e3, 1) for v in params.offsets_v]} mV, noise {params.noise_v * 1e3:g} mV", flush=True)
    try:
        train.simulate(runner, folder, TEST_MODULE, {CONFIG_ENV: str(paths["config"])}, seed=seed, name="trace")
    except RuntimeError:
        # Say where a failed training ended before failing
        if paths["trace"].is_file():
            _, rows = trace_csv.read_trace(paths["trace"])
            print(f"trace: {len(rows)} cycles in {paths['trace']}, last state {rows[-1]['state']}, "
                  f"interpolator code {rows[-1]['phase']}", flush=True)
        raise

    # Read back what the simulation wrote
    _, rows = trace_csv.read_trace(paths["trace"])
    _, scans = trace_csv.read_scan(paths["scan"])
    result = json.loads(paths["result"].read_text())
    lock = trace_csv.lock_cycle(rows)
    if lock is None:
        raise RuntimeError(f"{paths['trace']} never reaches LOCKED")
    result["seconds"] = round(time.monotonic() - started, 1)
    print(f"trace: locked at clk125 cycle {lock} ({lock * 8 / 1000:.3f} us), LOCKTIME {result['locktime']}, "
          f"codes {result['codes']}, interpolator code {result['phase']} (edges {result['phase_edges'][0]} and "
          f"{result['phase_edges'][1]}, mid eyes {result['mid_edges'][0]} and {result['mid_edges'][1]})", flush=True)
    phases = {row["cycle"]: row["phase"] for row in rows}
    for state, first, last in trace_csv.state_spans(rows):
        print(f"trace: {state} cycles {first}..{last}, interpolator code {phases[first]} to {phases[last]}",
              flush=True)
    for scan in scans:
        print(f"trace: {scan['slicer']} trained {scan['trained']}, SCAN {scan['scan_low']}..{scan['scan_high']}, "
              f"model {scan['model_low']}..{scan['model_high']}", flush=True)
    phase = scans[-1]
    print(f"trace: the phase scan is error-free from {trace_csv.below(phase['scan_low'], phase['trained'])} codes "
          f"early to {trace_csv.above(phase['scan_high'], phase['trained'])} late, the model's opening from "
          f"{trace_csv.below(phase['model_low'], phase['trained'])} early to "
          f"{trace_csv.above(phase['model_high'], phase['trained'])} late", flush=True)
    print(f"trace: wrote {paths['trace']} and {paths['scan']}, {result['seconds']} s", flush=True)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trace a training of giera_logic and scan every slicer and the phase")
    parser.add_argument("params", help="model parameters (afe.json)")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED, help="offset and noise seed")
    parser.add_argument("--out", required=True, help="run folder for the build, trace.csv and margin_scan.csv")
    args = parser.parse_args(argv)
    try:
        run(args.params, args.out, seed=args.seed)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trace: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
