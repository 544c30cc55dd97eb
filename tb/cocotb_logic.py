"""Self-checking cases of giera_logic on the lane model"""

import dataclasses
import os
import random
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray
from scipy.optimize import brentq

from model import afe as afe_model, opening, prbs
from model.afe import Afe, AfeParams, StreamAfe
from tb import harness

ROOT = Path(__file__).resolve().parent.parent
CASES_ENV = "GIERA_LOGIC_CASES"
OUTPUTS = ("reg_rdata", "clk125", "word", "word_valid", "dac_code", "cal", "gen_word", "pi_sel")

# Slicer offset and decision noise that the model states
OFFSET_SIGMA_V = 0.030
NOISE_V = 0.002

LOCK_LIMIT_CYCLES = 3125
BEYOND_REACH_V = 0.1
OUTER_LEVEL_V = 0.300
RX_DELAYS_NS = (0.1, 0.5, 1.0, 1.5, 1.8)
SATURATED = 0xFFFF

# Simulated time limits of the cases (40 us is 5000 clk125 cycles)
TRAIN_US = 40
SCAN_US = 200

# Trained phase against the model's eye
CENTRE_UI = 0.05
EDGE_CODES = 1


def corner_params(corner):
    folder = Path(os.environ.get(CASES_ENV, ROOT / "tests" / "cases"))
    return AfeParams.from_json(folder / f"afe_{corner}.json")


def seeded_offsets(seed):
    rng = np.random.default_rng(seed)
    return [float(v) for v in rng.normal(0.0, OFFSET_SIGMA_V, harness.SLICERS)]


def lane_params(corner, seed, **changes):
    """Corner parameters with seeded offsets and the stated noise."""
    params = corner_params(corner)
    return dataclasses.replace(params, offsets_v=seeded_offsets(seed), noise_v=NOISE_V, **changes)


def check_near(codes, expected, slicers=range(harness.SLICERS)):
    far = [i for i in slicers if abs(codes[i] - expected[i]) > 1]
    assert not far, f"codes {codes} against {expected}: slicers {far} more than 1 code off"


def trip_code(afe, slicer):
    """Largest code whose threshold is still below 0 V, where the offset trim ends."""
    below = [code for code in range(128) if afe.threshold(slicer, code) < 0]
    return below[-1] if below else 0


def check_locked(result):
    assert result["state"] == "LOCKED" and result["locked"], result
    assert result["timeouts"] == [] and result["unreachable"] == [], result


def code_distance(a, b):
    """Codes between two interpolator codes the shorter way round."""
    return min((a - b) % harness.PHASE_CODES, (b - a) % harness.PHASE_CODES)


PRBS7_LEVELS = prbs.symbol_levels(prbs.prbs7(2 * prbs.PRBS7_PERIOD))
GRAY_LEVELS = np.array([[prbs.GRAY_TO_LEVEL[(msb, lsb)] for lsb in (0, 1)] for msb in (0, 1)])

# The searches' stream checkers synchronise themselves, so a code whose decisions follow the pattern one symbol
# early or late passes them. The model slips by a symbol where its sampled symbol changes, which can lie inside an
# eye. The seeded checker of the phase scan sees that slip as errors.
SEARCH_SLIPS = (-1, 0, 1)
SCAN_SLIPS = (0,)


def decisions_right(params, codes, code, eyes="all", slips=SEARCH_SLIPS):
    """Whether each half decides each PRBS7 position right at an interpolator code, noise-free, as 2 rows of 127,
    against the pattern slipped by the one of slips that leaves the fewest wrong decisions.

    The period is odd, so each half sees every position in turn, and each position is judged on both halves.
    eyes "mid" judges the msb alone, "all" the whole PAM4 decision.
    """
    model = Afe(params, phase=code)
    inputs = model.slicer_input(PRBS7_LEVELS, periodic=True)
    decided = []
    for half in range(2):
        thresholds = np.array([model.threshold(3 * half + k, codes[3 * half + k]) for k in range(3)])
        fired = inputs[:, None] > thresholds[None, :]
        msb = fired[:, 1]
        if eyes == "mid":
            decided.append(msb)
        else:
            decided.append(GRAY_LEVELS[msb.astype(int), (fired[:, 0] & ~fired[:, 2]).astype(int)])
    decided = np.array(decided)
    rows = []
    for slip in slips:
        levels = np.roll(PRBS7_LEVELS, slip)
        rows.append(decided == ((levels >= 2) if eyes == "mid" else levels)[None, :])
    return max(rows, key=np.sum)


def error_free_codes(params, codes, eyes="all", slips=SEARCH_SLIPS):
    """Per interpolator code, whether both halves decide every PRBS7 position right at the six DAC codes."""
    return np.array([decisions_right(params, codes, code, eyes, slips).all() for code in range(harness.PHASE_CODES)])


def model_opening(params, codes, code, eyes="all", slips=SEARCH_SLIPS):
    """The model's error-free codes around CODE at the six DAC codes, lowest and highest."""
    return opening.opening(error_free_codes(params, codes, eyes, slips), code)


def check_trained_phase(dut, params, result, what):
    """The trained code lies within 0.05 UI of the centre of the model's all-eyes opening at the trained DAC codes,
    and EDGES within a code of the model's edges of both openings."""
    assert result["phase_valid"], f"{what}: PHASE reads no trained code"
    code = result["trained_phase"]
    assert result["phase"] == code, f"{what}: code {result['phase']} in use, {code} trained"
    assert harness.phase_code(result["pi_sel"]) == code, f"{what}: pi_sel off the trained code {code}"
    low, high = model_opening(params, result["codes"], code, "all")
    mid_low, mid_high = model_opening(params, result["codes"], code, "mid")
    offset = opening.centre_offset_ui(params, code, low, high)
    dut._log.info(f"{what}: code {code}, {offset:+.4f} UI from the model's centre, EDGES {result['phase_edges']} "
                  f"and mid {result['mid_edges']}, model {low}..{high} and mid {mid_low}..{mid_high}")
    assert abs(offset) <= CENTRE_UI, f"{what}: code {code} lies {offset:+.4f} UI from the model's centre"
    model = [low, high, mid_low, mid_high]
    found = result["phase_edges"] + result["mid_edges"]
    far = [(rtl, edge) for rtl, edge in zip(found, model) if code_distance(rtl, edge) > EDGE_CODES]
    assert not far, f"{what}: EDGES {found} against the model's {model}"


async def wait_cycles(dut, cycles):
    for _ in range(cycles):
        await RisingEdge(dut.clk125)


