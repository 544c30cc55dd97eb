"""Smoke tests of giera_logic and its harness"""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

from model.afe import Afe, AfeParams
from tb import harness

OUTPUTS = ("reg_rdata", "clk125", "word", "word_valid", "dac_code", "cal")

# A nominal lane at typical: 6.8 mV a code, code 64 just above 0 V
DAC_STEP_V = 0.0068
CURSORS = {-2: 0.005, -1: 0.03, 0: 0.648, 1: 0.05, 2: 0.015, 3: 0.008, 4: 0.004, 5: 0.002, 6: 0.001, 7: 0.0,
           8: 0.0}


def nominal_params(order="even_first", offsets_v=None):
    return AfeParams(corner="tt", cursors=dict(CURSORS), level_map={"gain": 1.0, "cubic": 0.0, "offset": 0.0},
                     dac_codes=[0, 127], dac_volts=[-63.5 * DAC_STEP_V, 63.5 * DAC_STEP_V],
                     offsets_v=offsets_v or [0.0] * 6, noise_v=0.0, latency_cycles=6, order=order)


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


async def trained(dut, order="even_first", pattern="prbs7", rx_delay_ns=0.5):
    afe = Afe(nominal_params(order), pattern=pattern)
    result = await harness.train(dut, afe, rx_delay_ns=rx_delay_ns, prbs15=pattern == "prbs15")
    assert result["state"] == "LOCKED", result
    return afe, result


def check_near_ideal(afe, result):
    ideal = afe.ideal_codes()
    assert all(abs(c - i) <= 1 for c, i in zip(result["codes"], ideal)), (result["codes"], ideal)


@cocotb.test()
async def reset_gives_known_outputs(dut):
    """Outputs stay known while rst_n is low with rx_data unknown, and after release on random data."""
    harness.idle_inputs(dut)
    dut.rst_n.value = 0
    dut.rx_data.value = LogicArray("X" * 16)
    Clock(dut.rx_clk, harness.RX_PERIOD_NS, unit="ns").start()

    # In reset clk125 is held low
    for _ in range(40):
        await RisingEdge(dut.rx_clk)
        await Timer(1, unit="ns")
        assert unknown_outputs(dut) == []
        assert int(dut.clk125.value) == 0

    # Released, on random data, at every clk125 edge
    await FallingEdge(dut.rx_clk)
    dut.rst_n.value = 1
    rng = random.Random(7)
    edges = 0
    while edges < 400:
        await RisingEdge(dut.rx_clk)
        await Timer(0.5, unit="ns")
        dut.rx_data.value = rng.getrandbits(16)
        dut.reg_addr.value = rng.randrange(32)
        if int(dut.clk125.value) == 1:
            edges += 1
            await ReadOnly()
            assert unknown_outputs(dut) == [], f"unknown outputs at clk125 edge {edges}"


@cocotb.test()
async def register_defaults_and_override(dut):
    """Reset values, TIMEOUT write and read, and the code override."""
    lane = harness.Lane(dut, Afe(nominal_params()))
    lane.start()
    await harness.reset(dut)
    assert await harness.read_register(dut, harness.TIMEOUT) == 0x20504008
    assert await harness.read_register(dut, harness.CTRL) == 0
    assert await harness.read_register(dut, harness.ERRCNT) == 0
    assert await harness.read_register(dut, harness.SCAN) == 0
    assert await harness.read_register(dut, 0x1F) == 0
    assert [await harness.read_register(dut, harness.CODE0 + i) for i in range(6)] == [64] * 6
    status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
    assert status["state"] == "SETTLE" and not status["locked"]

    await harness.write_register(dut, harness.TIMEOUT, 0x11223344)
    assert await harness.read_register(dut, harness.TIMEOUT) == 0x11223344

    # Override codes take the DAC and hold training
    for i, code in enumerate((5, 17, 99, 120, 1, 77)):
        await harness.write_register(dut, harness.CODE0 + i, code)
    await harness.update_ctrl(dut, harness.CTRL_CODE_OVERRIDE)
    await RisingEdge(dut.clk125)
    await RisingEdge(dut.clk125)
    assert [await harness.read_register(dut, harness.CODE0 + i) for i in range(6)] == [5, 17, 99, 120, 1, 77]
    assert harness.split_codes(int(dut.dac_code.value)) == [5, 17, 99, 120, 1, 77]
    status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
    assert status["state"] == "IDLE"
    await harness.update_ctrl(dut, 0, harness.CTRL_CODE_OVERRIDE)
    status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
    assert status["state"] != "IDLE"


@cocotb.test()
async def trains_even_first(dut):
    """Lock near the ideal codes in about 1050 cycles at the host's code, words in stream order."""
    afe, result = await trained(dut, "even_first")
    check_near_ideal(afe, result)
    assert result["order"] == "even_first"
    assert 1030 <= result["lock_cycles"] <= 1070, result["lock_cycles"]

    # Word output follows the PRBS7 recurrence across words
    bits = []
    for _ in range(12):
        await RisingEdge(dut.clk125)
        await ReadOnly()
        assert int(dut.word_valid.value) == 1
        word = int(dut.word.value)
        bits += [word >> (n ^ 1) & 1 for n in range(32)]
    assert bits[7:] == [bits[k - 6] ^ bits[k - 7] for k in range(7, len(bits))]


