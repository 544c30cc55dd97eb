"""cocotb harness for giera_logic"""

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import prbs
from model.afe import SYMBOLS_PER_WORD, StreamAfe

RX_PERIOD_NS = 4
WORD_NS = 8
SLICERS = 6
CODE_BITS = 7

# Register addresses
CTRL = 0x00
STATUS = 0x01
LOCKTIME = 0x02
ERRCNT = 0x03
SCAN = 0x04
CODE0 = 0x05
TIMEOUT = 0x0B
PHASE = 0x0C
EDGES = 0x0D

# CTRL fields
CTRL_START = 1 << 0
CTRL_WARM = 1 << 1
CTRL_PRBS15 = 1 << 2
CTRL_SCAN_START = 1 << 3
CTRL_SCAN_SLICER_SHIFT = 4
CTRL_CODE_OVERRIDE = 1 << 7
CTRL_GEN_ENABLE = 1 << 8
CTRL_GEN_PRBS15 = 1 << 9

# STATUS[3:0], with IDLE shown while code_override is set
STATE_CODES = {0: "SETTLE", 1: "OFFSET", 2: "PHASE", 3: "THRESH", 4: "CENTRE", 5: "LOCK", 6: "LOCKED", 7: "SCAN",
               8: "FAILED", 15: "IDLE"}
STATES = tuple(STATE_CODES.values())
TIMEOUT_STATES = ("SETTLE", "OFFSET", "PHASE", "THRESH", "CENTRE", "LOCK")
RELEASE_CYCLES = 3

# PHASE field of CTRL's scan_slicer, the phase scan
SCAN_PHASE = 6

# Time-out worst case: SETTLE, then OFFSET, PHASE, THRESH and CENTRE at the training limit, then LOCK, each ending a
# cycle after its limit because the sequencer compares with the limits a cycle late
WORST_TRAIN_CYCLES = (64 + 1) + 4 * (16 * 80 + 1) + (16 * 32 + 1)
WORST_TRAIN_US = WORST_TRAIN_CYCLES * WORD_NS / 1000.0


def known(value, name):
    """Integer of a signal value, raising on any X or Z bit."""
    if not value.is_resolvable:
        raise ValueError(f"{name} is not known: {value}")
    return int(value)


def split_codes(value):
    """Six 7-bit slicer codes from the packed dac_code value."""
    return [(value >> (CODE_BITS * i)) & ((1 << CODE_BITS) - 1) for i in range(SLICERS)]


def decode_status(status):
    """STATUS fields by name."""
    if not isinstance(status, int) or isinstance(status, bool) or not 0 <= status < 1 << 32:
        raise ValueError(f"STATUS must be a 32-bit integer, got {status!r}")
    if status & 0xF not in STATE_CODES:
        raise ValueError(f"STATUS {status:#x} holds no state")
    timeout_bits = (status >> 5) & 0x3F
    unreachable_bits = (status >> 11) & 0x3F
    return {
        "state": STATE_CODES[status & 0xF],
        "locked": bool(status >> 4 & 1),
        "timeouts": [name for i, name in enumerate(TIMEOUT_STATES) if timeout_bits >> i & 1],
        "unreachable": [i for i in range(SLICERS) if unreachable_bits >> i & 1],
        "order": "odd_first" if status >> 17 & 1 else "even_first",
        "scan_done": bool(status >> 18 & 1),
    }


def decode_phase(value, edges):
    """PHASE and EDGES fields by name."""
    for name, word in (("PHASE", value), ("EDGES", edges)):
        if not isinstance(word, int) or isinstance(word, bool) or not 0 <= word < 1 << 32:
            raise ValueError(f"{name} must be a 32-bit integer, got {word!r}")
    return {
        "host": value & 0x7F,
        "override": bool(value >> 7 & 1),
        "in_use": value >> 8 & 0x7F,
        "trained": value >> 16 & 0x7F,
        "valid": bool(value >> 24 & 1),
        "low_edge": edges & 0x7F,
        "high_edge": edges >> 8 & 0x7F,
        "mid_low_edge": edges >> 16 & 0x7F,
        "mid_high_edge": edges >> 24 & 0x7F,
    }


