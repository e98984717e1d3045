"""Peak distortion, eye and bathtub"""

import math

import numpy as np
from scipy.special import ndtr, ndtri

BER_TARGET = 1e-12      # specification: timing margin at an estimated 1e-12
RJ_PS_RMS = 0.3         # specification: random jitter
OFFSET_MV = 12.0        # specification: residual offset after trim
STEP_PS = 0.02          # bathtub time step
RJ_SIGMAS = 9           # jitter kernel half-width: Q(9) = 1e-19 keeps its truncation below the target
CLOSED = None


def Q(x):
    """Gaussian tail probability."""
    return ndtr(-np.asarray(x))


def Q_inverse(p):
    return float(-ndtri(p))


def cursor_matrix(p, t, UI):
    """p(t + j UI) for every j where the pulse is non-zero; returns (j, matrix)."""
    t = np.atleast_1d(t)
    j = np.arange(math.floor((p.t0 - t.max()) / UI) - 1, math.ceil((p.end - t.min()) / UI) + 2)
    return j, p(t[:, None] + j[None, :] * UI)


class PeakDistortion:
    """Worst-case inner eye at the summer input against the sampling offset s.

    s is measured from the victim pulse's main cursor; bit m is sampled at
    t_cursor + m UI + s.  Cursor j is the pulse of bit m - j at that instant:
    h_j(s) = h(t_cursor + s + j UI), and for the aggressor, launched skew UI
    later, g_j(s) = g(t_cursor + s - skew UI + j UI).  With the DFE tap tau
    the first post-cursor leaves h_1 - tau after a one and +tau after a zero.
    The levels are the summer input less the sampler's calibrated threshold
    (zero: vref), for the worst pattern of victim and aggressor bits:

        U(s) = zero_level + h_0 + sum_{j != 0,1} min(0, h_j) + min(h_1 - tau, tau) + sum_j min(0, g_j)
        L(s) = zero_level +       sum_{j != 0,1} max(0, h_j) + max(h_1 - tau, tau) + sum_j max(0, g_j)
    """

    def __init__(self, lane, tap, skew_ui, s=None):
        UI = lane.UI
        self.lane = lane
        self.tap = tap
        self.skew_ui = skew_ui
        self.s = np.arange(-UI, UI + STEP_PS / 2, STEP_PS) if s is None else np.atleast_1d(s)
        t = lane.t_cursor + self.s
        tau = float(lane.char.tap_mv(tap))
        j, H = cursor_matrix(lane.h, t, UI)
        h0 = H[:, j == 0][:, 0]
        h1 = H[:, j == 1][:, 0]
        others = H[:, (j != 0) & (j != 1)]
        _, G = cursor_matrix(lane.g, t - skew_ui * UI, UI)
        zero = lane.char.zero_level
        self.U = (zero + h0 + np.minimum(others, 0).sum(1) + np.minimum(h1 - tau, tau)
                  + np.minimum(G, 0).sum(1))
        self.L = (zero + np.maximum(others, 0).sum(1) + np.maximum(h1 - tau, tau)
                  + np.maximum(G, 0).sum(1))

    def eye_input(self):
        return self.U - self.L

    def eye_output(self):
        summer = self.lane.char.summer
        return summer(self.U) - summer(self.L)

    def bathtub(self, sigma_v, offset_mv=OFFSET_MV, sigma_t=RJ_PS_RMS):
        return Bathtub(self.s, self.U, self.L, sigma_v, offset_mv, sigma_t)


class Bathtub:
    """Estimated error rate against the sampling offset s.

    Ones and zeros are equally likely and each sits at its worst-case level
    (U or L), so the rate is an upper estimate.  The sampler's threshold is
    off by the residual offset V at its worse sign; the summer input carries
    Gaussian noise sigma_v, and the sampling instant Gaussian jitter sigma_t:

        BER_v(s) = max over V = +-offset of  Q((U - V) / sigma_v) / 2 + Q((V - L) / sigma_v) / 2
        BER(s)   = integral of BER_v(s + x) N(x; 0, sigma_t) dx
    """

    def __init__(self, s, U, L, sigma_v, offset_mv, sigma_t):
        self.s = s
        self.sigma_v, self.offset_mv, self.sigma_t = sigma_v, offset_mv, sigma_t
        rates = [0.5 * Q((U - V) / sigma_v) + 0.5 * Q((V - L) / sigma_v)
                 for V in (offset_mv, -offset_mv)]
        ber = np.maximum(*rates)
        if sigma_t > 0:
            step = s[1] - s[0]
            half = int(math.ceil(RJ_SIGMAS * sigma_t / step))
            x = np.arange(-half, half + 1) * step
            w = np.exp(-x ** 2 / (2 * sigma_t ** 2))
            ber = np.convolve(np.pad(ber, half, mode="edge"), w / w.sum(), mode="valid")
        self.ber = np.clip(ber, 1e-300, 1.0)

    def edges(self, s_point, target=BER_TARGET):
        """The 1e-12 edges (left, right) of the open interval at or nearest s_point."""
        s, log_ber = self.s, np.log10(self.ber)
        open_ = self.ber <= target
        if not open_.any():
            return CLOSED
        i = int(np.argmin(np.abs(s - s_point)))
        if not open_[i]:
            candidates = np.nonzero(open_)[0]
            i = int(candidates[np.argmin(np.abs(s[candidates] - s_point))])
        left = i
        while left > 0 and open_[left - 1]:
            left -= 1
        right = i
        while right < len(s) - 1 and open_[right + 1]:
            right += 1
        log_target = math.log10(target)

        def crossing(closed, inside):
            if closed < 0 or closed >= len(s):
                return s[inside]
            f = (log_ber[closed] - log_target) / (log_ber[closed] - log_ber[inside])
            return s[closed] + f * (s[inside] - s[closed])

        return crossing(left - 1, left), crossing(right + 1, right)

    def margins(self, s_point, target=BER_TARGET):
        """(left, right) distances from s_point to the 1e-12 edges; (-UI/2, -UI/2) when closed."""
        found = self.edges(s_point, target)
        if found is CLOSED:
            half = (self.s[-1] - self.s[0]) / 4
            return -half, -half
        left, right = found
        return s_point - left, right - s_point
