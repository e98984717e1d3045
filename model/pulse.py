"""Pulses through the sampling aperture"""

import math

import numpy as np

FWHM_PER_SIGMA = 2 * math.sqrt(2 * math.log(2))
KERNEL_SIGMAS = 4
PEAK_SHARE = 0.02


def aperture_weights(window_ps, dt_ps):
    """Gaussian impulse sensitivity of the given FWHM on the pulse's time step."""
    sigma = window_ps / FWHM_PER_SIGMA
    if sigma < dt_ps / 2:
        return np.ones(1)
    half = int(math.ceil(KERNEL_SIGMAS * sigma / dt_ps))
    tau = np.arange(-half, half + 1) * dt_ps
    w = np.exp(-tau ** 2 / (2 * sigma ** 2))
    return w / w.sum()


class Pulse:
    """A sampled pulse p(t), zero outside its samples, seen through the aperture."""

    def __init__(self, t0_ps, dt_ps, values_mv, window_ps=0.0):
        w = aperture_weights(window_ps, dt_ps)
        self.t0 = t0_ps
        self.dt = dt_ps
        self.values = np.convolve(np.asarray(values_mv, dtype=float), w, mode="same")
        self.times = t0_ps + dt_ps * np.arange(len(self.values))
        self.end = self.times[-1]

    def __call__(self, t_ps):
        return np.interp(t_ps, self.times, self.values, left=0.0, right=0.0)

    @property
    def peak(self):
        """Time of the main cursor: the vertex of a parabola through the samples
        within 2 % of the largest, so that a flat top gives its middle."""
        i = int(np.argmax(self.values))
        top = self.values[i]
        first, last = i, i
        while first > 0 and self.values[first - 1] >= (1 - PEAK_SHARE) * top:
            first -= 1
        while last < len(self.values) - 1 and self.values[last + 1] >= (1 - PEAK_SHARE) * top:
            last += 1
        if last - first < 2:
            return float(self.times[i])
        t = self.times[first:last + 1]
        v = self.values[first:last + 1]
        if np.ptp(v) <= 1e-9 * abs(top):
            return float(t.mean())
        a, b, _ = np.polyfit(t - t.mean(), v, 2)
        if a >= 0:
            return float(t.mean())
        return float(np.clip(t.mean() - b / (2 * a), t[0], t[-1]))

    def area(self):
        return self.values.sum() * self.dt
