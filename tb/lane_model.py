"""Bit-level lane for the logic testbench"""

import math
import os
import sys
from collections import deque
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.char import PI_CODES, TAP_CODES, TRIM_CODES, CharError, load, parse  # noqa: E402
from model.lane import AGGRESSOR_SEED, DATA_SEED, PRBS7_PERIOD, Lane, prbs7  # noqa: E402

SAMPLERS = 8             # phase order D0 E0 D1 E1 D2 E2 D3 E3
DATA_SAMPLERS = 4
WORD_BITS = 32           # data bits a word, and as many edge bits
CYCLES = 8               # 4 GHz cycles a word
CK2_CYCLES = 4           # rx values a word
RX_BITS = 16
TRIM_BITS = 6
LATENCY_WORDS = 2        # slice, retimer and deserialiser
TRIM_MID = TRIM_CODES // 2
# phase drift steps: the sampling instants move in steps of this, ps
DRIFT_STEP_PS = 0.05
# Trim step where a characterisation holds no thresholds at two trims or
# more (the sampler deck gives 2.6 to 2.9 mV at the summer's own input)
TRIM_MV_PER_CODE = 2.7
OFFSET_SIGMA_MV = 13.3   # offset bench: untrimmed threshold sigma over 32 samplers
TOP_TAP = TAP_CODES - 1


class LaneModelError(ValueError):
    """A parameter or a code the lane cannot take."""


@dataclass(frozen=True)
class Codes:
    """What the logic drives into the slice in one word clock."""
    pi_code: int
    dtap: int
    etap: int
    trims: tuple         # eight, in phase order
    cal: int

    @classmethod
    def from_ports(cls, pi_code, dtap, etap, trim, cal):
        trims = tuple((int(trim) >> (TRIM_BITS * j)) & (TRIM_CODES - 1) for j in range(SAMPLERS))
        return cls(int(pi_code), int(dtap), int(etap), trims, int(cal))

    def check(self):
        if not 0 <= self.pi_code < PI_CODES:
            raise LaneModelError(f"interpolator code {self.pi_code} outside 0..{PI_CODES - 1}")
        for name in ("dtap", "etap"):
            if not 0 <= getattr(self, name) <= TOP_TAP:
                raise LaneModelError(f"{name} {getattr(self, name)} outside 0..{TOP_TAP}")
        if len(self.trims) != SAMPLERS or not all(0 <= t < TRIM_CODES for t in self.trims):
            raise LaneModelError(f"trims {self.trims} are not eight codes in 0..{TRIM_CODES - 1}")


def reset_codes():
    return Codes(0, 0, 0, (TRIM_MID,) * SAMPLERS, 0)


def trim_step_mv(char):
    """The trim's step on the model's summer input: the characterisation's
    thresholds at its trims when it holds two or more, else TRIM_MV_PER_CODE."""
    c = load(char, spreads=False) if isinstance(char, (str, os.PathLike)) else parse(char, False)
    try:
        step = c.trim_step_mv()
    except CharError:
        return TRIM_MV_PER_CODE
    if not step > 0:
        raise LaneModelError(f"the characterisation's trim step is not positive: {step}")
    return step


def offsets_from_trims(trims, trim_mv_per_code=TRIM_MV_PER_CODE):
    """Sampler offsets (mV) that the eight trims null: the thresholds there, taps off, are zero."""
    codes = list(trims) if isinstance(trims, (list, tuple, np.ndarray)) else None
    if (codes is None or len(codes) != SAMPLERS
            or not all(isinstance(t, (int, np.integer)) and not isinstance(t, (bool, np.bool_))
                       and 0 <= t < TRIM_CODES for t in codes)):
        raise LaneModelError(f"trims must be eight integers in 0..{TRIM_CODES - 1}: {trims!r}")
    if not trim_mv_per_code > 0:
        raise LaneModelError(f"trim_mv_per_code must be positive: {trim_mv_per_code}")
    return (TRIM_MID - np.array(codes, dtype=float)) * float(trim_mv_per_code)


