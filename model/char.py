"""Characterisation file"""

import json
import math
import os
from dataclasses import dataclass

import numpy as np

PI_CODES = 64            # specification: 64 interpolator codes per 8 GHz period
TAP_CODES = 16           # schematic: 4-bit DFE tap
TRIM_CODES = 64          # schematic: 6-bit offset trim
PHASES = 8               # schematic: p0..p7 from div8ph
DATA_SAMPLERS = 4        # schematic: D0..D3 on p0, p2, p4, p6
MIN_PULSE_UI = 40        # characterisation file: pulses at least 40 UI long
MIN_SEEDS = 4            # plan (R3): clock path over at least four mismatch seeds
PERIOD_TOLERANCE_PS = 1.0      # eight spacings against the 4 GHz period
EDGE_OFFSET_TOLERANCE_PS = 0.5  # edge_offset_ps against the spacings
LEVEL_TOLERANCE = 0.10   # pulse area against one_level - zero_level


class CharError(ValueError):
    """The characterisation file is missing, garbled or inconsistent."""


@dataclass
class Characterisation:
    corner: str
    UI: float                 # ps
    dt: float                 # ps, pulse sample step
    t0: float                 # ps, time of pulse sample 0
    h: np.ndarray             # mV, victim pulse at the summer input
    g: np.ndarray             # mV, aggressor pulse at the victim's summer input
    zero_level: float         # mV
    one_level: float          # mV
    summer_in: np.ndarray     # mV
    summer_out: np.ndarray    # mV, op - on at the regeneration instant
    gain_small: float
    tap_table: np.ndarray     # mV of threshold shift at codes 0..15
    aperture: float           # ps after the clock's mid-swing crossing
    window: float             # ps, aperture FWHM (0: a point sample)
    sigma_v: float            # mV rms, input-referred noise
    noise_source: str
    code_ps: np.ndarray       # p0 crossing at each interpolator code
    spacing: np.ndarray       # p(j+1) - p(j), mismatch-free
    seeds: list
    spacing_seeds: np.ndarray  # (seeds, 8)
    duty_seeds: np.ndarray     # (seeds, 2), percent
    edge_offset: np.ndarray    # ps, Ek against the midpoint of Dk and D(k+1)
    superposition_error: float  # mV, NaN when the file has none
    previous: dict = None     # transfers at trims and tap codes, mV on summer_in (_previous)

    @property
    def spreads(self):
        """The clock's mismatch spreads are there, so margins can be read."""
        return len(self.seeds) >= MIN_SEEDS

    def tap_mv(self, code):
        """Threshold shift of one DFE tap code, from the measured table."""
        return self.tap_table[np.asarray(code, dtype=int)]

    def code_time(self, code):
        """p0's crossing at any integer code; 64 codes are one 8 GHz period (2 UI)."""
        code = np.asarray(code, dtype=int)
        turns, index = np.divmod(code, PI_CODES)
        return self.code_ps[index] + turns * 2 * self.UI

    def phase_offsets(self, spacing=None):
        """p(j) - p(0) for j = 0..7."""
        spacing = self.spacing if spacing is None else spacing
        return np.concatenate([[0.0], np.cumsum(spacing)[:-1]])

    def trim_offset_mv(self, trim):
        """A mismatch-free summer's threshold at trim codes (mV on summer_in), linear
        between the measured trims and along the end segments beyond them."""
        if self.previous is None or "offset_mv" not in self.previous or len(self.previous["trims"]) < 2:
            raise CharError("summer.previous holds no thresholds at two trims or more (offset_mv)")
        trims, offsets = self.previous["trims"], self.previous["offset_mv"]
        trim = np.asarray(trim, dtype=float)
        upper = np.clip(np.searchsorted(trims, trim), 1, len(trims) - 1)
        share = (trim - trims[upper - 1]) / (trims[upper] - trims[upper - 1])
        return (1 - share) * offsets[upper - 1] + share * offsets[upper]

    def trim_step_mv(self):
        """The trim's threshold step (mV a code on summer_in), a line through the measured trims."""
        self.trim_offset_mv(0)
        slope, _ = np.polyfit(self.previous["trims"], self.previous["offset_mv"], 1)
        return float(slope)

    def summer(self, x_mv):
        """op - on for a summer input x (mV, already less the threshold)."""
        return np.interp(x_mv, self.summer_in, self.summer_out)

    @property
    def summer_zero(self):
        """The input above which op - on > 0 (a one)."""
        x, y = self.summer_in, self.summer_out
        i = int(np.nonzero(y <= 0)[0][-1])
        return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def load(path, spreads=True):
    """Read and validate a characterisation file; CharError says what is wrong.

    spreads=False also takes a file without the clock's mismatch seeds (the
    lane bench's codes-only characterisation), which gives codes but no margins.
    """
    if not os.path.isfile(path):
        raise CharError(f"{path}: no such file")
    with open(path, "rb") as f:
        raw = f.read()
    try:
        text = raw.decode("utf-8")
        data = json.loads(text, parse_constant=_reject_constant)
    except UnicodeDecodeError as error:
        raise CharError(f"{path}: not UTF-8 text ({error})") from None
    except json.JSONDecodeError as error:
        raise CharError(f"{path}: not valid JSON: {error}") from None
    except CharError as error:
        raise CharError(f"{path}: {error}") from None
    try:
        return parse(data, spreads)
    except CharError as error:
        raise CharError(f"{path}: {error}") from None


