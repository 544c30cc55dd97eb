"""giera lane and model benches"""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.lane import characterise, lane_bench, model_bench, spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="giera lane and model benches")
    parser.add_argument("bench", choices=["lane", "model"])
    args = parser.parse_args(argv)
    corner = characterise.corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        (lane_bench.lane_bench if args.bench == "lane" else model_bench.model_bench)(corner)
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"lane: failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
