"""Synthetic slice for the logic's own tests: samplers with known offsets and an eye in codes"""

import math
import random

from prbs7 import prbs7

WORD = 32
DELAY_WORDS = 2      # codes and trims reach the words two word clocks later, as in the lane model


class SyntheticSlice:
    """Decides 32 data and 32 edge bits a word from the logic's outputs.

    Calibration (cal = 1): sampler j decides one when its trim is below
    flips[j] (plus Gaussian noise of cal_noise codes).  Data: PRBS7, sampled
    at the interpolator code's distance from the eye centre (32 codes a UI)
    with Gaussian jitter that grows by tap_slope codes a tap code away from
    best_tap; a data bit is random when its sampler's trim is more than
    vertical codes from its centre (flips + shift).  Edge samplers sample
    half a UI later with edge_noise codes of jitter; stuck data is stuck at
    every code."""

    def __init__(self, flips, shift=(0, 0, 0, 0), centre=23, best_tap=6, jitter=1.5,
                 tap_slope=0.6, vertical=12.0, cal_noise=0.4, edge_noise=1.5, stuck=None, seed=5):
        self.flips, self.shift = list(flips), list(shift)
        self.centre, self.best_tap, self.jitter = centre, best_tap, jitter
        self.tap_slope, self.vertical = tap_slope, vertical
        self.cal_noise, self.edge_noise, self.stuck = cal_noise, edge_noise, stuck
        self.rng = random.Random(seed)
        self.sequence = prbs7(127)
        self.position = 0
        self.history = []
        self.unwrapped = None

    def record(self, outputs):
        """The logic's outputs after a word clock: cal, pi_code, dtap, etap, trims."""
        self.history.append(outputs)

    def seen(self):
        if not self.history:
            return {"cal": 0, "pi_code": 0, "dtap": 0, "etap": 0, "trim": [32] * 8}
        return self.history[max(0, len(self.history) - DELAY_WORDS)]

    def distance(self, code):
        """Codes from the eye centre, following the interpolator across its wrap.

        A full turn of 64 codes moves the phase by two UI, continuously: the
        code is unwrapped from word to word, as in the lane model, so the
        stream slips by two bits a turn and never at a code of its own.
        """
        if self.unwrapped is None:
            self.unwrapped = (code - self.centre + 32) % 64 - 32 + self.centre
        else:
            self.unwrapped += (code - self.unwrapped + 32) % 64 - 32
        return self.unwrapped - self.centre

    def word(self):
        """(data, edge) words from the outputs DELAY_WORDS word clocks ago."""
        out = self.seen()
        if out["cal"]:
            return self._calibration(out["trim"])
        if self.stuck is not None:
            level = 0xFFFFFFFF if self.stuck else 0
            return level, level

        # Bit j of this word is centred at time j (UI); the data samplers sit
        # t after the bit centres and the edge samplers half a UI later.
        # Sixty-four codes are two UI.
        t = self.distance(out["pi_code"]) / 32.0
        jitter = (self.jitter + self.tap_slope * abs(out["dtap"] - self.best_tap)) / 32.0

        def bit(j):
            return self.sequence[(self.position + j) % 127]

        data = edge = 0
        for i in range(WORD):
            k = i % 4
            x = i + t + self.rng.gauss(0, jitter)
            vertical = out["trim"][2 * k] - (self.flips[2 * k] + self.shift[k])
            value = bit(math.floor(x + 0.5))
            if abs(vertical) > self.vertical:
                value = self.rng.randint(0, 1)
            data |= value << i
            crossing = i + 0.5 + t + self.rng.gauss(0, self.edge_noise / 32.0)
            edge |= bit(math.floor(crossing + 0.5)) << i
        self.position += WORD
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
