"""Synthetic characterisation files"""

import json
import sys

import numpy as np

UI = 62.5
DT = 1.0
LENGTH_UI = 48
SUMMER_IN = [-150, -100, -50, -20, -10, -5, -2, 2, 5, 10, 20, 50, 100, 150]


def two_pole_step(x, tau1=35.0, tau2=12.0, tail=0.12, tau_tail=400.0):
    """Unit step through two poles with a slow skin-effect tail; zero before x = 0."""
    x = np.maximum(x, 0.0)
    fast = 1 - (tau1 * np.exp(-x / tau1) - tau2 * np.exp(-x / tau2)) / (tau1 - tau2)
    slow = 1 - np.exp(-x / tau_tail)
    return (1 - tail) * fast + tail * slow


def channel_pulses(delay=150.0, swing=330.0, reflection=0.04, fext=0.06):
    """Victim pulse (step less the step one UI later) and a FEXT-like aggressor pulse."""
    t = DT * np.arange(int(LENGTH_UI * UI / DT))
    step = lambda x: two_pole_step(x) + reflection * two_pole_step(x - 5.5 * UI)
    h = swing * (step(t - delay) - step(t - delay - UI))
    derivative = np.gradient(h, DT) * UI / 4
    g = fext * derivative
    return t, h, g


def triangles(cursors, centre=400.0, half_width=20.0, flat=1.0):
    """Narrow flat-topped triangles: value cursors[j] at centre + j UI, zero at other UIs.

    The top is flat for +-flat ps, so a cursor between two samples keeps its value."""
    t = DT * np.arange(int(LENGTH_UI * UI / DT))
    h = np.zeros_like(t)
    for j, value in cursors.items():
        distance = np.abs(t - centre - j * UI)
        h += value * np.clip((half_width - distance) / (half_width - flat), 0.0, 1.0)
    return h


def raised_cosine(centre=400.0, height=200.0):
    """h cos^2(pi (t - centre) / 2 UI) within one UI of the centre: no ISI at the centre,
    cursor sum equal to the height at every phase, crossings at +-UI/2."""
    t = DT * np.arange(int(LENGTH_UI * UI / DT))
    x = (t - centre) / UI
    return np.where(np.abs(x) < 1, height * np.cos(np.pi * x / 2) ** 2, 0.0)


def clock(step=1.953125, inl=0.8, start=10.0, spacing=None, code_ps=None):
    codes = np.arange(64)
    if code_ps is None:
        code_ps = start + step * codes + inl * np.sin(2 * np.pi * codes / 16)
    spacing = np.full(8, UI / 2) if spacing is None else np.asarray(spacing, dtype=float)
    seeds = [1, 2, 3, 4]
    rng = np.random.default_rng(11)
    spacing_seeds = []
    for _ in seeds:
        error = rng.normal(0, 0.6, 8)
        error -= error.mean()
        spacing_seeds.append(list(spacing + error))
    return {
        "source": "synthetic",
        "code_ps": list(code_ps),
        "spacing_ps": list(spacing),
        "seeds": seeds,
        "spacing_seeds_ps": spacing_seeds,
        "duty_seeds_pct": [[50.4, 49.7], [49.5, 50.2], [50.8, 50.1], [49.9, 49.3]],
        "edge_offset_ps": list((spacing[0::2] - spacing[1::2]) / 2),
    }


def summer(gain=4.4, limit=300.0, tap_per_code=2.45, compression=0.005, aperture=7.0, window=10.0,
           noise=0.9, linear=False):
    x = np.array(([-400] if linear else []) + SUMMER_IN + ([400] if linear else []), dtype=float)
    codes = np.arange(16)
    return {
        "source": "synthetic",
        "in_mv": list(x),
        "out_mv": list(gain * x if linear else limit * np.tanh(gain * x / limit)),
        "gain_small": gain,
        "tap_mv_per_code": tap_per_code,
        "tap_mv": list(tap_per_code * codes * (1 - compression * codes)),
        "aperture_ps": aperture,
        "window_ps": window,
        "noise_mv_rms": noise,
        "noise_source": "synthetic",
    }


def char(h=None, g=None, levels=None, summer_options=None, clock_options=None):
    """A whole char.json dict; levels default to the pulse's own area."""
    if h is None:
        _, h, g_default = channel_pulses()
        g = g_default if g is None else g
    g = np.zeros_like(h) if g is None else g
    if levels is None:
        swing = h.sum() * DT / UI
        levels = (-swing / 2 - 5.0, swing / 2 - 5.0)
    return {
        "generator": "tests/cases/synthetic.py",
        "corner": "synthetic", "vdd_v": 0.70, "temp_c": 25, "gbps": 1000 / UI, "cwire_f": 1.5e-16,
        "ui_ps": UI,
        "pulse": {
            "source": "synthetic",
            "dt_ps": DT, "t0_ps": 0.0,
            "victim_mv": list(h), "aggressor_mv": list(g),
            "zero_level_mv": levels[0], "one_level_mv": levels[1],
            "warmup_ns": 1.2,
            "superposition": {"bits": "11", "max_error_mv": 0.0, "peak_mv": float(h.max())},
        },
        "summer": summer(**(summer_options or {})),
        "clock": clock(**(clock_options or {})),
    }


def write(path, data):
    with open(path, "w") as f:
        json.dump(data, f)
    return path


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "char_synthetic.json", char())