def _reject_constant(name):
    raise CharError(f"{name} is not a number")


def parse(data, spreads=True):
    """Characterisation from the dict of a char.json, every field checked."""
    if isinstance(data, Characterisation):
        return data
    if not isinstance(data, dict):
        raise CharError("the top level is not an object")
    pulse = _section(data, "pulse")
    summer = _section(data, "summer")
    clock = _section(data, "clock")

    # time base
    UI = _number(data, "ui_ps", positive=True)
    gbps = _number(data, "gbps", positive=True)
    if abs(UI * gbps - 1000.0) > 0.5:
        raise CharError(f"ui_ps = {UI} does not match gbps = {gbps}")

    # pulses
    dt = _number(pulse, "dt_ps", "pulse", positive=True)
    t0 = _number(pulse, "t0_ps", "pulse")
    needed = int(math.ceil(MIN_PULSE_UI * UI / dt))
    h = _array(pulse, "victim_mv", "pulse", min_length=needed)
    g = _array(pulse, "aggressor_mv", "pulse", min_length=needed)
    zero_level = _number(pulse, "zero_level_mv", "pulse")
    one_level = _number(pulse, "one_level_mv", "pulse")
    if not one_level > zero_level:
        raise CharError(f"pulse.one_level_mv ({one_level}) is not above pulse.zero_level_mv "
                        f"({zero_level}): a one must raise the summer input")
    if not (h.max() > 0 and h.max() > -h.min()):
        raise CharError(f"pulse.victim_mv peaks negative (min {h.min():.1f}, max {h.max():.1f} mV): "
                        "a one must raise the summer input (gin - gref)")
    swing = one_level - zero_level
    area = h.sum() * dt / UI
    if abs(area - swing) > LEVEL_TOLERANCE * swing:
        raise CharError(f"pulse.victim_mv sums to {area:.1f} mV a UI but one_level - zero_level "
                        f"is {swing:.1f} mV (more than {100 * LEVEL_TOLERANCE:.0f} % apart)")
    superposition = pulse.get("superposition")
    superposition_error = math.nan
    if superposition is not None:
        if not isinstance(superposition, dict):
            raise CharError("pulse.superposition is not an object")
        superposition_error = _number(superposition, "max_error_mv", "pulse.superposition")

    # summer
    summer_in = _array(summer, "in_mv", "summer", min_length=3)
    summer_out = _array(summer, "out_mv", "summer", length=len(summer_in))
    if np.any(np.diff(summer_in) <= 0):
        raise CharError("summer.in_mv does not rise strictly")
    if not (summer_in[0] < 0 < summer_in[-1]):
        raise CharError("summer.in_mv does not span zero")
    if np.any(np.diff(summer_out) < 0) or not (summer_out[0] < 0 < summer_out[-1]):
        raise CharError("summer.out_mv does not rise through zero with summer.in_mv: "
                        "op - on > 0 must be a one for a positive input")
    gain_small = _number(summer, "gain_small", "summer", positive=True)
    tap_per_code = _number(summer, "tap_mv_per_code", "summer", positive=True)
    if "tap_mv" in summer:
        tap_table = _array(summer, "tap_mv", "summer", length=TAP_CODES)
        if np.any(np.diff(tap_table) < 0) or tap_table[-1] <= 0:
            raise CharError("summer.tap_mv does not rise with the code")
    else:
        tap_table = tap_per_code * np.arange(TAP_CODES)
    aperture = _number(summer, "aperture_ps", "summer")
    if abs(aperture) >= UI:
        raise CharError(f"summer.aperture_ps = {aperture} is a UI or more")
    window = 0.0
    if "window_ps" in summer:
        window = _number(summer, "window_ps", "summer")
        if window < 0:
            raise CharError("summer.window_ps is negative")
    previous = _previous(summer, len(summer_in)) if "previous" in summer else None
    sigma_v = _number(summer, "noise_mv_rms", "summer", positive=True)
    noise_source = summer.get("noise_source", "")
    if not isinstance(noise_source, str):
        raise CharError("summer.noise_source is not text")

    # clock path
    code_ps = _array(clock, "code_ps", "clock", length=PI_CODES)
    if np.any(np.diff(code_ps) <= 0):
        raise CharError("clock.code_ps does not rise with the code")
    if code_ps[-1] - code_ps[0] >= 2 * UI:
        raise CharError(f"clock.code_ps spans {code_ps[-1] - code_ps[0]:.1f} ps, "
                        f"more than one 8 GHz period ({2 * UI} ps)")
    period = 4 * UI
    spacing = _array(clock, "spacing_ps", "clock", length=PHASES)
    _check_spacing(spacing, period, "clock.spacing_ps")
    seeds = clock.get("seeds")
    if not isinstance(seeds, list) or not all(isinstance(s, int) for s in seeds):
        raise CharError("clock.seeds is missing or not a list of integers")
    if seeds or spreads:
        if len(set(seeds)) < MIN_SEEDS:
            raise CharError(f"clock.seeds holds {len(set(seeds))} distinct seeds; "
                            f"the clock spreads need at least {MIN_SEEDS}")
        spacing_seeds = _table(clock, "spacing_seeds_ps", len(seeds), PHASES)
        for row, seed in zip(spacing_seeds, seeds):
            _check_spacing(row, period, f"clock.spacing_seeds_ps (seed {seed})")
        duty_seeds = _table(clock, "duty_seeds_pct", len(seeds), 2)
        if np.any(duty_seeds <= 0) or np.any(duty_seeds >= 100):
            raise CharError("clock.duty_seeds_pct holds a duty outside 0..100 %")
    else:
        # codes only: no clock spreads, so no margins
        spacing_seeds = np.zeros((0, PHASES))
        duty_seeds = np.zeros((0, 2))
    edge_offset = _array(clock, "edge_offset_ps", "clock", length=DATA_SAMPLERS)
    expected = (spacing[0::2] - spacing[1::2]) / 2
    if np.max(np.abs(edge_offset - expected)) > EDGE_OFFSET_TOLERANCE_PS:
        raise CharError(f"clock.edge_offset_ps {list(edge_offset)} disagrees with clock.spacing_ps, "
                        f"which gives {[round(x, 3) for x in expected]}")

    corner = data.get("corner", "")
    return Characterisation(
        corner=corner if isinstance(corner, str) else str(corner), UI=UI, dt=dt, t0=t0, h=h, g=g,
        zero_level=zero_level, one_level=one_level, summer_in=summer_in, summer_out=summer_out,
        gain_small=gain_small, tap_table=tap_table, aperture=aperture, window=window,
        sigma_v=sigma_v, noise_source=noise_source, code_ps=code_ps, spacing=spacing,
        seeds=seeds, spacing_seeds=spacing_seeds, duty_seeds=duty_seeds,
        edge_offset=edge_offset, superposition_error=superposition_error, previous=previous)