def timeout_word(code_wait=8, settle=64, train_limit=80, lock_limit=32):
    """TIMEOUT register value from its four fields."""
    fields = (code_wait, settle, train_limit, lock_limit)
    if any(isinstance(f, bool) or not isinstance(f, int) or not 0 <= f <= 255 for f in fields):
        raise ValueError(f"TIMEOUT fields must be integers 0..255, got {fields}")
    return code_wait | settle << 8 | train_limit << 16 | lock_limit << 24


PHASE_CODES = 1 << CODE_BITS
PI_SLICES = 32


def phase_select(code):
    """pi_sel of an interpolator code: slice j's low bit pi_sel[2j] is set for codes j+1 to j+64 and its high bit
    pi_sel[2j+1] for codes j+33 to j+96, modulo 128."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < PHASE_CODES:
        raise ValueError(f"interpolator code must be an integer 0..{PHASE_CODES - 1}, got {code!r}")
    value = 0
    for j in range(PI_SLICES):
        if (code - j - 1) % PHASE_CODES < PHASE_CODES // 2:
            value |= 1 << 2 * j
        if (code - j - 1 - PI_SLICES) % PHASE_CODES < PHASE_CODES // 2:
            value |= 1 << 2 * j + 1
    return value


PHASE_OF_SELECT = {phase_select(code): code for code in range(PHASE_CODES)}


def phase_code(pi_sel):
    """Interpolator code of a pi_sel value, raising ValueError for a value that no code gives."""
    if isinstance(pi_sel, bool) or not isinstance(pi_sel, int) or not 0 <= pi_sel < 1 << 2 * PI_SLICES:
        raise ValueError(f"pi_sel must be a {2 * PI_SLICES}-bit integer, got {pi_sel!r}")
    if pi_sel not in PHASE_OF_SELECT:
        raise ValueError(f"pi_sel {pi_sel:#018x} is no interpolator code")
    return PHASE_OF_SELECT[pi_sel]


GEN_SYMBOLS = 16
STEP_SYMBOLS = SYMBOLS_PER_WORD


def gen_levels(word):
    """The 16 level indices of a gen_word value in time order, symbol j in bits [2j+1:2j] with its msb in 2j+1."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << 32:
        raise ValueError(f"gen_word must be a 32-bit integer, got {word!r}")
    return np.array([prbs.GRAY_TO_LEVEL[(word >> 2 * j + 1 & 1, word >> 2 * j & 1)] for j in range(GEN_SYMBOLS)])


def sent_levels(dut):
    """The 8 levels the link partner sends in this rx_clk cycle, read after the edge.

    The first half of gen_word goes out in the cycle in which clk125 rose and the second half in the next, so
    gen_word held at 0 in reset sends the lowest level.
    """
    levels = gen_levels(known(dut.gen_word.value, "gen_word"))
    half = 0 if known(dut.clk125.value, "clk125") else 1
    return levels[STEP_SYMBOLS * half:STEP_SYMBOLS * (half + 1)]


