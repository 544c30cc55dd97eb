"""Training trace and margin scans on giera_logic"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.afe import Afe, AfeParams, peak_code
from tb import harness, trace_csv

CONFIG_ENV = "GIERA_TRACE_CONFIG"
RESET_RX_CYCLES = 16

# Backstop on simulated time only; the loops below end on cycle counts long before it
SIMULATION_US = 1000


async def reset_and_trace(dut, phase=None):
    """Reset, then sample STATUS and dac_code after every clk125 edge until locked or FAILED.

    With PHASE, the host writes that interpolator code first, and the trace starts in the cycle after the write.
    """
    dut.rst_n.value = 0
    harness.idle_inputs(dut)
    for _ in range(RESET_RX_CYCLES):
        await RisingEdge(dut.rx_clk)

    # Take the bound from TIMEOUT as reset leaves it, and watch STATUS from the release on
    dut.reg_addr.value = harness.TIMEOUT
    await Timer(1, unit="ns")
    bound = harness.cycle_bound(harness.known(dut.reg_rdata.value, "TIMEOUT"))
    dut.reg_addr.value = harness.STATUS
    await FallingEdge(dut.rx_clk)
    dut.rst_n.value = 1

    # The registers take writes from the third edge after release, so the trace starts after the PHASE write
    rows = []
    cycle = 0
    if phase is not None:
        for _ in range(harness.RELEASE_CYCLES):
            await RisingEdge(dut.clk125)
        await write_phase(dut, phase)
        cycle = harness.RELEASE_CYCLES + 2
    while cycle < bound:
        await RisingEdge(dut.clk125)
        cycle += 1
        await ReadOnly()
        status = harness.decode_status(harness.known(dut.reg_rdata.value, "STATUS"))
        codes = harness.split_codes(harness.known(dut.dac_code.value, "dac_code"))
        rows.append((cycle, status["state"], codes))
        if status["locked"] or status["state"] == "FAILED":
            return rows, status
    return rows, status


async def write_phase(dut, code):
    """Drive a PHASE write for one clk125 cycle from the falling edge, then point the port back at STATUS, two
    rising edges later."""
    await FallingEdge(dut.clk125)
    dut.reg_addr.value = harness.PHASE
    dut.reg_wdata.value = code
    dut.reg_we.value = 1
    await FallingEdge(dut.clk125)
    dut.reg_we.value = 0
    dut.reg_addr.value = harness.STATUS
    await RisingEdge(dut.clk125)


@cocotb.test(timeout_time=SIMULATION_US, timeout_unit="us")
async def trace_and_scan(dut):
    """Train from reset with every clk125 cycle traced, then scan each slicer in turn."""
    config = json.loads(Path(os.environ[CONFIG_ENV]).read_text())
    params = AfeParams.from_json(config["params"])
    afe = Afe(params, seed=config["seed"])
    harness.Lane(dut, afe).start()
    header = config["header"]

    # Training
    phase = peak_code(params) if params.phase is not None else None
    rows, status = await reset_and_trace(dut, phase)
    trace_csv.write_trace(config["trace"], header, rows)
    dut._log.info(f"trace: {len(rows)} cycles traced, ending in {status['state']}")
    assert status["locked"], f"training ended in {status['state']} after {len(rows)} cycles, not locked"
    result = await harness.read_result(dut)
    codes = result["codes"]
    assert codes == rows[-1][2], f"CODE0..5 read {codes}, dac_code at lock was {rows[-1][2]}"
    dut._log.info(f"trace: locked at cycle {rows[-1][0]}, LOCKTIME {result['locktime']}, codes {codes}")

    # Margin scans
    scans = []
    for slicer, name in enumerate(trace_csv.SLICER_NAMES):
        low, high = await harness.margin_scan(dut, slicer)
        model_low, model_high = afe.error_free_range(slicer, codes)
        dut._log.info(f"trace: {name} trained {codes[slicer]}, SCAN {low}..{high}, model {model_low}..{model_high}")
        scans.append((codes[slicer], low, high, model_low, model_high))
    trace_csv.write_scan(config["scan"], header, scans)

    summary = {"lock_cycle": rows[-1][0], "locktime": result["locktime"], "codes": codes, "scans": scans,
               "errcnt": await harness.read_register(dut, harness.ERRCNT)}
    Path(config["result"]).write_text(json.dumps(summary, indent=2) + "\n")