async def read_codes(dut):
    return [await harness.read_register(dut, harness.CODE0 + i) for i in range(harness.SLICERS)]


async def capture_words(dut, count):
    words = []
    for _ in range(count):
        await RisingEdge(dut.clk125)
        await ReadOnly()
        assert harness.known(dut.word_valid.value, "word_valid") == 1, "word_valid fell"
        words.append(harness.known(dut.word.value, "word"))
    return words


def check_pattern(words, order, tap):
    """Words hold the PRBS b[k] = b[k-tap] ^ b[k-order] in time order, msb first in each symbol."""
    bits = []
    for word in words:
        bits += [word >> (n ^ 1) & 1 for n in range(32)]
    wrong = [k for k in range(order, len(bits)) if bits[k] != bits[k - tap] ^ bits[k - order]]
    assert not wrong, f"{len(wrong)} bits break the PRBS{order} recurrence, first at bit {wrong[0]}"


def started_lane(dut, params):
    lane = harness.Lane(dut, Afe(params))
    lane.start()
    return lane


async def trained(dut, params, seed, pattern="prbs7", lane=None):
    """Reset and train on a fresh lane model, in a running lane when one is given."""
    if lane is not None:
        # Swap the model where no rx_data change is pending, so that every run sees the same symbols
        await FallingEdge(dut.rx_clk)
    afe = Afe(params, pattern=pattern, seed=seed)
    if lane is not None:
        lane.afe = afe
    result = await harness.train(dut, afe, prbs15=pattern == "prbs15", lane=lane)
    return afe, result


# Unknown values after reset, first of all cases while every flop still holds X from time 0

MSB_BITS = 0xAAAA
PARKED_LSB_LEAN = 0.8
RESET_US = 100

# Interpolator codes at which rx_data carries PRBS7 while cal is released, so that both searches find an eye
EYE_CODES = range(40, 96)
PRBS7_BITS = prbs.prbs7(16 * prbs.PRBS7_PERIOD)
PRBS7_DATA = [sum(int(bit) << (n ^ 1) for n, bit in enumerate(PRBS7_BITS[16 * cycle:16 * (cycle + 1)]))
              for cycle in range(prbs.PRBS7_PERIOD)]
RANDOM_STATES = ("OFFSET", "PHASE", "THRESH", "CENTRE", "LOCK", "LOCKED", "FAILED")


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


@cocotb.test(timeout_time=RESET_US, timeout_unit="us")
async def reset_outputs_known(dut):
    """Every output is known at every edge after rst_n is asserted, with rx_data unknown in reset and random
    after release, through every training state to LOCKED and, after a restart, to FAILED.

    rx_data carries PRBS7 while cal is released and the interpolator code lies in codes 40 to 95, until the lane
    locks. The restart then runs on random data alone, which no phase passes.
    """
    harness.idle_inputs(dut)
    dut.rst_n.value = 0
    dut.rx_data.value = LogicArray("X" * 16)
    Clock(dut.rx_clk, harness.RX_PERIOD_NS, unit="ns").start()

    # Unknown data with rst_n held, clk125 stopped
    for edge in range(128):
        await (RisingEdge(dut.rx_clk) if edge % 2 == 0 else FallingEdge(dut.rx_clk))
        await ReadOnly()
        unknown = unknown_outputs(dut)
        assert not unknown, f"{unknown} unknown at rx_clk edge {edge} in reset"
        assert int(dut.clk125.value) == 0, "clk125 runs in reset"

    # Random data after release, at every rx_clk edge
    await FallingEdge(dut.rx_clk)
    dut.rst_n.value = 1
    rng = random.Random(116)
    states = set()
    eye = True
    writing = 0
    for edge in range(2 * harness.WORST_TRAIN_CYCLES):
        await RisingEdge(dut.rx_clk)
        await ReadOnly()
        unknown = unknown_outputs(dut)
        assert not unknown, f"{unknown} unknown at rx_clk edge {edge} after release"
        codes = harness.split_codes(int(dut.dac_code.value))
        released = not int(dut.cal.value)
        code = harness.phase_code(int(dut.pi_sel.value))
        await Timer(0.5, unit="ns")

        # Send the pattern inside the eye, and lean lsb towards 1 while both outer slicers are parked, so that the
        # pre-check passes and OFFSET ends
        if eye and released and code in EYE_CODES:
            dut.rx_data.value = PRBS7_DATA[edge % prbs.PRBS7_PERIOD]
        else:
            parked = all(codes[half] == 0 and codes[half + 2] == 127 for half in (0, 3))
            lean = PARKED_LSB_LEAN if parked else 0.5
            lsb = sum(int(rng.random() < lean) << 2 * k for k in range(8))
            dut.rx_data.value = rng.getrandbits(16) & MSB_BITS | lsb

        # Hold a restart write over two rx_clk edges, which hold one rising edge of clk125
        if writing:
            writing -= 1
            if not writing:
                dut.reg_we.value = 0
            continue
        dut.reg_addr.value = rng.randrange(32)
        if edge % 8 == 0:
            # Take the state from the sequencer, because the registered read shows the address of the last edge
            state = harness.STATE_CODES.get(harness.known(dut.trainer.state.value, "state"), "none")
            states.add(state)
            if state == "LOCKED" and eye:
                dut._log.info(f"locked on the pattern at rx_clk edge {edge}, restarting on random data")
                eye = False
                dut.reg_addr.value = harness.CTRL
                dut.reg_wdata.value = harness.CTRL_START
                dut.reg_we.value = 1
                writing = 2
    dut._log.info(f"states seen: {sorted(states)}")
    missed = [state for state in RANDOM_STATES if state not in states]
    assert not missed, f"training never reached {missed}"
    status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
    assert status["state"] == "FAILED" and status["timeouts"] == ["PHASE"], status


# Cold training at each corner

async def cold_training(dut, corner, seed):
    params = lane_params(corner, seed)
    dut._log.info(f"{corner}: offsets {[round(v * 1e3, 1) for v in params.offsets_v]} mV")
    afe, result = await trained(dut, params, seed)
    ideal = afe.ideal_codes()
    dut._log.info(f"{corner}: codes {result['codes']}, ideal {ideal}, LOCKTIME {result['locktime']}")
    check_locked(result)
    assert result["order"] == afe.order_in_force, (result, afe.order_in_force)
    check_near(result["codes"], ideal)
    check_trained_phase(dut, params, result, corner)
    assert 0 < result["locktime"] < LOCK_LIMIT_CYCLES, result["locktime"]

    # LOCKTIME stays latched and no errors follow the lock
    await wait_cycles(dut, 64)
    assert await harness.read_register(dut, harness.LOCKTIME) == result["locktime"]
    assert await harness.read_register(dut, harness.ERRCNT) == 0