class Lane:
    """rx_clk and rx_data from an Afe, which sees the codes, cal and interpolator selects that the logic drives.

    A StreamAfe in place of the Afe is sent the symbols of gen_word every cycle. A model without a phase table
    samples at its pulse peak whatever the selects, but the selects must still be a code of the slice map.
    """

    def __init__(self, dut, afe, delay_ns=0.5):
        self.dut = dut
        self.afe = afe
        self.delay_ns = delay_ns
        self.cycles = 0
        self._task = None

    def start(self):
        if self._task is not None:
            raise RuntimeError("lane already started")
        if not 0 < self.delay_ns < RX_PERIOD_NS / 2:
            raise ValueError(f"rx_data delay {self.delay_ns} ns must lie inside the first half period")
        self.dut.rx_data.value = 0
        Clock(self.dut.rx_clk, RX_PERIOD_NS, unit="ns").start()
        self._task = cocotb.start_soon(self._drive())
        return self._task

    async def _drive(self):
        while True:
            await RisingEdge(self.dut.rx_clk)
            await Timer(self.delay_ns, unit="ns")
            codes = split_codes(known(self.dut.dac_code.value, "dac_code"))
            cal = known(self.dut.cal.value, "cal")
            phase = phase_code(known(self.dut.pi_sel.value, "pi_sel"))
            if isinstance(self.afe, StreamAfe):
                self.afe.send(sent_levels(self.dut))
            phase = phase if self.afe.params.phase is not None else None
            self.dut.rx_data.value = self.afe.step(codes, cal, phase=phase)
            self.cycles += 1


async def write_register(dut, address, value):
    """Write one register, set up on a falling edge of clk125."""
    await FallingEdge(dut.clk125)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.clk125)
    dut.reg_we.value = 0


async def read_register(dut, address):
    """Read one register: the address is set up on a falling edge of clk125 and reg_rdata holds the register as
    it was at the next rising edge."""
    await FallingEdge(dut.clk125)
    dut.reg_addr.value = address
    await RisingEdge(dut.clk125)
    await Timer(1, unit="ns")
    return known(dut.reg_rdata.value, f"register {address:#04x}")


PHASE_OVERRIDE = 1 << 7


