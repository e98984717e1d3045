"""Bit-level lane"""

import math
from dataclasses import dataclass

import numpy as np

from .char import DATA_SAMPLERS, parse
from .pulse import Pulse

PRBS7_PERIOD = 127
DATA_SEED = 0x7F         # lane bench: data PRBS7 seed
AGGRESSOR_SEED = 0x35    # lane bench: aggressor PRBS7 seed
PERIODS = 5              # periodic runs: one period to settle, four so every sampler sees every bit
SETTLE_PERIODS = 1


class ModelError(RuntimeError):
    """The model cannot give the figure asked for."""


def prbs7(count, seed):
    """PRBS7 (x^7 + x^6 + 1), the generator of the lane bench."""
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=int)


@dataclass
class LaneRun:
    data: np.ndarray         # data decisions, one a bit
    edges: np.ndarray        # edge decisions, edge k between data k and k + 1
    summer_mv: np.ndarray    # op - on of the data sampler at the regeneration instant
    edge_summer_mv: np.ndarray
    input_mv: np.ndarray     # summer input (gin - gref) at the data instant
    sampler: np.ndarray      # data sampler k (D0..D3) that decided each bit
    instant_ps: np.ndarray   # data sampling instant of each bit
    votes: np.ndarray        # +1 early, -1 late, 0 unqualified, one an edge


def qualified_votes(d, e):
    """Bang-bang votes: +1 early (edge sample equals the bit before it), -1 late.

    A vote counts only where the neighbouring data decisions differ.  An early
    vote asks for a later sampling instant, which is a higher interpolator code.
    """
    before, after = d[..., :-1], d[..., 1:]
    vote = np.where(e[..., :before.shape[-1]] == before, 1, -1)
    return np.where(before != after, vote, 0)


def mean_vote(votes):
    count = np.count_nonzero(votes, axis=-1)
    if np.any(count == 0):
        raise ModelError("no qualified votes: the data decisions hold no transition")
    return votes.sum(axis=-1) / count