@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def cold_training_tt(dut):
    """Training at tt with seeded offsets and noise locks near the model's ideal codes within 25 us, at the
    centre of the model's eye with its edges."""
    await cold_training(dut, "tt", 101)


@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def cold_training_ss(dut):
    """Training at ss with seeded offsets and noise locks near the model's ideal codes within 25 us, at the
    centre of the model's eye with its edges."""
    await cold_training(dut, "ss", 102)


@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def cold_training_ff(dut):
    """Training at ff with seeded offsets and noise locks near the model's ideal codes within 25 us, at the
    centre of the model's eye with its edges."""
    await cold_training(dut, "ff", 103)


@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def prbs15_lock(dut):
    """PRBS15 data locks the PRBS15 checker, the words follow x^15 + x^14 + 1 and no errors are counted."""
    params = lane_params("tt", 104)
    afe, result = await trained(dut, params, 104, pattern="prbs15")
    check_locked(result)
    check_near(result["codes"], afe.ideal_codes())
    check_pattern(await capture_words(dut, 16), 15, 14)
    assert await harness.read_register(dut, harness.ERRCNT) == 0


# Offsets beyond the DAC's reach

async def beyond_reach(dut, slicer, polarity, flagged):
    params = lane_params("tt", 105)
    probe = Afe(dataclasses.replace(params, offsets_v=[0.0] * harness.SLICERS))
    ends = (probe.threshold(slicer, 0), probe.threshold(slicer, 127))

    # Put the trip point beyond both end codes
    offsets = list(params.offsets_v)
    offsets[slicer] = -(max(ends) + BEYOND_REACH_V) if polarity < 0 else BEYOND_REACH_V - min(ends)
    params = dataclasses.replace(params, offsets_v=offsets)
    dut._log.info(f"slicer {slicer} offset {offsets[slicer] * 1e3:.0f} mV")

    afe, result = await trained(dut, params, 105)
    assert result["state"] == "FAILED" and not result["locked"], result
    assert result["timeouts"] == ["OFFSET"], result
    assert result["unreachable"] == flagged, result
    trips = [trip_code(afe, i) for i in range(harness.SLICERS)]
    check_near(result["codes"], trips, [i for i in range(harness.SLICERS) if i not in flagged])


@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def lo_offset_beyond_reach_negative(dut):
    """e_lo always fires: its search ends at 127, so e_lo alone is flagged and the others are trimmed."""
    await beyond_reach(dut, 0, -1, [0])


@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def lo_offset_beyond_reach_positive(dut):
    """o_lo never fires: lsb reads 0 in the pre-check, which cannot tell it from o_hi always firing, so o_lo
    and o_hi are both flagged."""
    await beyond_reach(dut, 3, 1, [3, 5])


@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def hi_offset_beyond_reach_negative(dut):
    """e_hi always fires: lsb reads 0 in the pre-check, which cannot tell it from e_lo never firing, so e_lo
    and e_hi are both flagged."""
    await beyond_reach(dut, 2, -1, [0, 2])


@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def hi_offset_beyond_reach_positive(dut):
    """o_hi never fires: its search ends at 0, so o_hi alone is flagged and the others are trimmed."""
    await beyond_reach(dut, 5, 1, [5])


# Outer level near the DAC's reach

def level_medians(afe):
    levels = afe.levels(0, afe.period)
    inputs = afe.slicer_input(levels, periodic=True)
    return [float(np.median(inputs[levels == level])) for level in range(4)]


OUTER_TRAININGS = 3

# Outer level median one code from the code that the gain was solved at
OUTER_LEVEL_NEIGHBOUR = 3e-3


def outer_gain(params, phase):
    """Level map gain that puts the outer level median at 300 mV at an interpolator code."""
    def outer_error(gain):
        level_map = dict(params.level_map, gain=gain)
        return level_medians(Afe(dataclasses.replace(params, level_map=level_map), phase=phase))[3] - OUTER_LEVEL_V

    return brentq(outer_error, 0.5 * params.level_map["gain"], 3.0 * params.level_map["gain"], xtol=1e-9)


@cocotb.test(timeout_time=OUTER_TRAININGS * TRAIN_US, timeout_unit="us")
async def outer_level_300mv_ff(dut):
    """With the ff level map gain raised so that the outer level is 300 mV at the trained code, hi and lo sit
    midway between the adjacent level medians."""
    base = lane_params("ff", 106)
    lane = started_lane(dut, base)

    # Solve the gain at the code that training finds, which moves with the gain, until the code holds or returns to
    # one already tried, as it does when the centre lies on a rounding boundary between two codes
    phase = afe_model.peak_code(base)
    tried = []
    for _ in range(OUTER_TRAININGS):
        gain = outer_gain(base, phase)
        params = dataclasses.replace(base, level_map=dict(base.level_map, gain=gain))
        afe, result = await trained(dut, params, 106, lane=lane)
        tried.append(phase)
        if result["phase"] == phase or result["phase"] in tried:
            break
        dut._log.info(f"gain {gain:.4f} solved at code {phase} trains at code {result['phase']}")
        phase = result["phase"]
    else:
        raise AssertionError(f"the trained code moved with the gain in each of {OUTER_TRAININGS} trainings")
    medians = level_medians(afe)
    dut._log.info(f"gain {gain:.4f} solved at code {phase}, trained at code {result['phase']}, level medians "
                  f"{[round(m * 1e3, 1) for m in medians]} mV")
    tolerance = 1e-6 if result["phase"] == phase else OUTER_LEVEL_NEIGHBOUR
    assert abs(medians[3] - OUTER_LEVEL_V) < tolerance, medians

    # Codes nearest to the midpoints
    targets = {0: (medians[0] + medians[1]) / 2, 2: (medians[2] + medians[3]) / 2}
    expected = list(result["codes"])
    for slicer in (0, 2, 3, 5):
        target = targets[slicer % 3]
        expected[slicer] = min(range(128), key=lambda code: abs(afe.threshold(slicer, code) - target))
    dut._log.info(f"codes {result['codes']}, expected outer codes {expected}")
    check_locked(result)
    check_near(result["codes"], expected, (0, 2, 3, 5))
    check_near(result["codes"], afe.ideal_codes(), (1, 4))


# Margin scan