async def set_phase(dut, code, override=True):
    """Write the host's interpolator code to PHASE, with the override that makes it replace the trained code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < PHASE_CODES:
        raise ValueError(f"interpolator code must be an integer 0..{PHASE_CODES - 1}, got {code!r}")
    await write_register(dut, PHASE, code | (PHASE_OVERRIDE if override else 0))


def idle_inputs(dut):
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0


async def reset(dut, rx_cycles=16):
    """Assert rst_n for a number of rx_clk cycles, release it and wait out the synchronisers."""
    dut.rst_n.value = 0
    idle_inputs(dut)
    for _ in range(rx_cycles):
        await RisingEdge(dut.rx_clk)
    await FallingEdge(dut.rx_clk)
    dut.rst_n.value = 1

    # Registers take writes from the third clk125 edge after release
    for _ in range(RELEASE_CYCLES):
        await RisingEdge(dut.clk125)


async def read_result(dut):
    """Codes, LOCKTIME and the decoded STATUS."""
    status = await read_register(dut, STATUS)
    result = decode_status(status)
    result["status"] = status
    result["codes"] = [await read_register(dut, CODE0 + i) for i in range(SLICERS)]
    result["locktime"] = await read_register(dut, LOCKTIME)
    result["errcnt"] = await read_register(dut, ERRCNT)
    phase = decode_phase(await read_register(dut, PHASE), await read_register(dut, EDGES))
    result["phase"] = phase["in_use"]
    result["trained_phase"] = phase["trained"]
    result["phase_valid"] = phase["valid"]
    result["phase_edges"] = [phase["low_edge"], phase["high_edge"]]
    result["mid_edges"] = [phase["mid_low_edge"], phase["mid_high_edge"]]
    result["pi_sel"] = known(dut.pi_sel.value, "pi_sel")
    result["lock_cycles"] = result["locktime"] if result["locked"] else None
    return result


async def wait_verdict(dut, cycle_bound, poll_cycles=8):
    """Poll STATUS until locked or FAILED; raise when the bound passes first."""
    cycles = 0
    while cycles < cycle_bound:
        status = decode_status(await read_register(dut, STATUS))
        if status["locked"] or status["state"] == "FAILED":
            return cycles
        for _ in range(poll_cycles):
            await RisingEdge(dut.clk125)
        cycles += poll_cycles
    raise RuntimeError(f"no lock and no FAILED within {cycle_bound} clk125 cycles")


def cycle_bound(timeout):
    """Cycles after which the sequencer must have locked or failed, with some slack."""
    settle = timeout >> 8 & 0xFF
    train_limit = timeout >> 16 & 0xFF
    lock_limit = timeout >> 24 & 0xFF
    return settle + 16 * (4 * train_limit + lock_limit) + 64


async def train(dut, afe, rx_delay_ns=0.5, prbs15=False, timeout=None, lane=None, ctrl_bits=0, phase=None):
    """Reset, train to lock or FAILED, and return the result.

    With a PHASE code given, it is written first with the override, so that the code moves while the lane settles
    and training keeps it; without one the logic trains its own. With a TIMEOUT value given, it is written after
    reset and training restarts under it. ctrl_bits are set in every CTRL write. A model without a phase table
    samples at its peak at every code, so no code of it fails and the host holds code 0 instead.
    """
    if phase is None and afe.params.phase is None:
        phase = 0
    if lane is None:
        lane = Lane(dut, afe, rx_delay_ns)
        lane.start()
    await reset(dut)
    if phase is not None:
        await set_phase(dut, phase)

    # Mode and limits, then a restart when the limits changed
    ctrl = (CTRL_PRBS15 if prbs15 else 0) | ctrl_bits
    await write_register(dut, CTRL, ctrl)
    if timeout is not None:
        await write_register(dut, TIMEOUT, timeout)
        await write_register(dut, CTRL, ctrl | CTRL_START)
    timeout = await read_register(dut, TIMEOUT)

    dut._log.info("train: waiting for lock or FAILED")
    await wait_verdict(dut, cycle_bound(timeout))
    result = await read_result(dut)
    dut._log.info(f"train: {result['state']}, codes {result['codes']}, LOCKTIME {result['locktime']}")
    return result


async def update_ctrl(dut, set_bits=0, clear_bits=0):
    """Write CTRL with bits set and cleared, keeping the other stored fields."""
    ctrl = await read_register(dut, CTRL) & ~(CTRL_START | CTRL_SCAN_START)
    await write_register(dut, CTRL, (ctrl & ~clear_bits) | set_bits)


async def restart(dut, warm=False):
    """Restart training from CTRL and return the result."""
    await update_ctrl(dut, CTRL_START | (CTRL_WARM if warm else 0), 0 if warm else CTRL_WARM)
    timeout = await read_register(dut, TIMEOUT)
    await wait_verdict(dut, cycle_bound(timeout))
    return await read_result(dut)


async def margin_scan(dut, slicer):
    """Run the margin scan on one slicer, or on the phase for SCAN_PHASE, and return (lowest, highest) error-free
    codes."""
    if isinstance(slicer, bool) or not isinstance(slicer, int) or not 0 <= slicer <= SCAN_PHASE:
        raise ValueError(f"slicer must be 0..{SLICERS - 1} or {SCAN_PHASE} for the phase, got {slicer!r}")
    code_wait = await read_register(dut, TIMEOUT) & 0xFF
    await update_ctrl(dut, CTRL_SCAN_START | slicer << CTRL_SCAN_SLICER_SHIFT, 0x7 << CTRL_SCAN_SLICER_SHIFT)

    # Every code once, each a code wait and 32 words, and the restore
    bound = (2 ** CODE_BITS + 2) * (code_wait + 34) + 64
    cycles = 0
    while cycles < bound:
        status = decode_status(await read_register(dut, STATUS))
        if status["scan_done"]:
            break
        for _ in range(8):
            await RisingEdge(dut.clk125)
        cycles += 8
    else:
        raise RuntimeError(f"margin scan of slicer {slicer} not done within {bound} clk125 cycles")

    scan = await read_register(dut, SCAN)
    if not scan >> 16 & 1:
        raise RuntimeError(f"margin scan of slicer {slicer} done without a valid result ({scan:#x})")
    return scan & 0x7F, scan >> 8 & 0x7F