def _section(data, key):
    if key not in data:
        raise CharError(f"missing section '{key}'")
    if not isinstance(data[key], dict):
        raise CharError(f"'{key}' is not an object")
    return data[key]


def _name(key, section):
    return f"{section}.{key}" if section else key


def _number(data, key, section="", positive=False):
    name = _name(key, section)
    if key not in data:
        raise CharError(f"missing key '{name}'")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CharError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise CharError(f"{name} is not finite: {value}")
    if positive and value <= 0:
        raise CharError(f"{name} must be positive: {value}")
    return float(value)


def _array(data, key, section, length=None, min_length=None):
    name = _name(key, section)
    if key not in data:
        raise CharError(f"missing key '{name}'")
    value = data[key]
    if not isinstance(value, list) or not all(
            isinstance(x, (int, float)) and not isinstance(x, bool) for x in value):
        raise CharError(f"{name} is not a list of numbers")
    array = np.array(value, dtype=float)
    if length is not None and len(array) != length:
        raise CharError(f"{name} has {len(array)} values, expected {length}")
    if min_length is not None and len(array) < min_length:
        raise CharError(f"{name} has {len(array)} values, expected at least {min_length}")
    bad = np.nonzero(~np.isfinite(array))[0]
    if len(bad):
        raise CharError(f"{name} holds a non-finite value at index {bad[0]}")
    return array