async def margin_scans(dut, extra_latency, slicers, seed):
    base = corner_params("tt")
    params = lane_params("tt", seed, latency_cycles=base.latency_cycles + extra_latency)
    afe, result = await trained(dut, params, seed)
    check_locked(result)
    codes = result["codes"]

    for slicer in slicers:
        low, high = await harness.margin_scan(dut, slicer)
        expected = afe.error_free_range(slicer, codes)
        dut._log.info(f"slicer {slicer}: SCAN {low}..{high}, model {expected[0]}..{expected[1]}")
        assert abs(low - expected[0]) <= 1 and abs(high - expected[1]) <= 1, (slicer, low, high, expected)

        # Code back, still locked, result valid
        status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
        assert status["locked"] and status["state"] == "LOCKED" and status["scan_done"], status
        scan = await harness.read_register(dut, harness.SCAN)
        assert scan >> 16 & 1 and (scan & 0x7F, scan >> 8 & 0x7F) == (low, high), f"SCAN {scan:#x}"
        assert await read_codes(dut) == codes
        assert harness.split_codes(harness.known(dut.dac_code.value, "dac_code")) == codes
    assert await harness.read_register(dut, harness.ERRCNT) == 0


@cocotb.test(timeout_time=SCAN_US, timeout_unit="us")
async def margin_scan_at_latency(dut):
    """SCAN matches the model's error-free range within 1 code at the model's code latency."""
    await margin_scans(dut, 0, (0, 1, 5), 107)


@cocotb.test(timeout_time=SCAN_US, timeout_unit="us")
async def margin_scan_at_latency_plus_two(dut):
    """SCAN matches the model's error-free range within 1 code with the code latency 2 rx_clk cycles longer."""
    await margin_scans(dut, 2, (2, 3, 4), 108)


# Registers

RESET_VALUES = {harness.CTRL: 0, harness.STATUS: 0, harness.LOCKTIME: 0, harness.ERRCNT: 0, harness.SCAN: 0,
                harness.TIMEOUT: harness.timeout_word(), harness.PHASE: 0, harness.EDGES: 0}
RESET_VALUES.update({harness.CODE0 + i: 64 for i in range(harness.SLICERS)})

# Bits that read 0 in STATUS and PHASE
STATUS_UNUSED = 0xFFF80000
PHASE_UNUSED = 0xFE808000

# PHASE writes: host code alone, with the override, every bit, every bit but the host's, and none
PHASE_WRITES = (0x00000055, 0x000000AA, 0xFFFFFFFF, 0xFFFFFF00, 0x00000000)


async def check_phase_fields(dut, value):
    """After a PHASE write: host code and override read back, the code in use is pi_sel's, the trained code is
    the host's under the override, and the read-only and unused bits ignore the write."""
    # Sample pi_sel before the edge at which the registered read takes PHASE
    await FallingEdge(dut.clk125)
    in_use = harness.phase_code(harness.known(dut.pi_sel.value, "pi_sel"))
    dut.reg_addr.value = harness.PHASE
    await RisingEdge(dut.clk125)
    await Timer(1, unit="ns")
    read = harness.known(dut.reg_rdata.value, "PHASE")
    edges = await harness.read_register(dut, harness.EDGES)
    fields = harness.decode_phase(read, edges)
    assert read & 0xFF == value & 0xFF, f"PHASE reads {read:#x} after a write of {value:#x}"
    assert fields["in_use"] == in_use, f"PHASE reads code {fields['in_use']} in use, pi_sel {in_use}"
    if fields["override"]:
        assert fields["trained"] == fields["host"], f"PHASE {read:#x}: the override keeps no host code"
    assert not fields["valid"] and read & PHASE_UNUSED == 0, f"PHASE reads {read:#x}"
    assert edges == 0, f"EDGES reads {edges:#x} before any search"


@cocotb.test(timeout_time=20, timeout_unit="us")
async def registers(dut):
    """Reset value of every address, write and read back of the writable fields, and the code override."""
    started_lane(dut, corner_params("tt"))
    harness.idle_inputs(dut)
    dut.rst_n.value = 0
    for _ in range(8):
        await RisingEdge(dut.rx_clk)

    # reg_rdata is registered, and reads 0 while rst_n holds it and clk125 low
    assert harness.known(dut.reg_rdata.value, "reg_rdata") == 0
    assert harness.split_codes(harness.known(dut.dac_code.value, "dac_code")) == [64] * harness.SLICERS
    assert harness.known(dut.cal.value, "cal") == 1 and harness.known(dut.word_valid.value, "word_valid") == 0
    await harness.reset(dut)

    # Read every address in SETTLE, which holds every reset value but LOCKTIME's count
    for address in range(32):
        value = await harness.read_register(dut, address)
        if address == harness.LOCKTIME:
            assert 0 < value < 64, f"LOCKTIME reads {value} in SETTLE"
        else:
            assert value == RESET_VALUES.get(address, 0), f"{address:#04x} resets to {value:#x}"
    assert harness.decode_status(await harness.read_register(dut, harness.STATUS))["state"] == "SETTLE"

    # PHASE keeps the host code and override, and the code in use and the trained code are read-only
    for value in PHASE_WRITES:
        await harness.write_register(dut, harness.PHASE, value)
        await check_phase_fields(dut, value)

    # CTRL keeps its stored fields, start and scan_start clear themselves
    for value in (0x2D6, 0x00, 0x156, 0x380):
        await harness.write_register(dut, harness.CTRL, value)
        assert await harness.read_register(dut, harness.CTRL) == value
    await harness.write_register(dut, harness.CTRL, 0xFFFFFFFF)
    assert await harness.read_register(dut, harness.CTRL) == 0x3F6
    await harness.write_register(dut, harness.CTRL, 0)

    # TIMEOUT holds all 32 bits
    for value in (0x11223344, 0xFFFFFFFF, 0x00000000, 0xA55AC33C, harness.timeout_word()):
        await harness.write_register(dut, harness.TIMEOUT, value)
        assert await harness.read_register(dut, harness.TIMEOUT) == value

    # Any write clears ERRCNT, read-only and unmapped addresses ignore writes
    await harness.write_register(dut, harness.CTRL, harness.CTRL_START)
    await harness.write_register(dut, harness.ERRCNT, 0x1234)
    assert await harness.read_register(dut, harness.ERRCNT) == 0
    await harness.write_register(dut, harness.SCAN, 0xFFFFFFFF)
    assert await harness.read_register(dut, harness.SCAN) == 0
    await harness.write_register(dut, harness.LOCKTIME, 0xFFFFFFFF)
    assert await harness.read_register(dut, harness.LOCKTIME) < 64
    await harness.write_register(dut, harness.STATUS, 0xFFFFFFFF)
    raw = await harness.read_register(dut, harness.STATUS)
    status = harness.decode_status(raw)
    assert status["timeouts"] == [] and status["unreachable"] == [] and not status["scan_done"], status
    assert raw & STATUS_UNUSED == 0, f"STATUS reads {raw:#x}"
    for address in (0x0D, 0x15, 0x1F):
        await harness.write_register(dut, address, 0xFFFFFFFF)
        assert await harness.read_register(dut, address) == 0

    # CODE reads give the codes in use until the override is set
    override = [5, 17, 99, 120, 1, 77]
    for i, code in enumerate(override):
        await harness.write_register(dut, harness.CODE0 + i, code | 0x80)
    in_use = await read_codes(dut)
    assert in_use == harness.split_codes(harness.known(dut.dac_code.value, "dac_code")), in_use
    assert in_use != override

    # Override codes drive dac_code and hold training
    await harness.update_ctrl(dut, harness.CTRL_CODE_OVERRIDE)
    await wait_cycles(dut, 2)
    assert await read_codes(dut) == override
    assert harness.split_codes(harness.known(dut.dac_code.value, "dac_code")) == override
    raw = await harness.read_register(dut, harness.STATUS)
    assert raw & 0xF == 15 and harness.decode_status(raw)["state"] == "IDLE", f"STATUS reads {raw:#x}"
    held = await harness.read_register(dut, harness.LOCKTIME)
    await wait_cycles(dut, 40)
    assert await harness.read_register(dut, harness.LOCKTIME) == held
    assert harness.split_codes(harness.known(dut.dac_code.value, "dac_code")) == override

    # Training resumes when the override is cleared
    await harness.update_ctrl(dut, 0, harness.CTRL_CODE_OVERRIDE)
    await wait_cycles(dut, 4)
    status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
    assert status["state"] != "IDLE", status
    assert await harness.read_register(dut, harness.LOCKTIME) > held


