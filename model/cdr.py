"""Bang-bang lock and DFE tap search"""

from dataclasses import dataclass

import numpy as np

from .char import PI_CODES, TAP_CODES
from .lane import AGGRESSOR_SEED, DATA_SEED, PERIODS, PRBS7_PERIOD, SETTLE_PERIODS, ModelError, \
    mean_vote, prbs7, qualified_votes
from .pda import PeakDistortion

CODE_GUARD = 16          # codes searched beyond each end, so a crossing at the wrap is seen
TABLE_POINTS_PER_UI = 1250   # 0.05 ps at 16 Gb/s
REFINE_POINTS = 7        # lock point: votes at seven instants a round
REFINE_ROUNDS = 3
SLOPE_STEP_PS = 0.1
SLOPE_SPAN_UI = 0.25     # vote curve either side of the lock point for its slope
SLOPE_VOTE = 0.5         # slope taken between the votes +0.5 and -0.5


@dataclass
class Lock:
    code: int            # interpolator code nearest to the balance
    lock_ps: float       # p0 time where the mean qualified vote balances
    votes: np.ndarray    # mean qualified vote at codes 0..63


class Trainer:
    """The receiver's own training at one aggressor phase, on PRBS7 in steady state.

    The data are PRBS7 from seed 0x7f launched at k UI and the aggressor
    PRBS7 from seed 0x35 at (k + skew) UI, as in the lane bench.
    """

    def __init__(self, lane, skew_ui, b=None, a=None):
        self.lane = lane
        self.skew_ui = skew_ui
        self.b = prbs7(PRBS7_PERIOD, DATA_SEED) if b is None else np.asarray(b, dtype=int)
        self.a = prbs7(PRBS7_PERIOD, AGGRESSOR_SEED) if a is None else np.asarray(a, dtype=int)
        self.period = len(self.b) * lane.UI
        grid, table = lane.periodic_table(self.b, self.a, skew_ui, TABLE_POINTS_PER_UI)
        self.grid = np.append(grid, self.period)
        self.table = np.append(table, table[0])
        self.codes = np.arange(-CODE_GUARD, PI_CODES + CODE_GUARD)
        self.times = lane.char.code_time(self.codes)
        self._inputs = self._at(self.times)

    def summer_input(self, t):
        """The periodic summer input from its table (exact between the pulse's breakpoints)."""
        return np.interp(np.mod(t, self.period), self.grid, self.table)

    def _at(self, p0):
        t_D, t_E, k = self.lane.instants(p0, PERIODS * len(self.b))
        return self.summer_input(t_D), self.summer_input(t_E), k, t_D

    def _votes(self, inputs, tap, edge_tap):
        v_D, v_E, _, _ = inputs
        d, _, e, _ = self.lane.decide(v_D, v_E, tap, edge_tap, previous=int(self.b[-1]))
        keep = slice(SETTLE_PERIODS * len(self.b), None)
        return mean_vote(qualified_votes(d[:, keep], e[:, keep]))

    def votes_at_times(self, p0, tap, edge_tap=0):
        """Mean qualified vote for p0 anywhere in time, not only at the codes."""
        return self._votes(self._at(np.atleast_1d(p0)), tap, edge_tap)

    def lock(self, tap, edge_tap=0):
        """Where the bang-bang loop settles: the mean vote falls through zero.

        The vote is +1 early, -1 late, so a stable point has positive votes
        before it and negative after.  Of the stable points in one rotation
        (two, a UI apart), the one nearest mid-range is taken.
        """
        V = self._votes(self._inputs, tap, edge_tap)
        candidates = []
        for i in range(len(V) - 1):
            if V[i] <= 0:
                continue
            j = i + 1
            while j < len(V) and V[j] == 0:
                j += 1
            if j < len(V) and V[j] < 0:
                middle = (self.codes[i] + self.codes[j]) / 2
                candidates.append((abs(middle - (PI_CODES - 1) / 2), i, j))
        if not candidates:
            raise ModelError(f"the edge votes never balance (tap {tap}, skew {self.skew_ui} UI)")
        _, i, j = min(candidates)
        lock_ps = self._refine(self.times[i], self.times[j], tap, edge_tap)
        nearest = min(range(i, j + 1), key=lambda n: abs(self.times[n] - lock_ps))
        turns, code = divmod(int(self.codes[nearest]), PI_CODES)
        inside = (self.codes >= 0) & (self.codes < PI_CODES)
        return Lock(code=code, lock_ps=float(lock_ps - turns * 2 * self.lane.UI), votes=V[inside])

    def _refine(self, t_early, t_late, tap, edge_tap):
        """Narrow the bracket (last positive vote, first negative vote) by grids of seven."""
        for _ in range(REFINE_ROUNDS):
            T = np.linspace(t_early, t_late, REFINE_POINTS + 2)
            V = np.concatenate([[1.0], self.votes_at_times(T[1:-1], tap, edge_tap), [-1.0]])
            first_negative = int(np.nonzero(V < 0)[0][0])
            last_positive = int(np.nonzero(V[:first_negative] > 0)[0][-1])
            t_early, t_late = T[last_positive], T[first_negative]
        return 0.5 * (t_early + t_late)

    def vote_slope(self, lock, tap, edge_tap=0):
        """d(mean vote)/d(time) at the lock point, per ps (negative: votes fall late).

        The noise-free vote is a staircase, so the slope is the secant between
        the last +0.5 before the lock point and the first -0.5 after it.
        """
        span = SLOPE_SPAN_UI * self.lane.UI
        T = np.arange(lock.lock_ps - span, lock.lock_ps + span + SLOPE_STEP_PS / 2, SLOPE_STEP_PS)
        V = self.votes_at_times(T, tap, edge_tap)
        before = np.nonzero((T < lock.lock_ps) & (V >= SLOPE_VOTE))[0]
        after = np.nonzero((T > lock.lock_ps) & (V <= -SLOPE_VOTE))[0]
        a = before[-1] if len(before) else 0
        b = after[0] if len(after) else len(T) - 1
        return float((V[b] - V[a]) / (T[b] - T[a]))


@dataclass
class TapChoice:
    tap: int
    lock: Lock
    width_ps: float          # 1e-12 timing eye at the lock point
    widths_ps: np.ndarray    # at every tap code


def timing_width(lane, peak, sigma_v, code):
    """The narrowest 1e-12 timing eye over the four data samplers at a code."""
    tub = peak.bathtub(sigma_v)
    widths = [sum(tub.margins(s)) for s in lane.sampler_offsets(lane.char.code_time(code))]
    return min(widths)


def tap_search(trainer, sigma_v, edge_tap=0):
    """The tap code with the widest timing eye at its own lock point (ties: the lower code)."""
    lane = trainer.lane
    widths, locks = [], []
    for tap in range(TAP_CODES):
        lock = trainer.lock(tap, edge_tap)
        peak = PeakDistortion(lane, tap, trainer.skew_ui)
        widths.append(timing_width(lane, peak, sigma_v, lock.code))
        locks.append(lock)
    widths = np.array(widths)
    best = int(np.argmax(widths))
    return TapChoice(tap=best, lock=locks[best], width_ps=float(widths[best]), widths_ps=widths)
