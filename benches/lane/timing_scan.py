"""Timing scan of the transistor lane"""

import csv
from concurrent.futures import ThreadPoolExecutor

from benches.lane import characterise, lane_bench, lanedeck
from benches.lane.characterise import UI, report, step
from model import afe, opening
from tb import harness

# Codes run on transistors: the trained code and the model's last error-free code on each side
POINTS = ("trained", "low_edge", "high_edge")


def point_codes(params, codes, trained):
    """The trained code and the edges of the model's all-eyes opening about it, noise-free over a PRBS7 period."""
    low, high = opening.opening(opening.error_free_codes(params, codes, "all"), trained)
    return {"trained": trained, "low_edge": low, "high_edge": high}


def timing_scan_bench(corner):
    print(f"lane: timing scan, corner {corner.name}, the transistor lane at the trained code and at the model's "
          "edge codes", flush=True)
    characterisation, params = characterise.prepare(corner)
    with step("training on the nominal model"):
        trained = characterise.train_codes(params, corner.folder / "train_nominal")
    characterise.print_training("codes trained by the RTL on the nominal model", trained)
    codes = [int(c) for c in trained["codes"]]
    code_map = dict(zip(lanedeck.CODE_NAMES, codes))
    points = point_codes(params, codes, trained["phase"])
    print("lane: interpolator codes " + ", ".join(f"{point} {code}" for point, code in points.items())
          + f"; the RTL's own edges on the model {trained['phase_edges'][0]} and {trained['phase_edges'][1]}",
          flush=True)

    # One PRBS7 run a code, side by side
    with step("PRBS7 runs"):
        with ThreadPoolExecutor(max_workers=len(points)) as pool:
            futures = {point: pool.submit(lane_bench.run_lane, corner, code_map, harness.phase_select(code),
                                          characterisation.peak_delay, 0, f"scan_{point}")
                       for point, code in points.items()}
            runs = {point: future.result() for point, future in futures.items()}

    rows = []
    for point, code in points.items():
        record, levels, result = runs[point]
        alignment = result["alignment"]
        offset = afe.sampling_instant(params, code) - afe.sampling_instant(params, points["trained"])
        try:
            centring = lane_bench.eye_centring([runs[point]], params, codes)
            narrowest = min(o.width for found in centring.openings.values() for o in found) / UI
            centre = centring.centre_offset_ui
            closed = ""
        except ValueError as error:
            narrowest, centre, closed = float("nan"), float("nan"), str(error)
        print(f"lane: {point} code {code} ({offset * 1e12:+.1f} ps from the trained code by the table): "
              f"{alignment.errors} symbol errors in {alignment.compared}, "
              + (f"narrowest opening {narrowest:.3f} UI, centre {centre:.4f} UI" if not closed else closed),
              flush=True)
        report(f"{point}_code", code)
        report(f"{point}_errors", alignment.errors)
        report(f"{point}_compared", alignment.compared)
        rows.append({"point": point, "code": code, "offset_ps": f"{offset * 1e12:.1f}", "errors": alignment.errors,
                     "compared": alignment.compared, "bits": 2 * lane_bench.LANE_SYMBOLS,
                     "narrowest_ui": f"{narrowest:.3f}", "centre_offset_ui": f"{centre:.4f}",
                     "note": closed or ""})
    path = corner.folder / "timing_scan.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"lane: results written to {path}", flush=True)