# Interpolator stepper

PHASE_SEED = 121
PHASE_RANDOM_WRITES = 48
PHASE_US = 80

# Scripted targets: a move down through the wrap, 120 -> 5 and 3 -> 125 across it, half turns with and without the
# wrap, the code in use, writes during a move, and host codes without the override, which move nothing. A wait of
# None waits for the arrival.
PHASE_SCRIPT = ((120, None, True), (5, None, True), (3, None, True), (125, None, True), (61, None, True),
                (20, 6, False), (125, None, True), (125, None, True), (40, 5, True), (90, 3, True), (33, 4, False),
                (10, 0, True), (74, None, True), (74, 2, True), (20, 9, True), (100, None, True), (36, None, True))


def phase_steps(code, target):
    """Signed steps from code to target the shorter way round, +64 for a half turn."""
    up = (target - code) % harness.PHASE_CODES
    return up if up <= harness.PHASE_CODES // 2 else up - harness.PHASE_CODES


class PhaseMonitor:
    """The code of pi_sel and any PHASE write at every rising edge of clk125, read after the edge."""

    def __init__(self, dut):
        self.dut = dut
        self.codes = []
        self.writes = {}
        self.plain_writes = {}
        self.errors = []

    async def run(self):
        previous = None
        while True:
            await RisingEdge(self.dut.clk125)
            await ReadOnly()
            edge = len(self.codes)
            try:
                code = harness.phase_code(harness.known(self.dut.pi_sel.value, "pi_sel"))
            except ValueError as error:
                self.errors.append(f"clk125 edge {edge}: {error}")
                code = None
            if code is not None and previous is not None and abs(phase_steps(previous, code)) > 1:
                self.errors.append(f"clk125 edge {edge}: pi_sel moved from code {previous} to {code}")
            self.codes.append(code)
            previous = code

            # Writes are set up on the falling edge before, so the port still holds them. Only a write with the
            # override sets the target.
            if int(self.dut.reg_we.value) and int(self.dut.reg_addr.value) == harness.PHASE:
                value = int(self.dut.reg_wdata.value)
                written = self.writes if value & harness.PHASE_OVERRIDE else self.plain_writes
                written[edge] = value & (harness.PHASE_CODES - 1)

    @property
    def target(self):
        """The code of the last write with the override, 0 before any."""
        return self.writes[max(self.writes)] if self.writes else 0

    def check(self):
        assert not self.errors, f"{len(self.errors)} pi_sel faults, first {self.errors[0]}"


async def check_phase_read(dut, monitor, host, override):
    """PHASE reads the host code and override as written, the monitor's code in use, and the target as the trained
    code, which the override replaces. No search has run, so EDGES and the valid bit read 0."""
    value = await harness.read_register(dut, harness.PHASE)
    code = monitor.codes[-2]
    expected = host | (harness.PHASE_OVERRIDE if override else 0) | code << 8 | monitor.target << 16
    assert value == expected, (f"PHASE reads {value:#x}, expected {expected:#x} with host code {host}, override "
                               f"{int(override)}, code {code} in use and target {monitor.target}")
    assert await harness.read_register(dut, harness.EDGES) == 0
    return code


def check_phase_moves(monitor):
    """Every code after a write follows the shorter way to the target, one step a cycle, and then holds.

    Returns the counts of writes that arrived and of writes that a later write cut short.
    """
    edges = sorted(monitor.writes)
    assert edges, "no PHASE write seen"
    before = set(monitor.codes[:edges[0] + 1])
    assert before == {0}, f"codes {sorted(before)} before the first write"
    arrived = cut = 0
    for index, edge in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else len(monitor.codes) - 1
        target = monitor.writes[edge]
        start = monitor.codes[edge]
        steps = phase_steps(start, target)
        sign = 1 if steps > 0 else -1
        for k in range(1, end - edge + 1):
            expected = (start + sign * min(k, abs(steps))) % harness.PHASE_CODES
            assert monitor.codes[edge + k] == expected, (
                f"write of {target} at edge {edge} from code {start}: code {monitor.codes[edge + k]} {k} cycles "
                f"later, expected {expected}")
        if end - edge >= abs(steps):
            arrived += 1
        else:
            cut += 1
    return arrived, cut


