"""Training trace and margin scans on giera_logic"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from model import opening
from model.afe import Afe, AfeParams
from tb import harness, trace_csv

CONFIG_ENV = "GIERA_TRACE_CONFIG"
RESET_RX_CYCLES = 16

# Backstop on simulated time only; the loops below end on cycle counts long before it
SIMULATION_US = 1000


async def reset_and_trace(dut):
    """Reset, then sample STATUS, pi_sel and dac_code after every clk125 edge until locked or FAILED."""
    dut.rst_n.value = 0
    harness.idle_inputs(dut)
    for _ in range(RESET_RX_CYCLES):
        await RisingEdge(dut.rx_clk)

    # Take the bound from TIMEOUT's reset value, and watch STATUS from the release on
    bound = harness.cycle_bound(harness.timeout_word())
    dut.reg_addr.value = harness.STATUS
    await FallingEdge(dut.rx_clk)
    dut.rst_n.value = 1

    # Sample every cycle
    rows = []
    cycle = 0
    while cycle < bound:
        await RisingEdge(dut.clk125)
        cycle += 1
        await ReadOnly()
        status = harness.decode_status(harness.known(dut.reg_rdata.value, "STATUS"))
        phase = harness.phase_code(harness.known(dut.pi_sel.value, "pi_sel"))
        codes = harness.split_codes(harness.known(dut.dac_code.value, "dac_code"))
        rows.append((cycle, status["state"], phase, codes))
        if status["locked"] or status["state"] == "FAILED":
            return rows, status
    return rows, status


@cocotb.test(timeout_time=SIMULATION_US, timeout_unit="us")
async def trace_and_scan(dut):
    """Train from reset with every clk125 cycle traced, then scan each slicer in turn and the phase."""
    config = json.loads(Path(os.environ[CONFIG_ENV]).read_text())
    params = AfeParams.from_json(config["params"])
    afe = Afe(params, seed=config["seed"])
    harness.Lane(dut, afe).start()
    header = config["header"]

    # Training
    rows, status = await reset_and_trace(dut)
    trace_csv.write_trace(config["trace"], header, rows)
    dut._log.info(f"trace: {len(rows)} cycles traced, ending in {status['state']}")
    assert status["locked"], f"training ended in {status['state']} after {len(rows)} cycles, not locked"
    result = await harness.read_result(dut)
    codes = result["codes"]
    assert codes == rows[-1][3], f"CODE0..5 read {codes}, dac_code at lock was {rows[-1][3]}"
    assert result["phase"] == rows[-1][2], f"PHASE reads code {result['phase']}, pi_sel at lock was {rows[-1][2]}"
    dut._log.info(f"trace: locked at cycle {rows[-1][0]}, LOCKTIME {result['locktime']}, codes {codes}, "
                  f"interpolator code {result['phase']}, edges {result['phase_edges']}, mid eyes "
                  f"{result['mid_edges']}")

    # Margin scans
    scans = []
    for slicer, name in enumerate(trace_csv.SLICER_NAMES):
        low, high = await harness.margin_scan(dut, slicer)
        model_low, model_high = afe.error_free_range(slicer, codes)
        dut._log.info(f"trace: {name} trained {codes[slicer]}, SCAN {low}..{high}, model {model_low}..{model_high}")
        scans.append((codes[slicer], low, high, model_low, model_high))

    # Phase scan
    trained = result["trained_phase"]
    assert result["phase_valid"] and trained == result["phase"], \
        f"PHASE holds trained code {trained} (valid {result['phase_valid']}) with code {result['phase']} in use"
    low, high = await harness.margin_scan(dut, harness.SCAN_PHASE)
    model_low, model_high = opening.opening(opening.error_free_codes(params, codes), trained)
    dut._log.info(f"trace: phase trained {trained}, SCAN {low}..{high}, model {model_low}..{model_high}")
    scans.append((trained, low, high, model_low, model_high))
    restored = harness.decode_phase(await harness.read_register(dut, harness.PHASE),
                                    await harness.read_register(dut, harness.EDGES))["in_use"]
    assert restored == trained, f"interpolator code {restored} in use after the phase scan, not {trained}"
    trace_csv.write_scan(config["scan"], header, scans)

    summary = {"lock_cycle": rows[-1][0], "locktime": result["locktime"], "codes": codes, "phase": result["phase"],
               "phase_edges": result["phase_edges"], "mid_edges": result["mid_edges"], "scans": scans,
               "errcnt": await harness.read_register(dut, harness.ERRCNT)}
    Path(config["result"]).write_text(json.dumps(summary, indent=2) + "\n")
