"""Flow bench"""

import argparse
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in [str(Path(p).resolve()) for p in sys.path if p]:
    sys.path.append(str(ROOT))

from benches.flow import reports  # noqa: E402

# Fixed so that the flow's CPU time and results do not depend on the machine. Before the diodes on the repaired
# global route, the routed figures were the same on 2, 4 and 6 threads while the CPU time grew with the threads
# (1343 CPU-seconds on 4 against 1652 on 6). With the phase search in, the flow took about 30 minutes of wall time
# on 2 threads, beyond CI's longest path, and on 3 threads 20 minutes and 2428 CPU-seconds beside another flow.
CORES = 3
MINUTES = 40
STAGE = Path("sky130hd") / "giera_logic" / "base"
ORFS_FOLDERS = ("logs", "objects", "reports", "results")


def run_flow(folder, minutes):
    """Run flow/run.sh into folder and return its wall and CPU seconds, raising RuntimeError when it fails."""
    for name in ORFS_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    log = folder / "flow.log"
    env = dict(os.environ, NUM_CORES=str(CORES))
    command = ["bash", str(ROOT / "flow" / "run.sh"), str(folder)]
    print(f"flow: {' '.join(command)} with NUM_CORES={CORES}, log {log}", flush=True)

    started = time.monotonic()
    before = os.times()
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise RuntimeError(f"the flow did not end within {minutes} minutes, see {log}") from None
    after = os.times()
    wall = time.monotonic() - started
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if code != 0:
        raise RuntimeError(f"the flow exited with {code}, see {log}")
    return wall, cpu


def read_results(folder):
    """Figures of the routed design in folder."""
    timing = [reports.read_timing(folder / "reports" / STAGE / f"timing_{corner}.txt")
              for corner in reports.CORNERS]
    figures = reports.worst(timing)
    figures["route_violations"] = reports.read_route(folder / "logs" / STAGE / "5_2_route.log",
                                                     folder / "reports" / STAGE / "5_route_drc.rpt")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build giera_logic through ORFS and judge the routed design")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/flow_bench)")
    parser.add_argument("--minutes", type=int, default=MINUTES, help="time-out of the flow in minutes")
    parser.add_argument("--read-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        times = None if args.read_only else run_flow(folder, args.minutes)
        figures = read_results(folder)
    except (RuntimeError, ValueError) as error:
        print(f"flow: error: {error}", file=sys.stderr, flush=True)
        return 1

    for name in ("setup_slack_ns", "hold_slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"check_setup_warnings = {figures['check_setup_warnings']}")
    print(f"cells = {figures['cells']}")
    print(f"antenna_violations = {figures['antenna_violations']}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    if times:
        print(f"wall_time_s = {times[0]:.1f}")
        print(f"cpu_time_s = {times[1]:.1f}")
    try:
        reports.judge(figures)
    except ValueError as error:
        print(f"flow: error: {error}, see {folder / 'reports' / STAGE}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