async def move_phase(dut, monitor, host, wait, override=True, value=None):
    """Write a host code and wait the given cycles, or until the code arrives and a cycle more.

    Without the override the code keeps moving to the target of the last write with it.
    """
    if value is None:
        await harness.set_phase(dut, host, override=override)
    else:
        await harness.write_register(dut, harness.PHASE, value)
    written = monitor.writes if override else monitor.plain_writes
    edge = max(written)
    assert written[edge] == host, f"PHASE write of {host} seen as {written[edge]}"
    target = monitor.target
    start = monitor.codes[edge]
    steps = phase_steps(start, target)
    arrive = wait is None or wait >= abs(steps)
    for _ in range(abs(steps) + 1 if wait is None else wait):
        await RisingEdge(dut.clk125)
    monitor.check()
    code = await check_phase_read(dut, monitor, host, override)
    if arrive:
        assert code == target, f"code {code} {len(monitor.codes) - 1 - edge} cycles after a write of {target}"
    return start, steps if override else 0


@cocotb.test(timeout_time=PHASE_US, timeout_unit="us")
async def phase_stepping(dut):
    """pi_sel stays on the select map and moves at most one code a clk125 cycle, the shorter way round, through
    scripted moves across the wrap and by half a turn and seeded random PHASE writes with the override, some cut
    short; a host code without the override moves nothing; PHASE reads back the host code, the override, the code
    in use and the target as the trained code."""
    harness.idle_inputs(dut)
    dut.rst_n.value = 0
    dut.rx_data.value = 0
    Clock(dut.rx_clk, harness.RX_PERIOD_NS, unit="ns").start()
    for _ in range(8):
        await RisingEdge(dut.rx_clk)
    await Timer(1, unit="ns")
    assert harness.known(dut.pi_sel.value, "pi_sel") == 0, "pi_sel is not 0 in reset"

    # Watch from before the release
    monitor = PhaseMonitor(dut)
    cocotb.start_soon(monitor.run())
    await harness.reset(dut)
    monitor.check()
    assert await harness.read_register(dut, harness.PHASE) == 0

    # Scripted moves, then one with the upper bits of the write set
    writes = []
    plain = 0
    for target, wait, override in PHASE_SCRIPT:
        if override:
            writes.append(await move_phase(dut, monitor, target, wait))
        else:
            await move_phase(dut, monitor, target, wait, override=False)
            plain += 1
    writes.append(await move_phase(dut, monitor, 77, None, value=0xFFFFFF80 | 77))

    # Seeded random targets, waits and reads during the move
    rng = random.Random(PHASE_SEED)
    for _ in range(PHASE_RANDOM_WRITES):
        code = monitor.codes[-1]
        choice = rng.random()
        if choice < 0.1:
            target, wait = code, rng.randrange(1, 4)
        else:
            target = rng.randrange(harness.PHASE_CODES)
            steps = abs(phase_steps(code, target))
            wait = rng.randrange(steps) if choice < 0.45 and steps > 1 else None
        writes.append(await move_phase(dut, monitor, target, wait))
    for _ in range(4):
        await RisingEdge(dut.clk125)
    monitor.check()

    # Every move against the shorter way, from the monitor's own record
    assert len(monitor.writes) == len(writes), f"{len(monitor.writes)} PHASE writes seen, {len(writes)} made"
    assert len(monitor.plain_writes) == plain, f"{len(monitor.plain_writes)} writes without the override seen"
    arrived, cut = check_phase_moves(monitor)
    wraps = sum(1 for start, steps in writes if not 0 <= start + steps < harness.PHASE_CODES)
    half_turns = sum(1 for _, steps in writes if steps == harness.PHASE_CODES // 2)
    still = sum(1 for _, steps in writes if steps == 0)
    dut._log.info(f"PHASE: {len(writes)} writes, {arrived} arrived, {cut} cut short, {wraps} across the wrap, "
                  f"{half_turns} half turns, {still} of the code in use, {len(monitor.codes)} clk125 cycles watched")
    assert cut >= 5 and wraps >= 5 and half_turns >= 2 and still >= 2, (arrived, cut, wraps, half_turns, still)


# Host codes against the model's table: a table code, one between table codes, one past the last table code
# towards the wrap, and the trained code again
HOST_PHASES = (40, 45, 125, None)


def table_instant(params, code):
    """The even half's instant at CODE, read from the table's two neighbouring entries by hand."""
    codes = params.phase["codes"] + [harness.PHASE_CODES]
    instants = params.phase["instants_s"] + [params.phase["instants_s"][0] + afe_model.PERIOD]
    below = max(index for index, entry in enumerate(codes) if entry <= code)
    if codes[below] == code:
        return instants[below]
    share = (code - codes[below]) / (codes[below + 1] - codes[below])
    return instants[below] + share * (instants[below + 1] - instants[below])


@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def phase_from_host(dut):
    """After training finds its own code, the host's PHASE code with the override reaches the model through pi_sel:
    after each write the code arrives a step a cycle, and the model then samples at the table's instant of that
    code, with that code's cursors and pair order."""
    params = corner_params("tt")
    assert params.phase is not None, "the tt case carries no phase table"
    lane = started_lane(dut, params)
    _, result = await trained(dut, params, 1, lane=lane)
    check_locked(result)
    trained_code = result["trained_phase"]
    assert result["phase_valid"] and result["phase"] == trained_code, result
    assert lane.afe.phase_in_force == trained_code, f"model at code {lane.afe.phase_in_force}, trained {trained_code}"

    for target in HOST_PHASES:
        target = trained_code if target is None else target
        code = harness.phase_code(harness.known(dut.pi_sel.value, "pi_sel"))
        await harness.set_phase(dut, target)
        await wait_cycles(dut, abs(phase_steps(code, target)) + 1)
        assert harness.phase_code(harness.known(dut.pi_sel.value, "pi_sel")) == target

        # The model takes the code after its latency in rx_clk cycles
        for _ in range(params.latency_cycles + 1):
            await RisingEdge(dut.rx_clk)
        model = lane.afe
        assert model.phase_in_force == target, f"model at code {model.phase_in_force}, PHASE {target}"
        expected = table_instant(params, target)
        assert abs(model.instant_in_force - expected) < 1e-15, (
            f"code {target}: the model samples at {model.instant_in_force:.6e} s, the table gives {expected:.6e} s")
        assert model.cursors_in_force == afe_model.cursors_at(params, target)
        assert model.order_in_force == afe_model.order_at(params, target)
        dut._log.info(f"PHASE {target}: the model samples {expected * 1e12:.2f} ps after the launch, h0 "
                      f"{model.cursors_in_force[0]:.4f}, {model.order_in_force}")


# Injected symbol errors

@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def symbol_errors_counted(dut):
    """Seven spaced wrong symbols give ERRCNT 7, and a write clears it."""
    afe, result = await trained(dut, lane_params("tt", 109), 109)
    check_locked(result)
    await wait_cycles(dut, 32)
    assert await harness.read_register(dut, harness.ERRCNT) == 0

    # Space the errors by an odd number of rx_clk cycles so that both word halves are hit
    for index in range(7):
        afe.corrupt(1)
        for _ in range(41 + 2 * index):
            await RisingEdge(dut.rx_clk)
    await wait_cycles(dut, 16)
    count = await harness.read_register(dut, harness.ERRCNT)
    assert count == 7, f"ERRCNT {count} after 7 wrong symbols"
    status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
    assert status["locked"] and status["state"] == "LOCKED", status
    await harness.write_register(dut, harness.ERRCNT, 0)
    assert await harness.read_register(dut, harness.ERRCNT) == 0


@cocotb.test(timeout_time=120, timeout_unit="us")
async def error_count_saturates(dut):
    """A long run of wrong symbols takes ERRCNT to 0xFFFF without wrapping, and it stays there."""
    afe, result = await trained(dut, lane_params("tt", 110), 110)
    check_locked(result)

    # Corrupt 256 words at a time until saturation
    chunk_cycles = 256
    counts = [0]
    for _ in range(40):
        afe.corrupt(16 * chunk_cycles)
        await wait_cycles(dut, chunk_cycles)
        counts.append(await harness.read_register(dut, harness.ERRCNT))
        if counts[-1] == SATURATED:
            break
    dut._log.info(f"ERRCNT by chunk: {counts}")
    assert counts[-1] == SATURATED, f"ERRCNT {counts[-1]:#x} after {len(counts) - 1} chunks"
    assert all(b >= a for a, b in zip(counts, counts[1:])), f"ERRCNT went down: {counts}"

    # Saturated under more errors, and after they stop
    afe.corrupt(16 * chunk_cycles)
    for _ in range(chunk_cycles // 16):
        await wait_cycles(dut, 16)
        assert await harness.read_register(dut, harness.ERRCNT) == SATURATED
    await wait_cycles(dut, 128)
    assert await harness.read_register(dut, harness.ERRCNT) == SATURATED
    status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
    assert status["locked"] and status["state"] == "LOCKED", status


# Reset during training

# Cycles to stay in the state before rst_n is asserted
RESET_DEPTH = {"SETTLE": 30, "OFFSET": 150, "PHASE": 300, "THRESH": 250, "CENTRE": 150, "LOCK": 2}


async def reset_in_state(dut, state, seed):
    params = lane_params("tt", seed)
    lane = started_lane(dut, params)
    _, reference = await trained(dut, params, seed, lane=lane)
    check_locked(reference)

    # Run the same lane again up to the state
    await FallingEdge(dut.rx_clk)
    lane.afe = Afe(params, seed=seed)
    await harness.reset(dut)
    for cycle in range(harness.WORST_TRAIN_CYCLES):
        if harness.decode_status(await harness.read_register(dut, harness.STATUS))["state"] == state:
            break
    else:
        raise AssertionError(f"training never reached {state}")
    for _ in range(RESET_DEPTH[state]):
        await RisingEdge(dut.clk125)
    status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
    assert status["state"] == state, f"left {state} before the reset, in {status['state']}"
    dut._log.info(f"asserting rst_n {cycle + RESET_DEPTH[state]} cycles into training, in {state}")

    # Reset there, then train to lock
    _, result = await trained(dut, params, seed, lane=lane)
    check_locked(result)
    assert result["order"] == reference["order"], (result, reference)
    check_near(result["codes"], reference["codes"])
    assert code_distance(result["trained_phase"], reference["trained_phase"]) <= EDGE_CODES, (result, reference)
    assert abs(result["locktime"] - reference["locktime"]) <= 3, (result["locktime"], reference["locktime"])


@cocotb.test(timeout_time=2 * TRAIN_US, timeout_unit="us")
async def reset_in_settle(dut):
    """rst_n asserted in SETTLE: training restarts and locks on the undisturbed run's codes and phase."""
    await reset_in_state(dut, "SETTLE", 111)


@cocotb.test(timeout_time=2 * TRAIN_US, timeout_unit="us")
async def reset_in_offset(dut):
    """rst_n asserted in OFFSET: training restarts and locks on the undisturbed run's codes and phase."""
    await reset_in_state(dut, "OFFSET", 112)


@cocotb.test(timeout_time=2 * TRAIN_US, timeout_unit="us")
async def reset_in_phase(dut):
    """rst_n asserted in PHASE: training restarts and locks on the undisturbed run's codes and phase."""
    await reset_in_state(dut, "PHASE", 122)


@cocotb.test(timeout_time=2 * TRAIN_US, timeout_unit="us")
async def reset_in_thresh(dut):
    """rst_n asserted in THRESH: training restarts and locks on the undisturbed run's codes and phase."""
    await reset_in_state(dut, "THRESH", 113)


@cocotb.test(timeout_time=2 * TRAIN_US, timeout_unit="us")
async def reset_in_centre(dut):
    """rst_n asserted in CENTRE: training restarts and locks on the undisturbed run's codes and phase."""
    await reset_in_state(dut, "CENTRE", 123)


@cocotb.test(timeout_time=2 * TRAIN_US, timeout_unit="us")
async def reset_in_lock(dut):
    """rst_n asserted in LOCK: training restarts and locks on the undisturbed run's codes and phase."""
    await reset_in_state(dut, "LOCK", 114)


# rx_data timing

@cocotb.test(timeout_time=len(RX_DELAYS_NS) * TRAIN_US, timeout_unit="us")
async def rx_data_delay(dut):
    """rx_data changing 0.1 to 1.8 ns after rx_clk rises gives the same codes and the same words."""
    params = lane_params("tt", 115)
    lane = started_lane(dut, params)
    runs = {}
    for delay in RX_DELAYS_NS:
        lane.delay_ns = delay
        _, result = await trained(dut, params, 115, lane=lane)
        check_locked(result)
        words = await capture_words(dut, 16)
        check_pattern(words, 7, 6)
        runs[delay] = (result["codes"], result["locktime"], words)
        dut._log.info(f"rx_data {delay} ns after rx_clk: codes {result['codes']}, LOCKTIME {result['locktime']}")
    first = runs[RX_DELAYS_NS[0]]
    differing = [delay for delay, run in runs.items() if run != first]
    assert not differing, f"rx_data delays {differing} ns differ from {RX_DELAYS_NS[0]} ns"


# Pattern generator

GEN_PATTERNS = {"prbs7": (prbs.prbs7, 0), "prbs15": (prbs.prbs15, harness.CTRL_GEN_PRBS15)}
GEN_PRBS7_WORDS = 2 * prbs.PRBS7_PERIOD
GEN_PRBS15_WORDS = 512
LOOP_ERRORS = 16


def model_words(pattern, count):
    """The first count words of model/prbs.py's pattern from its default seed, bit n of a word at n ^ 1."""
    bits = GEN_PATTERNS[pattern][0](32 * count).astype(np.int64).reshape(count, 32)
    return [int(word) for word in bits @ (1 << (np.arange(32) ^ 1))]


async def gen_words(dut, count):
    """gen_word after each of the next count rising edges of clk125."""
    words = []
    for _ in range(count):
        await RisingEdge(dut.clk125)
        await ReadOnly()
        words.append(harness.known(dut.gen_word.value, "gen_word"))
    return words


def check_words(dut, words, pattern, what):
    expected = model_words(pattern, len(words))
    wrong = [i for i, (word, model) in enumerate(zip(words, expected)) if word != model]
    assert not wrong, (f"{what}: {len(wrong)} of {len(words)} words differ from {pattern}, first word {wrong[0]} "
                       f"{words[wrong[0]]:#010x} against {expected[wrong[0]]:#010x}")
    dut._log.info(f"{what}: {len(words)} words match {pattern}")


async def set_generator(dut, pattern=None):
    """Enable the generator in a pattern, or disable it with None."""
    bits = 0 if pattern is None else harness.CTRL_GEN_ENABLE | GEN_PATTERNS[pattern][1]
    await harness.write_register(dut, harness.CTRL, bits)


async def zero_state_restarts(dut, pattern, state):
    """A state whose pattern bits are all zero, written into the running generator, starts it from the seed."""
    await FallingEdge(dut.clk125)
    dut.pattern_source.state.value = state
    check_words(dut, await gen_words(dut, 4), pattern, f"{pattern} after state {state:#06x}")


@cocotb.test(timeout_time=20, timeout_unit="us")
async def generator_matches_model(dut):
    """gen_word matches model/prbs.py bit for bit from enable, over 254 PRBS7 words and 512 PRBS15 words, reads 0
    while disabled and starts from the seed again on a change of pattern, on enable and from a zero state."""
    started_lane(dut, corner_params("tt"))
    await harness.reset(dut)
    assert await gen_words(dut, 8) == [0] * 8, "gen_word is not 0 after reset"

    # Both patterns from enable, then from a change of pattern
    await set_generator(dut, "prbs7")
    check_words(dut, await gen_words(dut, GEN_PRBS7_WORDS), "prbs7", "PRBS7 from enable")
    await set_generator(dut, "prbs15")
    check_words(dut, await gen_words(dut, GEN_PRBS15_WORDS), "prbs15", "PRBS15 from the change")
    await set_generator(dut, "prbs7")
    check_words(dut, await gen_words(dut, 16), "prbs7", "PRBS7 from the change")

    # Disabled, then enabled again
    await set_generator(dut, None)
    assert await gen_words(dut, 8) == [0] * 8, "gen_word is not 0 while disabled"
    await set_generator(dut, "prbs15")
    check_words(dut, await gen_words(dut, 16), "prbs15", "PRBS15 from enable")

    # Write states with zero pattern bits, in PRBS7 with the eight bits above still set
    await gen_words(dut, 5)
    await zero_state_restarts(dut, "prbs15", 0x0000)
    await set_generator(dut, "prbs7")
    await gen_words(dut, 5)
    await zero_state_restarts(dut, "prbs7", 0x7F80)


async def looped(dut, params, seed, pattern):
    """Reset and train on gen_word's pattern looped through the lane model."""
    loop = StreamAfe(params, seed=seed)
    ctrl_bits = harness.CTRL_GEN_ENABLE | GEN_PATTERNS[pattern][1]
    result = await harness.train(dut, loop, prbs15=pattern == "prbs15", ctrl_bits=ctrl_bits)
    return loop, result


async def loopback_lock(dut, params, seed, pattern, order, tap):
    loop, result = await looped(dut, params, seed, pattern)
    ideal = Afe(params, pattern=pattern, phase=loop.phase_in_force).ideal_codes()
    dut._log.info(f"{params.corner} {loop.order_in_force} {pattern} loop: codes {result['codes']}, ideal {ideal}, "
                  f"LOCKTIME {result['locktime']}")
    check_locked(result)
    assert result["order"] == loop.order_in_force, (result, loop.order_in_force)
    check_near(result["codes"], ideal)

    # No errors, and the words follow the pattern
    await wait_cycles(dut, 64)
    check_pattern(await capture_words(dut, 64), order, tap)
    assert await harness.read_register(dut, harness.ERRCNT) == 0
    status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
    assert status["locked"] and status["state"] == "LOCKED", status


@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def loopback_lock_prbs7(dut):
    """gen_word in PRBS7 through the tt lane model into rx_data trains and locks the PRBS7 checker with no error."""
    await loopback_lock(dut, lane_params("tt", 117), 117, "prbs7", 7, 6)


@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def loopback_lock_prbs15(dut):
    """gen_word in PRBS15 through the ss lane model, odd half first, into rx_data trains and locks the PRBS15
    checker with no error."""
    await loopback_lock(dut, lane_params("ss", 118, order="odd_first"), 118, "prbs15", 15, 14)


@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def loopback_errors_counted(dut):
    """Sixteen wrong symbols planted in the PRBS15 loop, one at each symbol position of the word, give ERRCNT 16."""
    params = lane_params("tt", 119)
    loop, result = await looped(dut, params, 119, "prbs15")
    check_locked(result)
    await wait_cycles(dut, 32)
    assert await harness.read_register(dut, harness.ERRCNT) == 0

    # Pairs of errors at one offset in the step, an odd number of rx_clk cycles apart so that both halves are hit
    for index in range(LOOP_ERRORS):
        loop.corrupt(1, offset=index // 2 % harness.STEP_SYMBOLS)
        for _ in range(41 + 2 * index):
            await RisingEdge(dut.rx_clk)
    await wait_cycles(dut, 16)
    count = await harness.read_register(dut, harness.ERRCNT)
    assert count == LOOP_ERRORS, f"ERRCNT {count} after {LOOP_ERRORS} wrong symbols"
    status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
    assert status["locked"] and status["state"] == "LOCKED", status
    await harness.write_register(dut, harness.ERRCNT, 0)
    assert await harness.read_register(dut, harness.ERRCNT) == 0