@cocotb.test()
async def trains_odd_first_late_data(dut):
    """The odd-first order is found, with rx_data changing 1.8 ns after rx_clk."""
    afe, result = await trained(dut, "odd_first", rx_delay_ns=1.8)
    check_near_ideal(afe, result)
    assert result["order"] == "odd_first"
    assert 1030 <= result["lock_cycles"] <= 1070, result["lock_cycles"]


@cocotb.test()
async def trains_early_data(dut):
    """Same codes with rx_data changing 0.1 ns after rx_clk."""
    afe, result = await trained(dut, "even_first", rx_delay_ns=0.1)
    check_near_ideal(afe, result)


@cocotb.test()
async def prbs15_locks(dut):
    """PRBS15 data locks with the PRBS15 checker."""
    await trained(dut, "odd_first", pattern="prbs15")


@cocotb.test()
async def prbs15_data_on_prbs7_checker_fails(dut):
    """PRBS15 data never locks the PRBS7 checker, so LOCK times out."""
    afe = Afe(nominal_params(), pattern="prbs15")
    result = await harness.train(dut, afe, prbs15=False)
    assert result["state"] == "FAILED" and result["timeouts"] == ["LOCK"], result


@cocotb.test()
async def phase_search_needs_an_edge(dut):
    """A model without a phase table is open at every code, so the first search finds no edge and training ends in
    FAILED with the PHASE time-out alone, the trimmed codes in use."""
    harness.Lane(dut, Afe(nominal_params())).start()
    await harness.reset(dut)
    await harness.wait_verdict(dut, harness.cycle_bound(await harness.read_register(dut, harness.TIMEOUT)))
    result = await harness.read_result(dut)
    assert result["state"] == "FAILED" and result["timeouts"] == ["PHASE"] and result["unreachable"] == [], result
    assert result["codes"][1] == 63 and result["codes"][4] == 63 and not result["phase_valid"], result


@cocotb.test()
async def thresh_limit_ends_in_failed(dut):
    """With the OFFSET and THRESH limit at 480 cycles, THRESH (560 cycles) times out."""
    result = await harness.train(dut, Afe(nominal_params()), timeout=harness.timeout_word(train_limit=30))
    assert result["state"] == "FAILED" and result["timeouts"] == ["THRESH"] and result["unreachable"] == []


@cocotb.test()
async def errors_counted_and_cleared(dut):
    """Injected wrong symbols are counted one for one, and a write clears ERRCNT."""
    afe, _ = await trained(dut)
    assert await harness.read_register(dut, harness.ERRCNT) == 0
    afe.corrupt(5)
    for _ in range(40):
        await RisingEdge(dut.clk125)
    assert await harness.read_register(dut, harness.ERRCNT) == 5
    await harness.write_register(dut, harness.ERRCNT, 0)
    assert await harness.read_register(dut, harness.ERRCNT) == 0


@cocotb.test()
async def resync_after_burst(dut):
    """A long burst of wrong symbols re-seeds the checker, which then counts no more errors."""
    afe, _ = await trained(dut)
    afe.corrupt(16 * 2 * 12)
    for _ in range(80):
        await RisingEdge(dut.clk125)
    settled = await harness.read_register(dut, harness.ERRCNT)
    assert settled >= 8 * 16
    for _ in range(200):
        await RisingEdge(dut.clk125)
    assert await harness.read_register(dut, harness.ERRCNT) == settled
    status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
    assert status["locked"] and status["state"] == "LOCKED"


@cocotb.test()
async def margin_scan_matches_model(dut):
    """SCAN gives the model's error-free range, restores the code and stays locked."""
    afe, result = await trained(dut)
    for slicer in (1, 5):
        low, high = await harness.margin_scan(dut, slicer)
        expected = afe.error_free_range(slicer, result["codes"])
        assert (low, high) == expected, (slicer, low, high, expected)
        status = harness.decode_status(await harness.read_register(dut, harness.STATUS))
        assert status["locked"] and status["state"] == "LOCKED" and status["scan_done"]
        assert [await harness.read_register(dut, harness.CODE0 + i) for i in range(6)] == result["codes"]
    assert await harness.read_register(dut, harness.ERRCNT) == 0


@cocotb.test()
async def warm_restart_keeps_codes(dut):
    """A warm restart skips OFFSET, PHASE, THRESH and CENTRE and locks within 1 us on the same codes."""
    _, result = await trained(dut, "odd_first")
    warm = await harness.restart(dut, warm=True)
    dut._log.info(f"warm restart: {warm['state']} in {warm['lock_cycles']} cycles")
    assert warm["state"] == "LOCKED" and warm["codes"] == result["codes"], warm
    assert warm["lock_cycles"] < 125, warm["lock_cycles"]


@cocotb.test()
async def beyond_reach_hi_flags_both_outer(dut):
    """e_hi beyond reach below: FAILED, OFFSET time-out, e_lo and e_hi flagged, the rest trimmed."""
    afe = Afe(nominal_params(offsets_v=[0.0, 0.0, -0.5, 0.0, 0.0, 0.0]))
    result = await harness.train(dut, afe)
    assert result["state"] == "FAILED", result
    assert result["timeouts"] == ["OFFSET"] and result["unreachable"] == [0, 2], result
    assert result["codes"][1] == 63 and result["codes"][3:] == [63, 63, 63], result
