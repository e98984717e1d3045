"""Timing budget and margins"""

from dataclasses import dataclass

import numpy as np

from .pda import BER_TARGET, OFFSET_MV, RJ_PS_RMS, Q_inverse

Q_TARGET = Q_inverse(BER_TARGET)   # 7.03 at 1e-12
QUIET_MV = 1e-6                    # noise that leaves the worst-case levels as they are
DUTY_NOMINAL_PCT = 50.0
LOCK_ALLOWANCE_PS = 2.5            # project row lock_offset: the lane's lock point within 2.5 ps of the model's


@dataclass
class Budget:
    """Each term in ps per side."""
    rj_ps: float         # in the bathtub: jitter alone on the noise-free eye
    noise_ps: float      # in the bathtub: voltage noise alone, through the eye's slope
    offset_ps: float     # in volts before the timing eye is read: residual offset alone
    dither_ps: float     # margins read at the lock code -1 and +1 through code_ps
    phase_ps: float      # deducted: worst data-phase error over the mismatch seeds (or given spacings)
    duty_ps: float       # printed: worst converter duty error, already inside phase_ps (NaN: no seeds)
    lock_ps: float       # deducted each side: the lock allowance; or a measured lock offset, signed


@dataclass
class Margins:
    left_ui: float
    right_ui: float
    width_ps: float      # 1e-12 timing eye at the lock code, before deductions
    budget: Budget


def phase_error_ps(char, spacings=None):
    """Worst data-phase error over the seeds, read against the mean edge phase.

    For each seed, d_j is the shift of p(j) - p(0) from the mismatch-free
    clock; the bang-bang loop removes the common shift of the edge phases,
    so the data phases are measured from their mean: max |d_2k - mean(d_odd)|.
    spacings, when given, are rows measured elsewhere (a lane's own phases).
    """
    nominal = char.phase_offsets()
    worst = 0.0
    for spacing in (char.spacing_seeds if spacings is None else np.atleast_2d(spacings)):
        d = char.phase_offsets(spacing) - nominal
        worst = max(worst, float(np.max(np.abs(d[0::2] - d[1::2].mean()))))
    return worst


def duty_error_ps(char):
    """Worst |duty - 50 %| of the 8 GHz period (2 UI) over the seeds, I and Q."""
    if len(char.duty_seeds) == 0:
        return float("nan")
    return float(np.max(np.abs(char.duty_seeds - DUTY_NOMINAL_PCT)) / 100 * 2 * char.UI)


def dither_ps(char, code):
    """The larger code step either side of the lock code, from the code-to-time table."""
    t = char.code_time([code - 1, code, code + 1])
    return float(max(t[1] - t[0], t[2] - t[1]))


def _edges(peak, s_point, sigma_v, offset_mv, sigma_t):
    found = peak.bathtub(sigma_v, offset_mv, sigma_t).edges(s_point)
    return (np.nan, np.nan) if found is None else found


def term_alone(peak, s_point, sigma_v=QUIET_MV, offset_mv=0.0, sigma_t=0.0):
    """How far one term alone moves the worst side's 1e-12 edge of the noise-free eye.

    A term that closes the eye by itself takes the wider side whole; with the
    noise-free eye already closed the term is undefined (NaN).
    """
    left0, right0 = _edges(peak, s_point, QUIET_MV, 0.0, 0.0)
    left, right = _edges(peak, s_point, sigma_v, offset_mv, sigma_t)
    if np.isnan(left) and not np.isnan(left0):
        return float(max(s_point - left0, right0 - s_point))
    return float(max(left - left0, right0 - right))


def margins(lane, peak, code, sigma_v, spacings=None, lock_offset_ps=None):
    """Margins each side at the lock code +-1 (worst of the two), clock spreads deducted.

    By default the data-phase error over the mismatch seeds and the lock
    allowance come off each side.  A lane that measured its own phase
    spacings and lock offset gives them instead: its phase error comes off
    each side, and its lock offset (positive: the lane samples later than
    the model) moves room from the right side to the left.
    """
    char = lane.char
    if spacings is None and not char.spreads:
        raise ValueError("no clock spreads: margins need the mismatch seeds or measured spacings")
    tub = peak.bathtub(sigma_v)
    left, right = [], []
    for c in (code - 1, code + 1):
        for s in lane.sampler_offsets(char.code_time(c)):
            m_left, m_right = tub.margins(s)
            left.append(m_left)
            right.append(m_right)
    width = min(sum(tub.margins(s)) for s in lane.sampler_offsets(char.code_time(code)))
    s_lock = float(np.mean(lane.sampler_offsets(char.code_time(code))))
    budget = Budget(
        rj_ps=term_alone(peak, s_lock, sigma_t=RJ_PS_RMS),
        noise_ps=term_alone(peak, s_lock, sigma_v=sigma_v),
        offset_ps=term_alone(peak, s_lock, offset_mv=OFFSET_MV),
        dither_ps=dither_ps(char, code),
        phase_ps=phase_error_ps(char, spacings),
        duty_ps=duty_error_ps(char),
        lock_ps=LOCK_ALLOWANCE_PS if lock_offset_ps is None else float(lock_offset_ps))
    # The seed spacings are measured through the converters, so a converter's duty
    # error is already one of the data-phase errors: deduct it once, through phase_ps.
    if lock_offset_ps is None:
        left_ps = min(left) - budget.phase_ps - budget.lock_ps
        right_ps = min(right) - budget.phase_ps - budget.lock_ps
    else:
        left_ps = min(left) - budget.phase_ps + budget.lock_ps
        right_ps = min(right) - budget.phase_ps - budget.lock_ps
    return Margins(left_ui=left_ps / lane.UI, right_ui=right_ps / lane.UI, width_ps=width, budget=budget)
