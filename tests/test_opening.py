"""Horizontal opening of the lane model"""

import dataclasses

import numpy as np
import pytest

from model import afe, opening
from tests.conftest import ROOT

CODES = {"tt": [36, 63, 91, 36, 63, 91], "ss": [34, 63, 92, 34, 63, 92]}


def case(corner):
    return afe.AfeParams.from_json(ROOT / "tests" / "cases" / f"afe_{corner}.json")


@pytest.fixture(scope="module")
def tt_passes():
    return opening.error_free_codes(case("tt"), CODES["tt"])


def test_known_opening_at_tt(tt_passes):
    print("the tt case opens from code 62 to 105 about code 84, the mid eyes wider")
    assert opening.opening(tt_passes, 84) == (62, 105)
    mid = opening.error_free_codes(case("tt"), CODES["tt"], eyes="mid")
    low, high = opening.opening(mid, 84)
    assert low < 62 and high > 105
    assert np.all(mid[tt_passes])


def test_an_opening_that_wraps():
    print("at ss the opening about code 0 runs from 115 across the wrap to 29")
    passes = opening.error_free_codes(case("ss"), CODES["ss"])
    assert opening.opening(passes, 0) == (115, 29)
    assert opening.opening(passes, 120) == (115, 29)


def test_centre_offset_sign_and_size():
    print("a code at the low edge lies before the centre and one at the high edge after it, by half the width")
    params = case("tt")
    assert abs(opening.centre_offset_ui(params, 84, 62, 105)) < 0.02
    early = opening.centre_offset_ui(params, 62, 62, 105)
    late = opening.centre_offset_ui(params, 105, 62, 105)
    assert early == pytest.approx(-late, abs=0.02)
    assert -0.4 < early < -0.25
    assert opening.centre_offset_ui(params, 120, 115, 29) < 0 < opening.centre_offset_ui(params, 20, 114, 29)


def test_a_closed_eye_has_no_opening():
    print("with the main cursor cut to a tenth no code is error-free, and the opening refuses")
    params = case("tt")
    weak = dataclasses.replace(params, pulse=dict(params.pulse, volts=[v * 0.1 for v in params.pulse["volts"]]))
    passes = opening.error_free_codes(weak, CODES["tt"])
    assert not passes.any()
    with pytest.raises(ValueError, match="not error-free"):
        opening.opening(passes, 84)


def test_garbled_inputs_fail(tt_passes):
    print("wrong lengths, a code that fails, every code passing and a model without a table are refused")
    with pytest.raises(ValueError):
        opening.opening(tt_passes[:127], 84)
    with pytest.raises(ValueError, match="not error-free"):
        opening.opening(tt_passes, 50)
    with pytest.raises(ValueError, match="every code"):
        opening.opening(np.ones(128, dtype=bool), 3)
    with pytest.raises(ValueError):
        opening.error_free_codes(case("tt"), CODES["tt"][:5])
    with pytest.raises(ValueError):
        opening.error_free_codes(case("tt"), CODES["tt"], eyes="outer")
    with pytest.raises(ValueError, match="phase table"):
        opening.error_free_codes(dataclasses.replace(case("tt"), phase=None), CODES["tt"])
