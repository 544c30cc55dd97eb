"""Sampling phase cases of giera_logic on the lane model"""

import dataclasses

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, RisingEdge

from model import afe as afe_model, pulse
from model.afe import Afe
from tb import cocotb_logic as cases, harness

TRAIN_US = cases.TRAIN_US

# Seed of a noise-free tt lane whose offsets leave a single wrong decision past an edge
ONE_POSITION_SEED = 209

# An echo of the pulse this many UIs late, as large as the pulse, closes the mid eye at every code
ECHO_UI = 1

# Lock cycles of a warm restart (1 us) and of training without the searches
WARM_LOCK_CYCLES = 125
OVERRIDE_LOCK_CYCLES = 1100

# Phase scan edges against the model's all-eyes opening
SCAN_EDGE_CODES = 2

# Host codes inside the tt eye away from its centre, the second one set under code_override
HOST_CODE = 92
PAUSED_CODE = 80


class CodeWatch:
    """The interpolator code of pi_sel at every rising edge of clk125 while running."""

    def __init__(self, dut):
        self.dut = dut
        self.codes = []
        self._task = cocotb.start_soon(self._run())

    async def _run(self):
        while True:
            await RisingEdge(self.dut.clk125)
            await ReadOnly()
            self.codes.append(harness.phase_code(harness.known(self.dut.pi_sel.value, "pi_sel")))

    def stop(self):
        self._task.cancel()
        return self.codes


def wrong_decisions(params, codes, code, eyes):
    """(half, position) of every PRBS7 position that a half decides wrong at an interpolator code, noise-free."""
    halves, positions = np.nonzero(~cases.decisions_right(params, codes, code, eyes))
    return [(int(half), int(position)) for half, position in zip(halves, positions)]


def shifted_table(params, shift):
    """Phase table whose code c samples at the instant of code c + shift, so that the eye moves down by shift."""
    instants = []
    for code in afe_model.PHASE_TABLE_CODES:
        instant = afe_model.sampling_instant(params, (code + shift) % afe_model.PHASES)
        instants.append(instant + (afe_model.PERIOD if code + shift >= afe_model.PHASES else 0.0))
    return {"codes": list(afe_model.PHASE_TABLE_CODES), "instants_s": instants}


def echoed_pulse(params, delay_ui):
    """The pulse record with a copy of itself delay_ui UIs later added, and its dc gain doubled."""
    record = params.pulse
    shift = round(delay_ui * pulse.UI / record["step_s"])
    volts = np.array(record["volts"])
    echo = np.concatenate((np.full(shift, volts[0]), volts[:-shift]))
    return dict(record, volts=[float(v) for v in volts + echo], dc_gain=2 * record["dc_gain"])


def mid_trip_codes(params):
    """DAC codes with each mid slicer at its trip code, which OFFSET reaches on a noise-free lane."""
    model = Afe(params)
    codes = [afe_model.RESET_CODE] * harness.SLICERS
    for slicer in (1, 4):
        codes[slicer] = cases.trip_code(model, slicer)
    return codes


async def trained_at_centre(dut, params, seed, what):
    """Cold training locked near the model's ideal codes, with the trained phase checked against the model."""
    afe, result = await cases.trained(dut, params, seed)
    dut._log.info(f"{what}: codes {result['codes']}, code {result['phase']}, LOCKTIME {result['locktime']}")
    cases.check_locked(result)
    assert result["order"] == afe.order_in_force, (result, afe.order_in_force)
    cases.check_near(result["codes"], afe.ideal_codes())
    cases.check_trained_phase(dut, params, result, what)
    return afe, result


async def read_phase(dut):
    return harness.decode_phase(await harness.read_register(dut, harness.PHASE),
                                await harness.read_register(dut, harness.EDGES))


# Odd-first lane

@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def odd_first_training(dut):
    """A tt lane whose odd half holds the earlier symbol of each pair trains through both searches to the centre of
    the model's eye, with the model's edges, and LOCK finds the odd-first order."""
    params = cases.lane_params("tt", 131, order="odd_first")
    _, result = await trained_at_centre(dut, params, 131, "odd first")
    assert result["order"] == "odd_first", result


