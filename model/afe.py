"""Lane model at the rx_data port"""

import json
import math
from collections import deque
from dataclasses import MISSING, asdict, dataclass, fields
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import prbs, pulse

SLICERS = 6
CODES = 128
SYMBOLS_PER_WORD = 8
ORDERS = ("even_first", "odd_first")
PATTERNS = {"prbs7": (prbs.prbs7, prbs.PRBS7_PERIOD), "prbs15": (prbs.prbs15, prbs.PRBS15_PERIOD)}
RESET_CODE = 64
NOISE_BLOCK = 1024

# Interpolator codes over one period of ck_e, and the codes that the phase table holds
PHASES = 128
PERIOD = 2 * pulse.UI
PHASE_TABLE_CODES = list(range(0, PHASES, 8))
PULSE_KEYS = ("start_s", "step_s", "volts", "dc_gain")
PHASE_KEYS = ("codes", "instants_s")

# Rounding allowance on whole-UI counts within the pulse record
WINDOW_SLACK = 1e-6

# Byte of eight position bits spread to the even bits of a word
SPREAD = [sum((byte >> p & 1) << 2 * p for p in range(8)) for byte in range(256)]


def _integer(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def _number_list(values, name, length=None):
    if not isinstance(values, (list, tuple)):
        raise ValueError(f"{name} must be a list, got {type(values).__name__}")
    if length is not None and len(values) != length:
        raise ValueError(f"{name} needs {length} values, got {len(values)}")
    return [pulse.finite_number(v, f"{name}[{i}]") for i, v in enumerate(values)]


def check_pulse(record):
    """Return the pulse record {start_s, step_s, volts, dc_gain} with floats, or raise ValueError.

    volts is the pulse at the slicer input per volt of the driver's symbol, sampled every step_s from start_s after
    the symbol's launch, and dc_gain the mid-band gain that the cursors and their tail sum to.
    """
    if not isinstance(record, dict) or set(record) != set(PULSE_KEYS):
        keys = sorted(map(str, record)) if isinstance(record, dict) else type(record).__name__
        raise ValueError(f"pulse must hold exactly {', '.join(PULSE_KEYS)}, got {keys}")
    checked = {"start_s": pulse.finite_number(record["start_s"], "pulse start_s"),
               "step_s": pulse.finite_number(record["step_s"], "pulse step_s"),
               "volts": _number_list(record["volts"], "pulse volts"),
               "dc_gain": pulse.finite_number(record["dc_gain"], "pulse dc_gain")}
    if not 0 < checked["step_s"] < pulse.UI:
        raise ValueError(f"pulse step_s {checked['step_s']} must lie between 0 and one UI")
    if checked["dc_gain"] <= 0:
        raise ValueError(f"pulse dc_gain {checked['dc_gain']} is not positive")
    try:
        pulse.pulse_cursors(_record_times(checked), checked["volts"], before=0, after=0)
    except ValueError as error:
        raise ValueError(f"pulse volts: {error}") from error
    return checked


def check_phase(table):
    """Return the phase table {codes, instants_s} with codes 0, 8, ..., 120 and float instants, or raise ValueError.

    Each instant is the time after the symbol's launch at which the even half samples at that code. They must rise
    with the code and span less than one period of ck_e, because code 128 is code 0 one period later.
    """
    if not isinstance(table, dict) or set(table) != set(PHASE_KEYS):
        keys = sorted(map(str, table)) if isinstance(table, dict) else type(table).__name__
        raise ValueError(f"phase must hold exactly {', '.join(PHASE_KEYS)}, got {keys}")
    codes = table["codes"]
    if not isinstance(codes, (list, tuple)) or [_integer(c, "phase codes") for c in codes] != PHASE_TABLE_CODES:
        raise ValueError(f"phase codes must be exactly {PHASE_TABLE_CODES}, got {codes!r}")
    instants = _number_list(table["instants_s"], "phase instants_s", len(PHASE_TABLE_CODES))
    if not all(b > a for a, b in zip(instants, instants[1:])):
        raise ValueError(f"phase instants_s must rise with the code: {instants}")
    if instants[-1] - instants[0] >= PERIOD:
        raise ValueError(f"phase instants_s span {instants[-1] - instants[0]:.4e} s, not less than the period "
                         f"{PERIOD:.4e} s")
    return {"codes": list(PHASE_TABLE_CODES), "instants_s": instants}


def _record_times(record):
    return record["start_s"] + record["step_s"] * np.arange(len(record["volts"]))


def _phase_code(code):
    code = _integer(code, "phase")
    if not 0 <= code < PHASES:
        raise ValueError(f"phase {code} outside 0..{PHASES - 1}")
    return code


def _other_order(order):
    return ORDERS[1 - ORDERS.index(order)]


def pulse_peak(params):
    """Time of the pulse's largest sample after the symbol's launch, as pulse.pulse_cursors finds it."""
    if params.pulse is None:
        raise ValueError(f"the {params.corner} model has no pulse")
    peak, _ = pulse.pulse_cursors(_record_times(params.pulse), params.pulse["volts"], before=0, after=0)
    return peak


def sampling_instant(params, code):
    """t(code): the even half's sampling instant after the symbol's launch, linear between the table's codes.

    Code 128 is code 0 one period later, so codes 121 to 127 lie between the last entry and the first one plus a
    period.
    """
    code = _phase_code(code)
    if params.phase is None:
        raise ValueError(f"the {params.corner} model has no phase table")
    instants = params.phase["instants_s"]
    return float(np.interp(code, PHASE_TABLE_CODES + [PHASES], instants + [instants[0] + PERIOD]))


def nearest_code(instants, peak):
    """The code whose instant, of either half, lands nearest the pulse peak, and its distance from it (s).

    The halves sample one UI apart, so an instant counts modulo a UI. Distances within a femtosecond are a tie,
    which goes to the lower code.
    """
    distances = (np.asarray(instants, dtype=float) - peak + pulse.UI / 2) % pulse.UI - pulse.UI / 2
    code = int(np.argmin(np.round(np.abs(distances), 15)))
    return code, float(distances[code])


def peak_code(params):
    """The interpolator code whose sampling instant lands nearest the model's pulse peak."""
    instants = [sampling_instant(params, code) for code in range(PHASES)]
    return nearest_code(instants, pulse_peak(params))[0]


def sampled_symbol(params, instant):
    """m = round((t - peak) / UI): the symbol whose cursors the even half takes at instant t.

    A tie goes to the later symbol, so t - m UI lies in [peak - UI/2, peak + UI/2).
    """
    return _symbol(pulse_peak(params), pulse.finite_number(instant, "instant"))


def cursors_at_instant(params, instant):
    """Cursors h_k = p(t - m UI + k UI), k from min(params.cursors) to the last whole UI in the record.

    p is the pulse record, linear between its samples, and the tail that extends the cursors to its dc_gain is
    pulse.extend_tail's. Because t - m UI lies within half a UI of the peak, every t is valid when the peak lies at
    least 1/2 - min(params.cursors) UIs after the record's start and 8.5 UIs before its end. The lane bench's
    record, from -2 UI to 22.5 UI after the launch, gives that for any peak from 0.5 to 14 UI, at every m. A t
    whose cursors leave the record raises ValueError.
    """
    if params.pulse is None:
        raise ValueError(f"the {params.corner} model has no pulse")
    instant = pulse.finite_number(instant, "instant")
    main, index = _cursor_window(params.pulse, min(params.cursors), pulse_peak(params), instant)
    volts = np.interp(main + np.array(index) * pulse.UI, _record_times(params.pulse), params.pulse["volts"])
    measured = {k: float(v) for k, v in zip(index, volts)}
    return pulse.extend_tail(measured, params.pulse["dc_gain"], at_peak=False)


def cursors_at(params, code):
    """The cursors at an interpolator code: cursors_at_instant at t(code)."""
    return cursors_at_instant(params, sampling_instant(params, code))


def order_at(params, code):
    """Pair order at an interpolator code: params.order when m is even, the other order when m is odd.

    params.order holds when the even half samples the peak's own symbol parity. An odd m puts the other symbol of
    each pair on the even half.
    """
    symbol = sampled_symbol(params, sampling_instant(params, code))
    return params.order if symbol % 2 == 0 else _other_order(params.order)


def _symbol(peak, instant):
    return math.floor((instant - peak) / pulse.UI + 0.5)


def _cursor_window(record, first, peak, instant):
    """h0's instant t - m UI and the cursor indices from FIRST that the record holds at instant t, or ValueError."""
    begin = record["start_s"]
    end = begin + record["step_s"] * (len(record["volts"]) - 1)
    main = instant - _symbol(peak, instant) * pulse.UI
    last = math.floor((end - main) / pulse.UI + WINDOW_SLACK)
    if main + first * pulse.UI < begin - WINDOW_SLACK * pulse.UI or last < pulse.CURSOR_KEYS[-1]:
        raise ValueError(f"cursors h{first}..h{pulse.CURSOR_KEYS[-1]} at {instant:.4e} s (h0 at {main:.4e} s) leave "
                         f"the pulse record from {begin:.4e} to {end:.4e} s")
    return main, range(first, last + 1)


def _windows(params):
    """The cursor window of every interpolator code, or ValueError naming the first code outside the record."""
    peak = pulse_peak(params)
    windows = []
    for code in range(PHASES):
        try:
            windows.append(_cursor_window(params.pulse, min(params.cursors), peak, sampling_instant(params, code)))
        except ValueError as error:
            raise ValueError(f"phase code {code}: {error}") from error
    return windows


def extended_interp(x, xp, fp):
    """np.interp with the end segments extended as lines."""
    x, xp, fp = (np.asarray(values, dtype=float) for values in (x, xp, fp))
    y = np.interp(x, xp, fp)
    below, above = x < xp[0], x > xp[-1]
    y[below] = fp[0] + (x[below] - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0])
    y[above] = fp[-1] + (x[above] - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    return y


@dataclass
class AfeParams:
    """The lane model's parameters at one corner.

    Without pulse and phase the model samples at the pulse peak, through cursors and order. pulse holds the record
    that check_pulse takes and phase the table that check_phase takes. With both, every interpolator code samples
    the record at its own instant.
    """

    corner: str
    cursors: dict[int, float]
    level_map: dict
    dac_codes: list[int]
    dac_volts: list[float]
    offsets_v: list[float]
    noise_v: float
    latency_cycles: int
    order: str
    pulse: dict | None = None
    phase: dict | None = None

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError(f"corner must be a name, got {self.corner!r}")
        self.cursors = pulse.check_cursors(self.cursors)
        self.level_map = pulse.check_level_map(self.level_map, sum(self.cursors.values()))

        # DAC table
        if not isinstance(self.dac_codes, (list, tuple)):
            raise ValueError(f"dac_codes must be a list, got {type(self.dac_codes).__name__}")
        self.dac_codes = [_integer(c, f"dac_codes[{i}]") for i, c in enumerate(self.dac_codes)]
        self.dac_volts = _number_list(self.dac_volts, "dac_volts")
        if len(self.dac_codes) < 2 or len(self.dac_codes) != len(self.dac_volts):
            raise ValueError(f"DAC table needs two points or more, got {len(self.dac_codes)} codes "
                             f"and {len(self.dac_volts)} volts")
        rising = all(b > a for a, b in zip(self.dac_codes, self.dac_codes[1:]))
        if not rising or not all(0 <= c < CODES for c in self.dac_codes):
            raise ValueError(f"dac_codes must increase within 0..{CODES - 1}: {self.dac_codes}")

        self.offsets_v = _number_list(self.offsets_v, "offsets_v", SLICERS)
        self.noise_v = pulse.finite_number(self.noise_v, "noise_v")
        if self.noise_v < 0:
            raise ValueError(f"noise_v {self.noise_v} is negative")
        self.latency_cycles = _integer(self.latency_cycles, "latency_cycles")
        if self.latency_cycles < 0:
            raise ValueError(f"latency_cycles {self.latency_cycles} is negative")
        if self.order not in ORDERS:
            raise ValueError(f"order must be one of {ORDERS}, got {self.order!r}")

        # Pulse record and phase table, whose every code must find its cursors in the record
        if self.pulse is not None:
            self.pulse = check_pulse(self.pulse)
        if self.phase is not None:
            if self.pulse is None:
                raise ValueError("phase needs a pulse to sample")
            self.phase = check_phase(self.phase)
            _windows(self)

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ValueError(f"cannot read model parameters from {path}: {error}") from error
        if not isinstance(data, dict):
            raise ValueError(f"{path} does not hold an object")
        # A committed case names the command that wrote it
        generator = data.pop("generator", None)
        if generator is not None and not isinstance(generator, str):
            raise ValueError(f"{path}: generator must be a string")
        names = {field.name for field in fields(cls)}
        required = {field.name for field in fields(cls) if field.default is MISSING}
        if not required <= set(data) <= names:
            missing, unknown = sorted(required - set(data)), sorted(set(data) - names)
            raise ValueError(f"{path}: missing fields {missing}, unknown fields {unknown}")

        # JSON keys are strings, so the cursor indices are parsed back
        cursors = data["cursors"]
        if not isinstance(cursors, dict):
            raise ValueError(f"{path}: cursors must be an object")
        try:
            data["cursors"] = {int(k): v for k, v in cursors.items()}
        except ValueError as error:
            raise ValueError(f"{path}: cursor index is not an integer: {error}") from error
        return cls(**data)

    def to_json(self, path, generator=None):
        data = {"generator": generator} if generator else {}
        data.update(asdict(self))
        data["cursors"] = {str(k): v for k, v in sorted(self.cursors.items())}

        # Leave out an absent pulse and phase, so that a case written before them reads back unchanged
        for name in ("pulse", "phase"):
            if data[name] is None:
                del data[name]
        Path(path).write_text(json.dumps(data, indent=2) + "\n")


class _Sampling(NamedTuple):
    """What one interpolator code sets: its instant, cursors and pair order, and the pattern's slicer inputs."""

    phase: int | None
    instant: float | None
    cursors: dict
    order: str
    cursor_k: np.ndarray
    cursor_h: np.ndarray
    stream_of_position: np.ndarray
    inputs: np.ndarray
    errors: np.ndarray


class Afe:
    """The lane as the logic sees it, one rx_clk cycle a step.

    Stream symbol n is pattern symbol start_symbol + n. Symbols before the first are the pattern's own, so the
    lane starts in its steady state. Each index in errors, and each symbol covered by corrupt(), is sent as the
    mirror level (3 - a, the msb flipped) in its own decision only; its ISI on the neighbours is left out so that
    every injected error costs exactly one wrong symbol.

    The interpolator code (phase) sets the cursors and the pair order, from params.cursors and params.order when
    it is None. phase is the code in force before the first step. Stream symbol n stays in word n // 8 at every
    code, so a code that moves the sampled symbol by a whole pair shifts no word.
    """

    def __init__(self, params, pattern="prbs7", seed=1, errors=(), start_symbol=0, phase=None):
        if not isinstance(params, AfeParams):
            raise ValueError(f"params must be AfeParams, got {type(params).__name__}")
        if pattern not in PATTERNS:
            raise ValueError(f"pattern must be one of {sorted(PATTERNS)}, got {pattern!r}")
        self.params = params
        self.pattern = pattern
        self._noise = params.noise_v
        self.start_symbol = _integer(start_symbol, "start_symbol")
        self._errors = set()
        for index in errors:
            index = _integer(index, "error index")
            if index < 0:
                raise ValueError(f"error index {index} is negative")
            self._errors.add(index)
        self._corrupt = []
        self._rng = np.random.default_rng(_integer(seed, "seed"))

        # One pattern period of levels, and its mirror levels' step in volts
        generator, self.period = PATTERNS[pattern]
        self._levels = prbs.symbol_levels(generator(2 * self.period))
        self._mirror = prbs.LEVEL_VOLTS[3 - self._levels] - prbs.LEVEL_VOLTS[self._levels]

        # Threshold of every slicer at every code
        self._dac = self._dac_table(params.dac_codes, params.dac_volts)
        self._thresholds = self._dac[None, :] + np.array(params.offsets_v)[:, None]

        # Word layout
        self._position = np.arange(SYMBOLS_PER_WORD)
        self._idle = np.zeros((SYMBOLS_PER_WORD, 1))
        self._slicer_of_position = 3 * (self._position & 1)[:, None] + np.arange(3)[None, :]
        self._noise_draws = np.zeros((0, SYMBOLS_PER_WORD, 3))
        self._noise_used = 0

        # Sampling of every code met, built on first use
        phase = self._checked_phase(phase)
        self._samplings = {}
        self._use(phase)

        self._pipeline = deque([((RESET_CODE,) * SLICERS, 0, phase)] * params.latency_cycles)
        self._word_codes = None
        self.cycle = 0

    @staticmethod
    def _dac_table(codes, volts):
        return extended_interp(np.arange(CODES, dtype=float), codes, volts)

    def _checked_phase(self, phase):
        if phase is None:
            return None
        if self.params.phase is None:
            raise ValueError(f"phase {phase!r} given to the {self.params.corner} model, which has no phase table")
        return _phase_code(phase)

    def _use(self, phase):
        """Put a code's sampling in force, building it the first time."""
        sampling = self._samplings.get(phase)
        if sampling is None:
            sampling = self._samplings[phase] = self._sampling(phase)
        self._in_force = sampling

    def _sampling(self, phase):
        """Cursors, order and the slicer inputs of one pattern period at a code, or at the peak for None."""
        params = self.params
        if phase is None:
            instant, cursors, order = None, params.cursors, params.order
        else:
            instant = sampling_instant(params, phase)
            cursors, order = cursors_at(params, phase), order_at(params, phase)
        cursor_k = np.array(sorted(cursors))
        cursor_h = np.array([cursors[k] for k in sorted(cursors)])
        summed = self._linear(self._levels, True, cursor_k, cursor_h)
        inputs = pulse.apply_level_map(params.level_map, summed)
        errors = pulse.apply_level_map(params.level_map, summed + cursors[0] * self._mirror)

        # Carry the inputs a word past the period's end, so that no word's rows wrap
        stream_of_position = self._position if order == "even_first" else self._position ^ 1
        inputs, errors = (np.concatenate((v, v[:SYMBOLS_PER_WORD])) for v in (inputs, errors))
        return _Sampling(phase, instant, dict(cursors), order, cursor_k, cursor_h, stream_of_position, inputs, errors)

    @property
    def phase_in_force(self):
        """Interpolator code of the decisions in force, None for the pulse peak."""
        return self._in_force.phase

    @property
    def instant_in_force(self):
        """Sampling instant of the code in force after the symbol's launch (s), None at the pulse peak."""
        return self._in_force.instant

    @property
    def cursors_in_force(self):
        return dict(self._in_force.cursors)

    @property
    def order_in_force(self):
        return self._in_force.order

    @staticmethod
    def _linear(levels, periodic, cursor_k, cursor_h):
        """sum_k h_k * LEVEL_VOLTS[a[n-k]] at each symbol, the neighbours beyond the ends idle or periodic."""
        volts = prbs.LEVEL_VOLTS[levels]
        total = np.zeros(volts.size)
        doubled = np.concatenate((volts, volts)) if periodic else None
        for k, h in zip(cursor_k, cursor_h):
            if not periodic and abs(k) >= volts.size:
                continue
            if periodic:
                # Slice of the doubled period, the same values as np.roll(volts, k) at a third of the cost
                shift = volts.size - int(k) % volts.size
                total += h * doubled[shift:shift + volts.size]
            else:
                shifted = np.zeros(volts.size)
                if k >= 0:
                    shifted[k:] = volts[:volts.size - k]
                else:
                    shifted[:k] = volts[-k:]
                total += h * shifted
        return total

    def slicer_input(self, levels, periodic=False):
        """Noise-free slicer input (volts) at each symbol of a level stream, at the code in force.

        The driver idles at 0 V before and after the stream, as in the lane bench, unless periodic is set, which
        treats the stream as one period of a repeating pattern.
        """
        levels = prbs.check_levels(levels)
        summed = self._linear(levels, periodic, self._in_force.cursor_k, self._in_force.cursor_h)
        return pulse.apply_level_map(self.params.level_map, summed)

    def levels(self, first, count):
        """Pattern levels of stream symbols first .. first + count - 1, without injected errors."""
        index = (self.start_symbol + _integer(first, "first") + np.arange(_integer(count, "count"))) % self.period
        return self._levels[index]

    def threshold(self, slicer, code):
        """dac(code) + offset of a slicer, volts."""
        slicer, code = _integer(slicer, "slicer"), _integer(code, "code")
        if not 0 <= slicer < SLICERS or not 0 <= code < CODES:
            raise ValueError(f"slicer {slicer} or code {code} out of range")
        return float(self._thresholds[slicer, code])

    def corrupt(self, count):
        """Send the next count symbols, from the next step on, as wrong levels."""
        count = _integer(count, "count")
        if count < 0:
            raise ValueError(f"count {count} is negative")
        first = self.cycle * SYMBOLS_PER_WORD
        self._corrupt.append((first, first + count))

    def step(self, codes, cal, phase=None):
        """One rx_clk cycle: the six codes, cal and the interpolator code driven now, and the 16-bit rx_data word.

        phase is the code (0..127) that the logic drives, or None for the sampling at the pulse peak.
        """
        cal = self._delayed(codes, cal, phase)
        first = self.cycle * SYMBOLS_PER_WORD
        self.cycle += 1
        return self._decide(self._inputs(first, cal))

    def _delayed(self, codes, cal, phase):
        """Codes, cal and phase reach the slicers after the latency: push these, return the cal in force."""
        codes = tuple(codes)
        if len(codes) != SLICERS:
            raise ValueError(f"need {SLICERS} codes, got {len(codes)}")
        if not all(type(c) is int for c in codes):
            codes = tuple(_integer(c, "code") for c in codes)
        if min(codes) < 0 or max(codes) >= CODES:
            raise ValueError(f"codes {codes} outside 0..{CODES - 1}")
        if isinstance(cal, float) or cal not in (0, 1):
            raise ValueError(f"cal must be 0 or 1, got {cal!r}")
        phase = self._checked_phase(phase)
        self._pipeline.append((codes, int(cal), phase))
        codes, cal, phase = self._pipeline.popleft()
        if codes != self._word_codes:
            self._word_codes = codes
            self._word_thresholds = self._thresholds[np.arange(SLICERS), codes][self._slicer_of_position]
        if phase != self._in_force.phase:
            self._use(phase)
        return cal

    def _inputs(self, first, cal):
        """Slicer inputs of the word from stream symbol FIRST, in position order."""
        if cal:
            return self._idle
        sampling = self._in_force
        rows = (self.start_symbol + first) % self.period + sampling.stream_of_position
        inputs = sampling.inputs[rows]
        wrong = self._wrong(first)
        if wrong is not None:
            inputs = np.where(wrong, sampling.errors[rows], inputs)
        return inputs[:, None]

    def _decide(self, inputs):
        """Add the noise, decide, and pack each slicer's eight decisions into the rx_data word."""
        # Draw the noise of many words at once, one value a decision
        if self._noise > 0:
            if self._noise_used == len(self._noise_draws):
                self._noise_draws = self._noise * self._rng.standard_normal((NOISE_BLOCK, SYMBOLS_PER_WORD, 3))
                self._noise_used = 0
            inputs = inputs + self._noise_draws[self._noise_used]
            self._noise_used += 1

        lo, mid, hi = np.packbits(inputs > self._word_thresholds, axis=0, bitorder="little").tobytes()
        return SPREAD[lo & ~hi & 0xFF] | SPREAD[mid] << 1

    def _wrong(self, first):
        stream = first + self._in_force.stream_of_position
        wrong = None
        if self._errors and not self._errors.isdisjoint(range(first, first + SYMBOLS_PER_WORD)):
            wrong = np.array([int(symbol) in self._errors for symbol in stream])
        if self._corrupt:
            self._corrupt = [span for span in self._corrupt if span[1] > first]
            for start, stop in self._corrupt:
                covered = (stream >= start) & (stream < stop)
                wrong = covered if wrong is None else wrong | covered
        return wrong

    def _pattern_inputs(self):
        """Noise-free slicer inputs of one pattern period at the code in force."""
        return self._in_force.inputs[:self.period]

    def _decoded(self, slicer, codes):
        """Decoded levels (code, symbol) of a slicer's half over one pattern period, noise-free."""
        slicer = _integer(slicer, "slicer")
        if not 0 <= slicer < SLICERS or len(codes) != SLICERS:
            raise ValueError(f"slicer {slicer} or {len(codes)} codes out of range")
        codes = [_integer(c, "code") for c in codes]
        half = 3 * (slicer // 3)
        inputs = self._pattern_inputs()
        fired = []
        for position in range(3):
            if half + position == slicer:
                threshold = self._thresholds[slicer][:, None]
            else:
                threshold = np.full((1, 1), self.threshold(half + position, codes[half + position]))
            fired.append(inputs[None, :] > threshold)
        msb = fired[1]
        lsb = fired[0] & ~fired[2]
        gray = (msb.astype(np.int64) << 1) | lsb
        decoded = np.array([prbs.GRAY_TO_LEVEL[(m, l)] for m, l in ((0, 0), (0, 1), (1, 0), (1, 1))])
        return decoded[gray]

    def error_free_range(self, slicer, codes):
        """Lowest and highest code of a slicer at which its half decodes one pattern period without an error.

        The decisions are noise-free at the interpolator code in force and the half's other slicers sit at codes.
        Raises ValueError when no code is error-free.
        """
        clean = np.all(self._decoded(slicer, codes) == self._levels[None, :], axis=1)
        good = np.flatnonzero(clean)
        if good.size == 0:
            raise ValueError(f"slicer {slicer} has no error-free code with the others at {list(codes)}")
        return int(good[0]), int(good[-1])

    def ideal_codes(self):
        """The six codes a perfect training reaches, noise-free over one pattern period at the code in force.

        mid is the largest code whose threshold is still below 0 V (code 0 when none is), as the SAR trim ends.
        hi is the code whose threshold is nearest to the mean of the medians of the +a and +3a slicer inputs,
        lo likewise for -3a and -a.
        """
        inputs = self._pattern_inputs()
        medians = [float(np.median(inputs[self._levels == level])) for level in range(4)]
        targets = {0: (medians[0] + medians[1]) / 2, 2: (medians[2] + medians[3]) / 2}
        codes = []
        for slicer in range(SLICERS):
            thresholds = self._thresholds[slicer]
            position = slicer % 3
            if position == 1:
                below = np.flatnonzero(thresholds < 0)
                codes.append(int(below[-1]) if below.size else 0)
            else:
                codes.append(int(np.argmin(np.abs(thresholds - targets[position]))))
        return codes


class StreamAfe(Afe):
    """The lane model on a symbol stream sent from outside (a loopback of gen_word), one rx_clk cycle a step.

    Each step takes the 8 symbols sent in that cycle through send() and returns the rx_data word of the 8 sent one
    step earlier, so that the two pre-cursors that AfeParams allows are known. Symbols before the first sent are
    the lowest level. Cursors, level map, thresholds, code and phase latency, noise and pair order are those of
    Afe, and so is corrupt(), which sends a symbol as the mirror level in its own decision only.
    """

    def __init__(self, params, seed=1, phase=None):
        super().__init__(params, seed=seed, phase=phase)

        # Reach the furthest cursor of any code, the tail's longest included
        postcursors = max(params.cursors)
        if params.phase is not None:
            last = max(index[-1] for _, index in _windows(params))
            postcursors = max(postcursors, last + pulse.TAIL_LONGEST)

        # The step's 8 symbols start postcursors into the window
        self._postcursors = postcursors
        self._stream_weights = {}
        self._current = postcursors + np.arange(SYMBOLS_PER_WORD)
        self._window = np.zeros(postcursors + 2 * SYMBOLS_PER_WORD, dtype=np.int64)
        self._sent = False

    def _weights(self):
        """Weights of the window into the step's 8 symbols at the code in force."""
        sampling = self._in_force
        weights = self._stream_weights.get(sampling.phase)
        if weights is None:
            if max(sampling.cursors) > self._postcursors:
                raise ValueError(f"cursor h{max(sampling.cursors)} lies beyond the window's {self._postcursors}")
            weights = np.zeros((SYMBOLS_PER_WORD, self._window.size))
            for k, h in sampling.cursors.items():
                for i in range(SYMBOLS_PER_WORD):
                    weights[i, self._postcursors + i - k] = h
            self._stream_weights[sampling.phase] = weights
        return weights

    def send(self, levels):
        """The 8 level indices sent in this step, in time order."""
        if self._sent:
            raise RuntimeError("symbols sent twice in one step")
        levels = np.asarray(levels)
        if (levels.shape != (SYMBOLS_PER_WORD,) or levels.dtype.kind not in "iu" or levels.min() < 0
                or levels.max() > 3):
            raise ValueError(f"need {SYMBOLS_PER_WORD} level indices 0..3 a step, got {levels!r}")
        self._window = np.concatenate((self._window[SYMBOLS_PER_WORD:], levels))
        self._sent = True

    def corrupt(self, count, offset=0):
        """Send count symbols as wrong levels, from stream symbol offset of the next step on."""
        count, offset = _integer(count, "count"), _integer(offset, "offset")
        if count < 0 or offset < 0:
            raise ValueError(f"count {count} and offset {offset} must not be negative")
        first = self.cycle * SYMBOLS_PER_WORD + offset
        self._corrupt.append((first, first + count))

    def step(self, codes, cal, phase=None):
        """One rx_clk cycle after send(): the six codes, cal and interpolator code driven now, and the rx_data word."""
        if not self._sent:
            raise RuntimeError("step without the symbols of this cycle")
        self._sent = False
        return super().step(codes, cal, phase)

    def _inputs(self, first, cal):
        if cal:
            return self._idle
        sampling = self._in_force
        summed = self._weights() @ prbs.LEVEL_VOLTS[self._window]

        # Mirror the corrupted symbols in their own decisions, in stream order
        self._corrupt = [span for span in self._corrupt if span[1] > first]
        if self._corrupt:
            stream = first + np.arange(SYMBOLS_PER_WORD)
            wrong = np.zeros(SYMBOLS_PER_WORD, dtype=bool)
            for start, stop in self._corrupt:
                wrong |= (stream >= start) & (stream < stop)
            current = self._window[self._current]
            mirror = prbs.LEVEL_VOLTS[3 - current] - prbs.LEVEL_VOLTS[current]
            summed = summed + np.where(wrong, sampling.cursors[0] * mirror, 0.0)
        return pulse.apply_level_map(self.params.level_map, summed)[sampling.stream_of_position][:, None]


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Check model parameters and write them as a logic bench case")
    parser.add_argument("--case", required=True, help="parameters written by the model bench")
    parser.add_argument("--out", required=True, help="case file to write")
    args = parser.parse_args(argv)
    params = AfeParams.from_json(args.case)
    params.to_json(args.out, generator=f"make afe-cases (model bench at the {params.corner} corner, "
                                       "benches/lane/lane.py model)")
    print(f"afe: wrote {args.out} from {args.case}")


if __name__ == "__main__":
    main()
