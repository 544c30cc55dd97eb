"""Lane model at the rx_data port"""

import json
from collections import deque
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from model import prbs, pulse

SLICERS = 6
CODES = 128
SYMBOLS_PER_WORD = 8
ORDERS = ("even_first", "odd_first")
PATTERNS = {"prbs7": (prbs.prbs7, prbs.PRBS7_PERIOD), "prbs15": (prbs.prbs15, prbs.PRBS15_PERIOD)}
RESET_CODE = 64
NOISE_BLOCK = 1024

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
    corner: str
    cursors: dict[int, float]
    level_map: dict
    dac_codes: list[int]
    dac_volts: list[float]
    offsets_v: list[float]
    noise_v: float
    latency_cycles: int
    order: str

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
        names = set(cls.__dataclass_fields__)
        if set(data) != names:
            missing, unknown = sorted(names - set(data)), sorted(set(data) - names)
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
        Path(path).write_text(json.dumps(data, indent=2) + "\n")


class Afe:
    """The lane as the logic sees it, one rx_clk cycle a step.

    Stream symbol n is pattern symbol start_symbol + n. Symbols before the first are the pattern's own, so the
    lane starts in its steady state. Each index in errors, and each symbol covered by corrupt(), is sent as the
    mirror level (3 - a, the msb flipped) in its own decision only; its ISI on the neighbours is left out so that
    every injected error costs exactly one wrong symbol.
    """

    def __init__(self, params, pattern="prbs7", seed=1, errors=(), start_symbol=0):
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

        # One pattern period of levels and noise-free slicer inputs
        generator, self.period = PATTERNS[pattern]
        self._levels = prbs.symbol_levels(generator(2 * self.period))
        self._cursor_k = np.array(sorted(params.cursors))
        self._cursor_h = np.array([params.cursors[k] for k in sorted(params.cursors)])
        self._summed = self._linear(self._levels, periodic=True)
        self._v = pulse.apply_level_map(params.level_map, self._summed)
        mirror = prbs.LEVEL_VOLTS[3 - self._levels] - prbs.LEVEL_VOLTS[self._levels]
        self._v_error = pulse.apply_level_map(params.level_map, self._summed + params.cursors[0] * mirror)

        # Threshold of every slicer at every code
        self._dac = self._dac_table(params.dac_codes, params.dac_volts)
        self._thresholds = self._dac[None, :] + np.array(params.offsets_v)[:, None]

        # Word layout, with each pattern position's word of inputs ready as one row
        position = np.arange(SYMBOLS_PER_WORD)
        self._stream_of_position = position if params.order == "even_first" else position ^ 1
        rows = (np.arange(self.period)[:, None] + self._stream_of_position[None, :]) % self.period
        self._word_inputs = self._v[rows][:, :, None]
        self._word_errors = self._v_error[rows][:, :, None]
        self._idle = np.zeros((SYMBOLS_PER_WORD, 1))
        self._slicer_of_position = 3 * (position & 1)[:, None] + np.arange(3)[None, :]
        self._noise_draws = np.zeros((0, SYMBOLS_PER_WORD, 3))
        self._noise_used = 0

        self._pipeline = deque([((RESET_CODE,) * SLICERS, 0)] * params.latency_cycles)
        self._word_codes = None
        self.cycle = 0

    @staticmethod
    def _dac_table(codes, volts):
        return extended_interp(np.arange(CODES, dtype=float), codes, volts)

    def _linear(self, levels, periodic):
        """sum_k h_k * LEVEL_VOLTS[a[n-k]] at each symbol, the neighbours beyond the ends idle or periodic."""
        volts = prbs.LEVEL_VOLTS[levels]
        total = np.zeros(volts.size)
        for k, h in zip(self._cursor_k, self._cursor_h):
            if not periodic and abs(k) >= volts.size:
                continue
            if periodic:
                total += h * np.roll(volts, k)
            else:
                shifted = np.zeros(volts.size)
                if k >= 0:
                    shifted[k:] = volts[:volts.size - k]
                else:
                    shifted[:k] = volts[-k:]
                total += h * shifted
        return total

    def slicer_input(self, levels, periodic=False):
        """Noise-free slicer input (volts) at each symbol of a level stream.

        The driver idles at 0 V before and after the stream, as in the lane bench, unless periodic is set, which
        treats the stream as one period of a repeating pattern.
        """
        levels = prbs.check_levels(levels)
        return pulse.apply_level_map(self.params.level_map, self._linear(levels, periodic))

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

    def step(self, codes, cal):
        """One rx_clk cycle: the six codes and cal driven now, and the 16-bit rx_data word."""
        cal = self._delayed(codes, cal)
        first = self.cycle * SYMBOLS_PER_WORD
        self.cycle += 1
        return self._decide(self._inputs(first, cal))

    def _delayed(self, codes, cal):
        """Codes and cal reach the slicers after the latency: push these, return the cal in force."""
        codes = tuple(codes)
        if len(codes) != SLICERS:
            raise ValueError(f"need {SLICERS} codes, got {len(codes)}")
        if not all(type(c) is int for c in codes):
            codes = tuple(_integer(c, "code") for c in codes)
        if min(codes) < 0 or max(codes) >= CODES:
            raise ValueError(f"codes {codes} outside 0..{CODES - 1}")
        if isinstance(cal, float) or cal not in (0, 1):
            raise ValueError(f"cal must be 0 or 1, got {cal!r}")
        self._pipeline.append((codes, int(cal)))
        codes, cal = self._pipeline.popleft()
        if codes != self._word_codes:
            self._word_codes = codes
            self._word_thresholds = self._thresholds[np.arange(SLICERS), codes][self._slicer_of_position]
        return cal

    def _inputs(self, first, cal):
        """Slicer inputs of the word from stream symbol FIRST, in position order."""
        if cal:
            return self._idle
        row = (self.start_symbol + first) % self.period
        inputs = self._word_inputs[row]
        wrong = self._wrong(first)
        if wrong is not None:
            inputs = np.where(wrong[:, None], self._word_errors[row], inputs)
        return inputs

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
        stream = first + self._stream_of_position
        wrong = None
        if self._errors and not self._errors.isdisjoint(range(first, first + SYMBOLS_PER_WORD)):
            wrong = np.array([int(symbol) in self._errors for symbol in stream])
        if self._corrupt:
            self._corrupt = [span for span in self._corrupt if span[1] > first]
            for start, stop in self._corrupt:
                covered = (stream >= start) & (stream < stop)
                wrong = covered if wrong is None else wrong | covered
        return wrong

    def _decoded(self, slicer, codes):
        """Decoded levels (code, symbol) of a slicer's half over one pattern period, noise-free."""
        slicer = _integer(slicer, "slicer")
        if not 0 <= slicer < SLICERS or len(codes) != SLICERS:
            raise ValueError(f"slicer {slicer} or {len(codes)} codes out of range")
        codes = [_integer(c, "code") for c in codes]
        half = 3 * (slicer // 3)
        fired = []
        for position in range(3):
            if half + position == slicer:
                threshold = self._thresholds[slicer][:, None]
            else:
                threshold = np.full((1, 1), self.threshold(half + position, codes[half + position]))
            fired.append(self._v[None, :] > threshold)
        msb = fired[1]
        lsb = fired[0] & ~fired[2]
        gray = (msb.astype(np.int64) << 1) | lsb
        decoded = np.array([prbs.GRAY_TO_LEVEL[(m, l)] for m, l in ((0, 0), (0, 1), (1, 0), (1, 1))])
        return decoded[gray]

    def error_free_range(self, slicer, codes):
        """Lowest and highest code of a slicer at which its half decodes one pattern period without an error.

        The decisions are noise-free and the half's other slicers sit at codes. Raises ValueError when no code is
        error-free.
        """
        clean = np.all(self._decoded(slicer, codes) == self._levels[None, :], axis=1)
        good = np.flatnonzero(clean)
        if good.size == 0:
            raise ValueError(f"slicer {slicer} has no error-free code with the others at {list(codes)}")
        return int(good[0]), int(good[-1])

    def ideal_codes(self):
        """The six codes a perfect training reaches, noise-free over one pattern period.

        mid is the largest code whose threshold is still below 0 V (code 0 when none is), as the SAR trim ends.
        hi is the code whose threshold is nearest to the mean of the medians of the +a and +3a slicer inputs,
        lo likewise for -3a and -a.
        """
        medians = [float(np.median(self._v[self._levels == level])) for level in range(4)]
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
    the lowest level. Cursors, level map, thresholds, code latency, noise and pair order are those of Afe, and so
    is corrupt(), which sends a symbol as the mirror level in its own decision only.
    """

    def __init__(self, params, seed=1):
        super().__init__(params, seed=seed)
        postcursors = max(params.cursors)

        # Weigh the window into the step's 8 symbols, which start postcursors into it
        window = postcursors + 2 * SYMBOLS_PER_WORD
        self._weights = np.zeros((SYMBOLS_PER_WORD, window))
        for k, h in params.cursors.items():
            for i in range(SYMBOLS_PER_WORD):
                self._weights[i, postcursors + i - k] = h
        self._current = postcursors + np.arange(SYMBOLS_PER_WORD)
        self._window = np.zeros(window, dtype=np.int64)
        self._sent = False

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

    def step(self, codes, cal):
        """One rx_clk cycle after send(): the six codes and cal driven now, and the 16-bit rx_data word."""
        if not self._sent:
            raise RuntimeError("step without the symbols of this cycle")
        self._sent = False
        return super().step(codes, cal)

    def _inputs(self, first, cal):
        if cal:
            return self._idle
        summed = self._weights @ prbs.LEVEL_VOLTS[self._window]

        # Mirror the corrupted symbols in their own decisions, in stream order
        self._corrupt = [span for span in self._corrupt if span[1] > first]
        if self._corrupt:
            stream = first + np.arange(SYMBOLS_PER_WORD)
            wrong = np.zeros(SYMBOLS_PER_WORD, dtype=bool)
            for start, stop in self._corrupt:
                wrong |= (stream >= start) & (stream < stop)
            current = self._window[self._current]
            mirror = prbs.LEVEL_VOLTS[3 - current] - prbs.LEVEL_VOLTS[current]
            summed = summed + np.where(wrong, self.params.cursors[0] * mirror, 0.0)
        return pulse.apply_level_map(self.params.level_map, summed)[self._stream_of_position][:, None]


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
