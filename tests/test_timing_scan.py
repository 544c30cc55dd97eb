"""Timing scan bench"""

import pytest

from benches.lane import timing_scan
from tests.test_opening import CODES, case


def test_points_are_the_trained_code_and_the_model_edges():
    print("the timing scan runs the trained code and the last error-free code on each side of the model")
    assert timing_scan.point_codes(case("tt"), CODES["tt"], 84) == {"trained": 84, "low_edge": 62, "high_edge": 105}
    assert timing_scan.point_codes(case("ss"), CODES["ss"], 3) == {"trained": 3, "low_edge": 115, "high_edge": 29}


def test_a_trained_code_outside_the_opening_fails():
    with pytest.raises(ValueError):
        timing_scan.point_codes(case("tt"), CODES["tt"], 50)