# Edge on one pattern position

@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def one_position_edge(dut):
    """On a noise-free lane where the first failing code past an eye's edge decides one PRBS7 position of one half
    wrong, and every other position of both halves right, the search finds that edge exactly."""
    params = dataclasses.replace(cases.lane_params("tt", ONE_POSITION_SEED), noise_v=0.0)
    _, result = await trained_at_centre(dut, params, ONE_POSITION_SEED, "one position")

    # Find the edges whose first failing code has a single wrong decision, at the trained codes
    codes = result["codes"]
    single = []
    for eyes, found in (("mid", result["mid_edges"]), ("all", result["phase_edges"])):
        low, high = cases.model_opening(params, codes, result["trained_phase"], eyes)
        for side, edge, outside in (("low", low, low - 1), ("high", high, high + 1)):
            outside %= harness.PHASE_CODES
            wrong = wrong_decisions(params, codes, outside, eyes)
            rtl = found[0 if side == "low" else 1]
            dut._log.info(f"{eyes} eyes' {side} edge {edge}, EDGES {rtl}: code {outside} has {len(wrong)} wrong "
                          f"decisions {wrong[:6]}")
            if len(wrong) == 1:
                half, position = wrong[0]
                dut._log.info(f"found: past the {eyes} eyes' {side} edge {edge}, code {outside} fails on PRBS7 "
                              f"position {position} of half {half} alone, and EDGES holds {rtl}")
                single.append((eyes, side, edge, rtl))

    # A checker blind to that position would put the edge a code further out, so the edge must match exactly
    assert single, f"no edge fails on one position alone at codes {codes}"
    missed = [entry for entry in single if entry[2] != entry[3]]
    assert not missed, f"single-position edges missed: {missed}"


# No error-free phase

@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def no_open_phase(dut):
    """With a postcursor one UI after the main cursor and as large, no code has an open mid eye. PHASE fails,
    training ends in FAILED with the PHASE time-out bit alone, and the registers report the trimmed codes and the
    last code searched."""
    base = cases.lane_params("tt", 124)
    params = dataclasses.replace(base, pulse=echoed_pulse(base, ECHO_UI))
    trips = [cases.trip_code(Afe(params), slicer) for slicer in range(harness.SLICERS)]
    open_codes = int(cases.error_free_codes(params, mid_trip_codes(params), "mid").sum())
    dut._log.info(f"echoed pulse: {open_codes} codes with an open mid eye, trip codes {trips}")
    assert open_codes == 0, f"{open_codes} codes open the mid eye"

    _, result = await cases.trained(dut, params, 124)
    dut._log.info(f"no eye: {result['state']}, time-outs {result['timeouts']}, codes {result['codes']}, code "
                  f"{result['phase']}, LOCKTIME {result['locktime']}")
    assert result["state"] == "FAILED" and not result["locked"], result
    assert result["timeouts"] == ["PHASE"] and result["unreachable"] == [], result
    cases.check_near(result["codes"], trips)
    assert result["phase"] == result["trained_phase"] == harness.phase_code(result["pi_sel"]), result
    assert not result["phase_valid"], result
    assert result["phase_edges"] == [0, 0] and result["mid_edges"] == [0, 0], result

    # Nothing moves in FAILED
    await cases.wait_cycles(dut, 64)
    assert await cases.read_codes(dut) == result["codes"]
    assert harness.phase_code(harness.known(dut.pi_sel.value, "pi_sel")) == result["phase"]


# Reset code in the crossing