class Lane:
    """The lane at one corner: pulses, summer and clock path from the characterisation."""

    def __init__(self, char):
        # a lane runs on codes alone: the clock spreads matter only to the margins
        self.char = parse(char, spreads=False)
        c = self.char
        self.UI = c.UI
        self.h = Pulse(c.t0, c.dt, c.h, c.window)
        self.g = Pulse(c.t0, c.dt, c.g, c.window)
        self.t_cursor = self.h.peak
        self.P = c.phase_offsets()

    # summer input
    def summer_input(self, t, b, a=None, skew_ui=0.0, periodic=False):
        """v(t) = zero_level + sum_j b_j h(t - j UI) + sum_j a_j g(t - j UI - skew UI)."""
        t = np.asarray(t, dtype=float)
        v = self.char.zero_level + self._superpose(self.h, t, b, 0.0, periodic)
        if a is not None:
            v = v + self._superpose(self.g, t, a, skew_ui * self.UI, periodic)
        return v

    def _superpose(self, p, t, bits, delay, periodic):
        UI = self.UI
        bits = np.asarray(bits, dtype=float)
        N = len(bits)
        span = int(math.ceil((p.end - p.t0) / UI)) + 2
        j_last = np.floor((t - delay - p.t0) / UI).astype(int)
        j = j_last[..., None] - np.arange(span)
        values = p(t[..., None] - delay - j * UI)
        if periodic:
            weights = bits[j % N]
        else:
            weights = np.where((j >= 0) & (j < N), bits[np.clip(j, 0, N - 1)], 0.0)
        return (weights * values).sum(axis=-1)

    def periodic_table(self, b, a=None, skew_ui=0.0, points_per_ui=1250):
        """The periodic summer input on a grid of UI / points_per_ui over one pattern period.

        Each bit's pulse is the same samples shifted by a whole number of grid
        steps, so the table is a sum of shifted copies.
        """
        if a is not None and len(a) != len(b):
            raise ModelError("periodic victim and aggressor patterns must have one length")
        delta = self.UI / points_per_ui
        period_points = len(b) * points_per_ui
        table = np.full(period_points, self.char.zero_level)
        pulses = [(self.h, b, 0.0)] + ([] if a is None else [(self.g, a, skew_ui * self.UI)])
        for p, bits, delay in pulses:
            n = np.arange(math.ceil((p.t0 + delay) / delta), math.floor((p.end + delay) / delta) + 1)
            base = np.zeros(period_points)
            np.add.at(base, n % period_points, p(n * delta - delay))
            for j, bit in enumerate(np.asarray(bits, dtype=float)):
                if bit:
                    table += bit * np.roll(base, j * points_per_ui)
        return delta * np.arange(period_points), table

    # sampling instants
    def data_instants(self, p0, m):
        """Instant and sampler of the data sampler deciding bit m, for each p0 time.

        Dk samples at p(2k) + aperture; bit m is the one whose main cursor
        (victim pulse peak) lies nearest to that instant.
        """
        UI = self.UI
        p0 = np.atleast_1d(np.asarray(p0, dtype=float))[:, None, None]
        target = (self.t_cursor + np.asarray(m) * UI)[None, :, None]
        base = p0 + self.P[0::2][None, None, :] + self.char.aperture
        n = np.round((target - base) / (4 * UI))
        t = base + n * 4 * UI
        k = np.argmin(np.abs(t - target), axis=-1)
        t_D = np.take_along_axis(t, k[..., None], axis=-1)[..., 0]
        return t_D, k

    def sampler_offsets(self, p0):
        """Offset s of each data sampler from the main cursor of the bit it decides."""
        UI = self.UI
        t = p0 + self.P[0::2] + self.char.aperture - self.t_cursor
        return t - np.round(t / UI) * UI

    def edge_instants(self, t_D, k):
        """Ek samples at p(2k + 1) + aperture, one spacing after Dk."""
        return t_D + self.char.spacing[0::2][k]

    # inputs and decisions
    def instants(self, p0, count):
        """Data and edge instants and data samplers for bits 0..count-1, one row a p0."""
        t_D, k = self.data_instants(p0, np.arange(count))
        return t_D, self.edge_instants(t_D, k), k

    def inputs(self, p0, b, a=None, skew_ui=0.0, periodic=False, count=None):
        """Summer inputs at the data and edge instants for bits 0..count-1."""
        count = len(b) if count is None else count
        t_D, t_E, k = self.instants(p0, count)
        v_D = self.summer_input(t_D, b, a, skew_ui, periodic)
        v_E = self.summer_input(t_E, b, a, skew_ui, periodic)
        return v_D, v_E, k, t_D

    def decide(self, v_D, v_E, tap, edge_tap, previous=0, samplers=None, trims=None, shifts=None):
        """DFE decisions: the threshold moves by +tap_mv after a one, -tap_mv after a zero.

        Edge m (between data m and m + 1) takes its tap from data m - 1, the
        data latch 1.5 UI before it.  shifts, one a data sampler (mV), move
        each data sampler's threshold off the null that calibration left.
        """
        tau = float(self.char.tap_mv(tap))
        tau_edge = float(self.char.tap_mv(edge_tap))
        x_zero = self.char.summer_zero
        P, M = v_D.shape
        if shifts is not None:
            if samplers is None or len(shifts) != DATA_SAMPLERS:
                raise ModelError("threshold shifts need the data samplers and one shift for each")
            v_D = v_D - np.asarray(shifts, dtype=float)[np.broadcast_to(samplers, v_D.shape)]
        d = np.zeros((P, M), dtype=int)
        theta = np.zeros((P, M))
        last = np.full(P, previous, dtype=int)
        for m in range(M):
            theta[:, m] = (2 * last - 1) * tau
            last = (v_D[:, m] - theta[:, m] > x_zero).astype(int)
            d[:, m] = last
        before = np.concatenate([np.full((P, 1), previous, dtype=int), d[:, :-1]], axis=1)
        theta_edge = (2 * before - 1) * tau_edge
        y = self.summer_output(v_D, theta, tap, before, samplers, trims)
        y_edge = self.char.summer(v_E - theta_edge)
        return d, y, (v_E - theta_edge > x_zero).astype(int), y_edge

    def summer_output(self, v, theta, tap, before, samplers=None, trims=None):
        """op - on of a data sampler at the regeneration instant.

        With transfers measured at tap codes after a one and after a zero, the
        tap's share of the output is read from them at the input v and
        interpolated in the tap table between the measured codes (code 0
        carries none).  Data sampler Dk's transfers are those at trims[k]
        (32 when none are given), interpolated between the measured trims,
        each with its own offset removed as calibration leaves it.  Without
        the tables the tap is a threshold shift theta on the code-0
        transfer, which holds near the threshold only: the tap pair's
        charge and the trim's also move saturated outputs.
        """
        c = self.char
        if c.previous is None:
            return c.summer(v - theta)
        table = c.previous
        trims = np.full(DATA_SAMPLERS, 32) if trims is None else np.asarray(trims, dtype=float)
        if len(trims) != DATA_SAMPLERS:
            raise ModelError(f"{len(trims)} trims given, one for each of the {DATA_SAMPLERS} data samplers")
        samplers = np.zeros(np.shape(v), dtype=int) if samplers is None else np.broadcast_to(samplers, np.shape(v))
        codes = np.concatenate([[0], table["codes"]])
        weights = c.tap_mv(codes)
        weight = float(c.tap_mv(tap))
        upper = int(np.clip(np.searchsorted(weights, weight), 1, len(codes) - 1))
        share = float(np.clip((weight - weights[upper - 1]) / (weights[upper] - weights[upper - 1]), 0, 1))
        y = np.empty(np.shape(v))
        for k in range(DATA_SAMPLERS):
            mine = samplers == k
            if not np.any(mine):
                continue
            x = v[mine]
            out, one, zero = (self._at_trim(table[name], trims[k]) for name in ("out", "one", "zero"))
            base = np.interp(x, c.summer_in, out)
            parts = []
            for rows in (one, zero):
                # the tap's share of the output at each measured code, none at code 0
                shares = [np.zeros_like(x)] + [np.interp(x, c.summer_in, row) - base for row in rows]
                parts.append((1 - share) * shares[upper - 1] + share * shares[upper])
            y[mine] = base + np.where(before[mine] == 1, parts[0], parts[1])
        return y

    def _at_trim(self, rows, trim):
        """A table's transfers at a trim code, linear between the measured trims."""
        trims = self.char.previous["trims"]
        if len(trims) == 1:
            return rows[0]
        upper = int(np.clip(np.searchsorted(trims, trim), 1, len(trims) - 1))
        share = (trim - trims[upper - 1]) / (trims[upper] - trims[upper - 1])
        return (1 - share) * rows[upper - 1] + share * rows[upper]

    def _batch(self, p0, b, a, skew_ui, tap, edge_tap, periodic, count, trims=None, shifts=None):
        v_D, v_E, k, t_D = self.inputs(p0, b, a, skew_ui, periodic, count)
        previous = int(b[-1]) if periodic else 0
        d, y, e, y_edge = self.decide(v_D, v_E, tap, edge_tap, previous, k, trims, shifts)
        return LaneRun(data=d, edges=e[:, :-1], summer_mv=y, edge_summer_mv=y_edge[:, :-1],
                       input_mv=v_D, sampler=k, instant_ps=t_D, votes=qualified_votes(d, e))

    # interface of the lane bench and the RTL bench
    def run(self, code, data_bits, tap=0, edge_tap=0, agg_bits=None, skew_ui=0.0):
        """Decisions for data_bits launched at k UI (bits before them are zeros)."""
        b = np.asarray(data_bits, dtype=int)
        if len(b) < 2:
            raise ModelError("a lane run needs at least two bits")
        a = None if agg_bits is None else _aggressor(agg_bits, len(b))
        out = self._batch(self.char.code_time(code), b, a, skew_ui, tap, edge_tap, False, len(b))
        return LaneRun(*(getattr(out, name)[0] for name in LaneRun.__dataclass_fields__))

    def votes(self, code, data_bits, tap=0, edge_tap=0, agg_bits=None, skew_ui=0.0, first=0, last=None):
        """Mean qualified vote (+1 early, -1 late) over edges first..last-1 of a run."""
        out = self.run(code, data_bits, tap, edge_tap, agg_bits, skew_ui)
        return float(mean_vote(out.votes[first:last]))

    def vote_slope(self, tap, edge_tap=0, skew_ui=0.0):
        """d(mean vote)/d(time) per ps at the bang-bang lock point on PRBS7, and the lock."""
        from .cdr import Trainer
        trainer = Trainer(self, skew_ui)
        lock = trainer.lock(tap, edge_tap)
        return trainer.vote_slope(lock, tap, edge_tap), lock

    # periodic patterns (PRBS7 in steady state)
    def periodic(self, p0, tap, edge_tap=0, skew_ui=0.0, b=None, a=None, trims=None, shifts=None):
        """A repeated pattern; the run after its settling period."""
        b = prbs7(PRBS7_PERIOD, DATA_SEED) if b is None else np.asarray(b, dtype=int)
        N = len(b)
        out = self._batch(p0, b, a, skew_ui, tap, edge_tap, True, PERIODS * N, trims, shifts)
        keep = slice(SETTLE_PERIODS * N, None)
        return LaneRun(data=out.data[:, keep], edges=out.edges[:, keep], summer_mv=out.summer_mv[:, keep],
                       edge_summer_mv=out.edge_summer_mv[:, keep], input_mv=out.input_mv[:, keep],
                       sampler=out.sampler[:, keep], instant_ps=out.instant_ps[:, keep],
                       votes=out.votes[:, keep])

    def eye(self, code, tap, edge_tap=0, skew_ui=0.0, b=None, a=None, trims=None, shifts=None):
        """Eye at the summer output, the lowest one less the highest zero (sent
        bits) over the four data samplers as the lane checker takes it, and
        each data sampler's own; shifts move the data samplers' thresholds."""
        b = prbs7(PRBS7_PERIOD, DATA_SEED) if b is None else np.asarray(b, dtype=int)
        out = self.periodic(self.char.code_time([code]), tap, edge_tap, skew_ui, b, a, trims, shifts)
        N = len(b)
        sent = b[(SETTLE_PERIODS * N + np.arange(out.data.shape[1])) % N]
        eyes = []
        for k in range(DATA_SAMPLERS):
            mine = out.sampler[0] == k
            ones = out.summer_mv[0][mine & (sent == 1)]
            zeros = out.summer_mv[0][mine & (sent == 0)]
            if len(ones) == 0 or len(zeros) == 0:
                raise ModelError(f"data sampler D{k} saw one level only")
            eyes.append(ones.min() - zeros.max())
        ones = out.summer_mv[0][sent == 1]
        zeros = out.summer_mv[0][sent == 0]
        return ones.min() - zeros.max(), eyes


def aggressor_prbs7(count):
    return prbs7(count, AGGRESSOR_SEED)


def _aggressor(bits, count):
    a = np.asarray(bits, dtype=int)
    if len(a) < count:
        a = np.concatenate([a, np.zeros(count - len(a), dtype=int)])
    return a
