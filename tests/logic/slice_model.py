"""Synthetic slice for the logic's own tests: samplers with known offsets and an eye in codes"""

import math
import random

from prbs7 import prbs7

WORD = 32
DELAY_WORDS = 2      # codes and trims reach the words two word clocks later, as in the lane model


class SyntheticSlice:
    """Decides 32 data and 32 edge bits a word from the logic's outputs.

    Calibration (cal = 1): sampler j decides one when its trim is below
    flips[j] (plus Gaussian noise of cal_noise codes).  Data: PRBS7; a data
    bit is wrong (at random) when the interpolator code is more than the
    tap's half-eye from the eye centre, or the sampler's trim more than
    vertical codes from its centre (flips + shift).  Edge samplers vote by the
    code's distance from the centre, with edge_noise codes of jitter."""

    def __init__(self, flips, shift=(0, 0, 0, 0), centre=23, best_tap=6, half_eye=10.0,
                 tap_slope=1.5, vertical=12.0, cal_noise=0.4, edge_noise=1.5, stuck=None, seed=5):
        self.flips, self.shift = list(flips), list(shift)
        self.centre, self.best_tap, self.half_eye = centre, best_tap, half_eye
        self.tap_slope, self.vertical = tap_slope, vertical
        self.cal_noise, self.edge_noise, self.stuck = cal_noise, edge_noise, stuck
        self.rng = random.Random(seed)
        self.sequence = prbs7(127)
        self.position = 0
        self.last_bit = 0
        self.history = []

    def record(self, outputs):
        """The logic's outputs after a word clock: cal, pi_code, dtap, etap, trims."""
        self.history.append(outputs)

    def seen(self):
        if not self.history:
            return {"cal": 0, "pi_code": 0, "dtap": 0, "etap": 0, "trim": [32] * 8}
        return self.history[max(0, len(self.history) - DELAY_WORDS)]

    def distance(self, code):
        return (code - self.centre + 32) % 64 - 32

    def word(self):
        """(data, edge) words from the outputs DELAY_WORDS word clocks ago."""
        out = self.seen()
        if out["cal"]:
            return self._calibration(out["trim"])
        bits = []
        for _ in range(WORD + 1):
            bits.append(self.sequence[self.position % 127])
            self.position += 1
        self.position -= 1
        if self.stuck is not None:
            bits = [self.stuck] * (WORD + 1)
        offset = self.distance(out["pi_code"])
        half = self.half_eye - self.tap_slope * abs(out["dtap"] - self.best_tap)
        data = edge = 0
        for i in range(WORD):
            k = i % 4
            vertical = out["trim"][2 * k] - (self.flips[2 * k] + self.shift[k])
            bit = bits[i]
            if abs(offset) > half or abs(vertical) > self.vertical:
                bit = self.rng.randint(0, 1)
            data |= bit << i
            # edge between bits i and i+1: before the crossing when the code is early
            early = self.rng.random() < 0.5 * math.erfc(offset / (self.edge_noise * math.sqrt(2)))
            edge_bit = bits[i] if early else bits[i + 1]
            edge |= edge_bit << i
        return data, edge

    def _calibration(self, trims):
        data = edge = 0
        for i in range(WORD):
            k = i % 4
            for j, shift in ((2 * k, 0), (2 * k + 1, 1)):
                one = self.flips[j] - trims[j] + self.rng.gauss(0, self.cal_noise) > 0
                if shift == 0:
                    data |= int(one) << i
                else:
                    edge |= int(one) << i
        return data, edge