def to_rx(data, edge):
    """The four rx values of a word: rx[2i] data bit 8c + i, rx[2i + 1] edge bit 8c + i."""
    values = []
    for c in range(CK2_CYCLES):
        value = 0
        for i in range(RX_BITS // 2):
            value |= int(data[8 * c + i]) << (2 * i)
            value |= int(edge[8 * c + i]) << (2 * i + 1)
        values.append(value)
    return values


def from_rx(values):
    """Data and edge bits of a word from its four rx values, oldest first."""
    if len(values) != CK2_CYCLES:
        raise LaneModelError(f"a word is {CK2_CYCLES} rx values, not {len(values)}")
    data = np.zeros(WORD_BITS, dtype=np.uint8)
    edge = np.zeros(WORD_BITS, dtype=np.uint8)
    for c, value in enumerate(values):
        for i in range(RX_BITS // 2):
            data[8 * c + i] = (int(value) >> (2 * i)) & 1
            edge[8 * c + i] = (int(value) >> (2 * i + 1)) & 1
    return data, edge


def word_votes(data, edge, next_first=None):
    """Early and late votes of a word; edge 31 votes only when the next word's first bit is given."""
    data = np.asarray(data, dtype=int)
    after = data[1:] if next_first is None else np.append(data[1:], int(next_first))
    before = data[:len(after)]
    qualified = before != after
    early = int(np.count_nonzero(qualified & (np.asarray(edge[:len(after)]) == before)))
    return early, int(np.count_nonzero(qualified)) - early


class LaneModel:
    """The slice at one corner as the logic sees it, one word a step.

    Data are PRBS7 from seed 0x7f, one bit a UI, and the aggressor PRBS7
    from seed 0x35 launched skew_ui later, both repeating every 127 UI, so
    the summer input of sampler j at code c is v[c, j, m] at instant
    m UI + p(j) + aperture + code_time(c), tabulated once.  A sampler's
    threshold is its offset plus the trim's shift from mid-scale plus its
    tap pair's offset, which grows with the tap code.
    """

    def __init__(self, char, skew_ui, seed=1, offsets_mv=None, offset_sigma_mv=OFFSET_SIGMA_MV,
                 trim_mv_per_code=None, noise_mv=None, split_mv=0.0, tap_pair_mv=None,
                 stuck=None, taps_coupled_in_cal=True, latency_words=LATENCY_WORDS):
        self.lane = Lane(load(char, spreads=False) if isinstance(char, (str, os.PathLike)) else parse(char, False))
        c = self.lane.char
        self.char = c
        self.skew_ui = float(skew_ui)
        self.seed = seed

        # sampler parameters
        random = np.random.default_rng([seed, 0])
        if offsets_mv is None:
            offsets_mv = random.normal(0.0, offset_sigma_mv, SAMPLERS)
        self.offsets_mv = _eight(offsets_mv, "offsets_mv")
        self.tap_pair_mv = _eight(np.zeros(SAMPLERS) if tap_pair_mv is None else tap_pair_mv, "tap_pair_mv")
        if trim_mv_per_code is None:
            trim_mv_per_code = trim_step_mv(c)
        if not trim_mv_per_code > 0:
            raise LaneModelError(f"trim_mv_per_code must be positive: {trim_mv_per_code}")
        self.trim_mv_per_code = float(trim_mv_per_code)
        self.noise_mv = float(c.sigma_v if noise_mv is None else noise_mv)
        if self.noise_mv < 0:
            raise LaneModelError(f"noise_mv is negative: {noise_mv}")
        self.split_mv = float(split_mv)
        if stuck not in (None, 0, 1):
            raise LaneModelError(f"stuck must be None, 0 or 1: {stuck!r}")
        self.stuck = stuck
        self.taps_coupled_in_cal = bool(taps_coupled_in_cal)
        if latency_words < 0:
            raise LaneModelError(f"latency_words is negative: {latency_words}")
        self.latency_words = int(latency_words)
        self.noise = np.random.default_rng([seed, 1])

        # patterns
        self.bits = prbs7(PRBS7_PERIOD, DATA_SEED) if stuck is None else np.full(PRBS7_PERIOD, stuck)
        self.aggressor = prbs7(PRBS7_PERIOD, AGGRESSOR_SEED)
        self.table = self._tabulate()
        self.tap_mv = np.asarray(c.tap_mv(np.arange(TAP_CODES)), dtype=float)

        # state
        self.pipeline = deque()
        self.cycle = 0
        self.unwrapped = None
        self.last_data = 0
        self.before_last = 0
        self.applied = None

        # phase drift of the sampling clock against the data, ps: the
        # instants move later by drift_ps_per_word each word
        self.phase_ps = 0.0
        self.drift_ps_per_word = 0.0
        self._drifted = {}

    def _tabulate(self):
        """Summer input of every sampler at every code, one UI apart over a period."""
        lane, c = self.lane, self.char
        P = lane.P
        t = (np.arange(PRBS7_PERIOD)[None, None, :] * lane.UI + P[None, :, None]
             + c.aperture + c.code_time(np.arange(PI_CODES))[:, None, None])
        return lane.summer_input(t, self.bits, self.aggressor, self.skew_ui, periodic=True)

    # thresholds
    def thresholds_mv(self, codes, taps=True):
        """Each sampler's threshold at the summer input: offset, trim, tap pair."""
        trims = np.asarray(codes.trims, dtype=float)
        threshold = self.offsets_mv + self.trim_mv_per_code * (trims - TRIM_MID)
        if taps:
            codes_of = np.array([codes.dtap, codes.etap] * DATA_SAMPLERS, dtype=float)
            threshold = threshold + self.tap_pair_mv * codes_of / TOP_TAP
        return threshold

    # one word
    def step(self, codes):
        """Data and edge bits of the next word, decided on the codes of latency_words steps ago."""
        codes.check()
        if not self.pipeline:
            self.pipeline.extend([codes] * self.latency_words)
        self.pipeline.append(codes)
        applied = self.pipeline.popleft()
        self.applied = applied
        self._rotate(applied.pi_code)
        data, edge = self._decide(applied)
        self.cycle += CYCLES
        self.phase_ps += self.drift_ps_per_word
        return data, edge

    def _row(self, code):
        """Summer inputs of the eight samplers at a code over a period, at the drifted phase."""
        steps = int(round(self.phase_ps / DRIFT_STEP_PS))
        if steps == 0:
            return self.table[code]
        key = (code, steps)
        if key not in self._drifted:
            if len(self._drifted) > 4 * PI_CODES:
                self._drifted.clear()
            lane, c = self.lane, self.char
            t = (np.arange(PRBS7_PERIOD)[None, :] * lane.UI + lane.P[:, None] + c.aperture
                 + c.code_time(code) + steps * DRIFT_STEP_PS)
            self._drifted[key] = lane.summer_input(t, self.bits, self.aggressor, self.skew_ui, periodic=True)
        return self._drifted[key]

    def _rotate(self, code):
        """Follow the interpolator across its wrap: 64 codes move the phases by 2 UI."""
        if self.unwrapped is None:
            self.unwrapped = code
            return
        delta = (code - self.unwrapped + PI_CODES // 2) % PI_CODES - PI_CODES // 2
        self.unwrapped += delta

    def sampling_index(self):
        """Table row of each of the word's eight 4 GHz cycles."""
        turns = self.unwrapped // PI_CODES
        q = self.cycle + np.arange(CYCLES)
        return (4 * q + 2 * turns) % PRBS7_PERIOD

    def inputs(self, codes):
        """Summer inputs of the word's data and edge bits, bit i = 4 * cycle + k."""
        if codes.cal:
            zero = np.zeros(WORD_BITS)
            return zero, zero
        rows = self._row(self.unwrapped % PI_CODES)[:, self.sampling_index()]
        v_data = rows[0::2].T.reshape(-1) + self.split_mv
        v_edge = rows[1::2].T.reshape(-1) + self.split_mv
        return v_data, v_edge

    def _decide(self, codes):
        v_data, v_edge = self.inputs(codes)
        k = np.arange(WORD_BITS) % DATA_SAMPLERS

        # taps, unless calibration is modelled without them
        taps = not (codes.cal and not self.taps_coupled_in_cal)
        threshold = self.thresholds_mv(codes, taps)
        tau, tau_edge = (self.tap_mv[codes.dtap], self.tap_mv[codes.etap]) if taps else (0.0, 0.0)
        noise = self.noise.normal(0.0, self.noise_mv, (2, WORD_BITS)) if self.noise_mv > 0 else np.zeros((2, WORD_BITS))
        x_data = v_data - threshold[2 * k] + noise[0]
        x_edge = v_edge - threshold[2 * k + 1] + noise[1]

        # data, each on the tap of the bit before it
        after_one = self.char.summer(x_data - tau) > 0
        after_zero = self.char.summer(x_data + tau) > 0
        data = np.empty(WORD_BITS, dtype=np.uint8)
        last = self.last_data
        for i in range(WORD_BITS):
            last = int(after_one[i] if last else after_zero[i])
            data[i] = last

        # edges, tap from the data bit 1.5 UI before
        source = np.concatenate([[self.last_data], data[:-1]])
        theta_edge = (2 * source.astype(float) - 1) * tau_edge
        edge = (self.char.summer(x_edge - theta_edge) > 0).astype(np.uint8)
        self.last_data = int(data[-1])
        return data, edge

    def word_rx(self, codes):
        """The next word as the four rx values of its ck2 cycles."""
        data, edge = self.step(codes)
        return to_rx(data, edge), data, edge

    def eye_centres(self, codes):
        """Vertical centre and height of each data sampler's eye at the codes, noise-free, mV.

        The bit a data instant decides is the one whose main cursor lies
        nearest to it; the tap's shift from the bit before is taken out.
        """
        lane, c = self.lane, self.char
        m = np.arange(PRBS7_PERIOD)[:, None]
        t = m * lane.UI + lane.P[0::2][None, :] + c.aperture + c.code_time(codes.pi_code)
        n = np.round((t - lane.t_cursor) / lane.UI).astype(int)
        sent = self.bits[n % PRBS7_PERIOD]
        before = self.bits[(n - 1) % PRBS7_PERIOD]
        v = self.table[codes.pi_code][0::2].T + self.split_mv
        x = v - (2 * before - 1) * self.tap_mv[codes.dtap]
        centres, heights = np.zeros(DATA_SAMPLERS), np.zeros(DATA_SAMPLERS)
        for k in range(DATA_SAMPLERS):
            ones, zeros = x[sent[:, k] == 1, k], x[sent[:, k] == 0, k]
            if len(ones) == 0 or len(zeros) == 0:
                raise LaneModelError(f"data sampler D{k} sees one level only")
            centres[k] = (ones.min() + zeros.max()) / 2
            heights[k] = ones.min() - zeros.max()
        return centres, heights

    def sent(self, first_bit, count):
        """Bits the driver sent, for a check against decided bits."""
        return self.bits[(first_bit + np.arange(count)) % PRBS7_PERIOD]


def _eight(values, name):
    array = np.asarray(values, dtype=float).reshape(-1)
    if array.shape != (SAMPLERS,) or not np.all(np.isfinite(array)):
        raise LaneModelError(f"{name} must be eight finite values: {values!r}")
    return array


def worst_skew(char):
    """The model's worst aggressor phase (UI), as the lane bench runs it."""
    from model.report import evaluate
    lane = Lane(load(char, spreads=False) if isinstance(char, (str, os.PathLike)) else parse(char, False))
    worst, _ = evaluate(lane)
    return worst.skew_ui, worst.tap, worst.code


def prbs_alignment(data, bits=None):
    """Offsets s with data[n] == bits[(n + s) mod 127] for every n (none: an error somewhere)."""
    bits = prbs7(PRBS7_PERIOD, DATA_SEED) if bits is None else bits
    data = np.asarray(data, dtype=int)
    n = np.arange(len(data))
    return [s for s in range(PRBS7_PERIOD) if np.array_equal(data, bits[(n + s) % PRBS7_PERIOD])]


def errors_at_best_alignment(data, bits=None):
    """Errored bits against the sent PRBS7 at the alignment with the fewest."""
    bits = prbs7(PRBS7_PERIOD, DATA_SEED) if bits is None else bits
    data = np.asarray(data, dtype=int)
    n = np.arange(len(data))
    return min(int(np.count_nonzero(data != bits[(n + s) % PRBS7_PERIOD])) for s in range(PRBS7_PERIOD))


def normal_tail(x):
    """P(Z > x) for a standard normal Z."""
    return 0.5 * math.erfc(x / math.sqrt(2))
