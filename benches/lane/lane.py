"""giera lane, model, training and timing scan benches"""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.lane import characterise, lane_bench, model_bench, spice, timing_scan, training_bench  # noqa: E402

BENCHES = {"lane": lane_bench.lane_bench, "model": model_bench.model_bench, "training": training_bench.training_bench,
           "timing-scan": timing_scan.timing_scan_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description="giera lane, model, training and timing scan benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    corner = characterise.corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        BENCHES[args.bench](corner)
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"lane: failed: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