@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def reset_code_in_crossing(dut):
    """With the phase table shifted so that code 0, where training starts, lies midway through the eye crossing,
    training still finds an eye and centres the code in it."""
    base = cases.lane_params("tt", 125)
    codes = mid_trip_codes(base)
    passes = cases.error_free_codes(base, codes, "mid")

    # Put code 0 at the middle of a closed run
    closed = [code for code in range(harness.PHASE_CODES) if not passes[code]]
    first = next(code for code in closed if passes[(code - 1) % harness.PHASE_CODES])
    length = next(n for n in range(harness.PHASE_CODES) if passes[(first + n) % harness.PHASE_CODES])
    shift = (first + length // 2) % harness.PHASE_CODES
    params = dataclasses.replace(base, phase=shifted_table(base, shift))
    shifted = cases.error_free_codes(params, codes, "mid")
    distance = min(cases.code_distance(0, code) for code in range(harness.PHASE_CODES) if shifted[code])
    dut._log.info(f"table shifted by {shift} codes: code 0 lies {distance} codes from the nearest open mid eye")
    assert not shifted[0] and distance >= length // 2 - 1, (shift, distance, length)

    await trained_at_centre(dut, params, 125, "crossing start")


# Warm restart

@cocotb.test(timeout_time=2 * TRAIN_US, timeout_unit="us")
async def warm_restart_keeps_phase(dut):
    """A warm restart keeps the trained code, which never moves, and locks within 1 us with PHASE and EDGES
    unchanged. A cold restart after it returns the code to 0 and trains it again."""
    params = cases.lane_params("tt", 126)
    lane = cases.started_lane(dut, params)
    _, result = await cases.trained(dut, params, 126, lane=lane)
    cases.check_locked(result)
    cases.check_trained_phase(dut, params, result, "before the warm restart")
    before = await read_phase(dut)

    watch = CodeWatch(dut)
    warm = await harness.restart(dut, warm=True)
    codes = watch.stop()
    after = await read_phase(dut)
    dut._log.info(f"warm restart: {warm['state']} in {warm['lock_cycles']} cycles at code {warm['phase']}, codes "
                  f"{sorted(set(codes))} seen over {len(codes)} cycles")
    cases.check_locked(warm)
    assert warm["lock_cycles"] < WARM_LOCK_CYCLES, warm["lock_cycles"]
    assert warm["codes"] == result["codes"] and warm["order"] == result["order"], (warm, result)
    assert after == before, f"PHASE and EDGES {after} after the warm restart, {before} before"
    assert set(codes) == {result["trained_phase"]}, f"codes {sorted(set(codes))} during the warm restart"

    # A cold restart starts from code 0 with no trained code
    await harness.update_ctrl(dut, harness.CTRL_START, harness.CTRL_WARM)
    for _ in range(harness.WORST_TRAIN_CYCLES):
        if harness.decode_status(await harness.read_register(dut, harness.STATUS))["state"] == "OFFSET":
            break
    else:
        raise AssertionError("the cold restart never reached OFFSET")
    cold = await read_phase(dut)
    assert cold["in_use"] == 0 and cold["trained"] == 0 and not cold["valid"], cold
    timeout = await harness.read_register(dut, harness.TIMEOUT)
    await harness.wait_verdict(dut, harness.cycle_bound(timeout))
    again = await harness.read_result(dut)
    dut._log.info(f"cold restart: {again['state']} at code {again['phase']}, LOCKTIME {again['locktime']}")
    cases.check_locked(again)
    assert cases.code_distance(again["trained_phase"], result["trained_phase"]) <= cases.EDGE_CODES, (again, result)


# Phase scan

@cocotb.test(timeout_time=cases.SCAN_US, timeout_unit="us")
async def phase_scan(dut):
    """The phase scan on a locked tt lane finds the edges of the model's all-eyes opening at the trained codes
    within 2 codes, 512 symbols a step, then restores the trained code with no error counted and stays locked."""
    params = cases.lane_params("tt", 127)
    _, result = await cases.trained(dut, params, 127)
    cases.check_locked(result)
    trained = result["trained_phase"]
    assert await harness.read_register(dut, harness.ERRCNT) == 0

    low, high = await harness.margin_scan(dut, harness.SCAN_PHASE)
    model = cases.model_opening(params, result["codes"], trained, "all", cases.SCAN_SLIPS)
    dut._log.info(f"phase scan from code {trained}: SCAN {low}..{high}, model {model[0]}..{model[1]}, EDGES "
                  f"{result['phase_edges']}")
    far = [(edge, found) for edge, found in zip(model, (low, high))
           if cases.code_distance(edge, found) > SCAN_EDGE_CODES]
    assert not far, f"SCAN {low}..{high} against the model's {model}"

    # Trained code back, still locked, result valid, nothing counted
    status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
    assert status["locked"] and status["state"] == "LOCKED" and status["scan_done"], status
    scan = await harness.read_register(dut, harness.SCAN)
    assert scan >> 16 & 1 and (scan & 0x7F, scan >> 8 & 0x7F) == (low, high), f"SCAN {scan:#x}"
    phase = await read_phase(dut)
    assert phase["in_use"] == phase["trained"] == trained and phase["valid"], phase
    assert harness.phase_code(harness.known(dut.pi_sel.value, "pi_sel")) == trained
    assert await cases.read_codes(dut) == result["codes"]
    await cases.wait_cycles(dut, 64)
    assert await harness.read_register(dut, harness.ERRCNT) == 0


# Host override

@cocotb.test(timeout_time=TRAIN_US, timeout_unit="us")
async def host_phase_override(dut):
    """With PHASE's override set before training, training skips both searches and locks at the host's code, which
    never moves. The host's code replaces the trained one, so it stays when the override is cleared, and the
    override moves the code while code_override pauses training."""
    params = cases.lane_params("tt", 128)
    afe = Afe(params, seed=128)
    lane = harness.Lane(dut, afe)
    lane.start()
    await harness.reset(dut)
    watch = CodeWatch(dut)
    await harness.set_phase(dut, HOST_CODE)
    await harness.wait_verdict(dut, harness.cycle_bound(await harness.read_register(dut, harness.TIMEOUT)))
    result = await harness.read_result(dut)
    codes = watch.stop()
    dut._log.info(f"host code {HOST_CODE}: {result['state']}, codes {result['codes']}, LOCKTIME "
                  f"{result['locktime']}")
    cases.check_locked(result)
    assert result["order"] == afe.order_in_force, (result, afe.order_in_force)
    cases.check_near(result["codes"], afe.ideal_codes())
    assert result["locktime"] < OVERRIDE_LOCK_CYCLES, result["locktime"]

    # The code went straight to the host's and stayed, and no search wrote EDGES
    arrival = codes.index(HOST_CODE)
    assert arrival <= abs(cases.phase_steps(0, HOST_CODE)) + 3, f"code {HOST_CODE} reached after {arrival} cycles"
    assert set(codes[arrival:]) == {HOST_CODE}, f"codes {sorted(set(codes[arrival:]))} after the arrival"
    phase = await read_phase(dut)
    assert phase["host"] == phase["in_use"] == phase["trained"] == HOST_CODE and phase["override"], phase
    assert not phase["valid"] and await harness.read_register(dut, harness.EDGES) == 0, phase

    # Cleared, the override leaves the host's code in place
    await harness.set_phase(dut, HOST_CODE, override=False)
    await cases.wait_cycles(dut, 16)
    phase = await read_phase(dut)
    assert phase["in_use"] == phase["trained"] == HOST_CODE and not phase["override"], phase

    # Under code_override, with the trained DAC codes held, the host still moves the code one step a cycle from the
    # next edge, and inside the eye no error is counted
    for slicer, code in enumerate(result["codes"]):
        await harness.write_register(dut, harness.CODE0 + slicer, code)
    await harness.update_ctrl(dut, harness.CTRL_CODE_OVERRIDE)
    await harness.set_phase(dut, PAUSED_CODE)
    await cases.wait_cycles(dut, abs(HOST_CODE - PAUSED_CODE) + 1)
    phase = await read_phase(dut)
    assert phase["in_use"] == phase["trained"] == PAUSED_CODE, phase
    await harness.update_ctrl(dut, 0, harness.CTRL_CODE_OVERRIDE)
    status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
    assert status["locked"] and status["state"] == "LOCKED", status
    assert await harness.read_register(dut, harness.ERRCNT) == 0