def _table(data, key, rows, columns):
    name = f"clock.{key}"
    if key not in data:
        raise CharError(f"missing key '{name}'")
    value = data[key]
    if not isinstance(value, list) or len(value) != rows:
        raise CharError(f"{name} must hold one row for each of the {rows} seeds")
    return np.array([_array({key: row}, key, "clock", length=columns) for row in value])


def _check_spacing(spacing, period, name):
    if np.any(spacing <= 0):
        raise CharError(f"{name} holds a spacing that is not positive")
    if abs(spacing.sum() - period) > PERIOD_TOLERANCE_PS:
        raise CharError(f"{name} sums to {spacing.sum():.2f} ps, not the 4 GHz period ({period} ps)")


def _previous(summer, points):
    """Transfers at trim codes (code 0) and at tap codes after a one and
    after a zero, each trim's offset removed: arrays trim x (code x) x in_mv."""
    block = _section(summer, "previous")
    codes, trims = block.get("codes"), block.get("trims")
    for key, value, top in (("codes", codes, TAP_CODES), ("trims", trims, TRIM_CODES)):
        if (not isinstance(value, list) or not value or not all(isinstance(c, int) for c in value)
                or sorted(set(value)) != value or value[0] < 0 or value[-1] >= top):
            raise CharError(f"summer.previous.{key} must rise within 0..{top - 1}: {value!r}")
    if codes[0] < 1:
        raise CharError("summer.previous.codes holds code 0, which out_mv is")
    table = {"codes": np.array(codes), "trims": np.array(trims)}
    out = block.get("out_mv")
    if not isinstance(out, list) or len(out) != len(trims):
        raise CharError("summer.previous.out_mv must hold one row for each trim")
    table["out"] = np.array([_array({"out_mv": row}, "out_mv", "summer.previous", length=points)
                             for row in out])
    for key, name in (("out_one_mv", "one"), ("out_zero_mv", "zero")):
        rows = block.get(key)
        if (not isinstance(rows, list) or len(rows) != len(trims)
                or not all(isinstance(row, list) and len(row) == len(codes) for row in rows)):
            raise CharError(f"summer.previous.{key} must hold a row for each trim and code")
        table[name] = np.array([[_array({key: r}, key, "summer.previous", length=points) for r in row]
                                for row in rows])
    for name in ("out", "one", "zero"):
        if np.any(np.diff(table[name], axis=-1) <= 0):
            raise CharError(f"summer.previous: a transfer ({name}) does not rise with summer.in_mv")
    # each trim's own threshold, the offset removed from its transfers
    if "offset_mv" in block:
        offsets = _array(block, "offset_mv", "summer.previous", length=len(trims))
        if np.any(np.diff(offsets) <= 0):
            raise CharError("summer.previous.offset_mv does not rise with the trim")
        table["offset_mv"] = offsets
    return table
