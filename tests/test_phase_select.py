"""Interpolator select map"""

import asyncio

import pytest

from tb import harness

CODES = range(harness.PHASE_CODES)


def wires(a, b):
    return bin(a ^ b).count("1")


# Known answers

def test_quadrant_starts():
    # Every slice on +I, +Q, -I and -Q in turn
    assert harness.phase_select(0) == 0
    assert harness.phase_select(32) == 0x5555_5555_5555_5555
    assert harness.phase_select(64) == 0xFFFF_FFFF_FFFF_FFFF
    assert harness.phase_select(96) == 0xAAAA_AAAA_AAAA_AAAA


def test_first_slice_moves_first():
    assert harness.phase_select(1) == 0x1
    assert harness.phase_select(33) == 0x5555_5555_5555_5557
    assert harness.phase_select(127) == 0x8000_0000_0000_0000
    assert harness.phase_code(0x5) == 2
    assert harness.phase_code(0x8000_0000_0000_0000) == 127


# Round trip and single-wire steps

def test_round_trip_of_every_code():
    values = [harness.phase_select(code) for code in CODES]
    assert len(set(values)) == harness.PHASE_CODES
    assert [harness.phase_code(value) for value in values] == list(CODES)


def test_neighbours_differ_in_one_wire():
    for code in CODES:
        assert wires(harness.phase_select(code), harness.phase_select((code + 1) % harness.PHASE_CODES)) == 1, code


def test_wrap_is_one_wire():
    assert wires(harness.phase_select(127), harness.phase_select(0)) == 1
    assert wires(harness.phase_select(0), harness.phase_select(127)) == 1


def test_two_steps_are_two_wires():
    for code in CODES:
        assert wires(harness.phase_select(code), harness.phase_select((code + 2) % harness.PHASE_CODES)) == 2, code


# Values out of the map

def test_value_out_of_the_map_fails():
    # Slice 0 ahead on -Q or -I, slice 1 ahead of slice 0, slice 0 behind on +I or +Q
    for value in (0x2, 0x3, 0x4, 0x5555_5555_5555_5554, 0xFFFF_FFFF_FFFF_FFFD):
        with pytest.raises(ValueError, match="no interpolator code"):
            harness.phase_code(value)


def test_garbled_value_fails():
    for value in (-1, 1 << 64, True, 1.0, "0", None):
        with pytest.raises(ValueError):
            harness.phase_code(value)


def test_code_out_of_range_fails():
    for code in (-1, 128, False, 3.0, "5"):
        with pytest.raises(ValueError):
            harness.phase_select(code)


def test_phase_write_out_of_range_fails():
    # The code is checked before the simulator is touched
    for code in (-1, 128, True, 7.0):
        with pytest.raises(ValueError):
            asyncio.run(harness.set_phase(None, code))


# PHASE and EDGES fields

def test_phase_fields_decode():
    print("decoding PHASE and EDGES")
    phase = 100 | harness.PHASE_OVERRIDE | 84 << 8 | 83 << 16 | 1 << 24
    edges = 62 | 105 << 8 | 59 << 16 | 108 << 24
    assert harness.decode_phase(phase, edges) == {
        "host": 100, "override": True, "in_use": 84, "trained": 83, "valid": True, "low_edge": 62,
        "high_edge": 105, "mid_low_edge": 59, "mid_high_edge": 108}
    assert harness.decode_phase(0, 0)["override"] is False


def test_garbled_phase_fields_fail():
    for phase, edges in ((1 << 32, 0), (0, -1), (True, 0), (0, 1.0)):
        with pytest.raises(ValueError):
            harness.decode_phase(phase, edges)
