"""Clock phase spacings and edge offsets

The eight 4 GHz phases p0..p7 should sit k*T/8 apart.  From the times of
each phase's rising mid-swing crossings this gives the spacing from each
phase to the next (p7 to the following p0 included) and each edge sampler's
offset from the midpoint of its two data samplers:

    d_k       = mean over cycles of (t_k - t_0), k = 0..7, d_8 = T
    spacing_k = d_(k+1) - d_k
    offset_k  = d_(2k+1) - (d_(2k) + d_(2k+2)) / 2,  k = 0..3

Ek samples on p(2k+1) between Dk on p(2k) and Dk+1 on p(2k+2).

Usage: phases.py WAVE --from T [--to T] [--vdd V] [--nets PREFIX]
WAVE is an ngspice wrdata table (wr_singlescale, wr_vecnames) holding v(p0)..v(p7),
or PREFIX0..PREFIX7 (xclk.d for the divider's outputs ahead of the buffers).
"""

import argparse
import math
import sys

import numpy as np

PHASES = 8


class PhaseError(ValueError):
    """Input that gives no measurement."""


def rising(t, v, level):
    """Times where v rises through level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def measure(crossings):
    """Spacings and edge offsets (seconds) from eight lists of rising crossings."""
    if len(crossings) != PHASES:
        raise PhaseError(f"need {PHASES} phases, got {len(crossings)}")
    edges = []
    for k, times in enumerate(crossings):
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or len(times) < 2:
            raise PhaseError(f"p{k}: fewer than two rising crossings")
        if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise PhaseError(f"p{k}: crossing times are not finite and increasing")
        edges.append(times)

    # one period for all: every phase must run at it
    periods = [float(np.mean(np.diff(times))) for times in edges]
    period = float(np.median(periods))
    for k, p in enumerate(periods):
        if abs(p - period) > 0.05 * period:
            raise PhaseError(f"p{k}: period {p:.4g} s against {period:.4g} s")

    # each crossing of pk against the p0 crossing nearest k*T/8 before it
    delays = []
    for k, times in enumerate(edges):
        nominal = k * period / PHASES
        residual = times[:, None] - edges[0][None, :] - nominal
        best = residual[np.arange(len(times)), np.argmin(np.abs(residual), axis=1)]
        best = best[np.abs(best) < period / 2]
        if len(best) == 0:
            raise PhaseError(f"p{k}: no crossing within half a period of its place")
        delays.append(nominal + float(np.mean(best)))
    delays.append(period)

    spacing = [delays[k + 1] - delays[k] for k in range(PHASES)]
    offset = [delays[2 * k + 1] - 0.5 * (delays[2 * k] + delays[2 * k + 2]) for k in range(PHASES // 2)]
    return {"period": period, "delay": delays[:PHASES], "spacing": spacing, "edge_offset": offset}


def load(path):
    """Time and named columns of a wrdata table; names lose their v( )."""
    try:
        with open(path) as f:
            header = f.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PhaseError(f"{path}: {error}")
    if not header or header[0] != "time":
        raise PhaseError(f"{path}: no header line starting with time")
    if data.shape[1] != len(header) or data.shape[0] < 10:
        raise PhaseError(f"{path}: {data.shape} values for {len(header)} names")
    names = [n[2:-1] if n.startswith("v(") and n.endswith(")") else n for n in header]
    return data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k > 0}


def from_waves(t, waves, start, stop=None, vdd=None, prefix="p"):
    """Crossings of p0..p7 (or prefix0..7) within [start, stop], at vdd/2 or each
    phase's mid-swing."""
    t = np.asarray(t, dtype=float)
    stop = t[-1] if stop is None else stop
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 10:
        raise PhaseError(f"fewer than ten time points in {start:g} to {stop:g} s")
    crossings = []
    for k in range(PHASES):
        name = f"{prefix}{k}"
        if name not in waves:
            raise PhaseError(f"no waveform {name}")
        v = np.asarray(waves[name], dtype=float)[window]
        if not np.all(np.isfinite(v)):
            raise PhaseError(f"{name}: values that are not numbers")
        level = 0.5 * vdd if vdd is not None else 0.5 * (v.min() + v.max())
        crossings.append(rising(t[window], v, level))
    return crossings


def report(result):
    """name = value lines, in ps."""
    ps = 1e12
    lines = [f"phase_period_ps = {result['period'] * ps:.4f}"]
    for k, s in enumerate(result["spacing"]):
        lines.append(f"phase_spacing_ps_{k} = {s * ps:.4f}")
    lines.append(f"phase_spacing_min_ps = {min(result['spacing']) * ps:.4f}")
    lines.append(f"phase_spacing_max_ps = {max(result['spacing']) * ps:.4f}")
    for k, o in enumerate(result["edge_offset"]):
        lines.append(f"edge_offset_ps_{k} = {o * ps:.4f}")
    worst = max(result["edge_offset"], key=abs)
    lines.append(f"edge_offset_max_ps = {abs(worst) * ps:.4f}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="clock phase spacings and edge offsets")
    parser.add_argument("wave")
    parser.add_argument("--from", dest="start", type=float, required=True)
    parser.add_argument("--to", dest="stop", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--nets", default="p", help="net prefix of the eight phases (default p)")
    args = parser.parse_args(argv)
    try:
        t, waves = load(args.wave)
        result = measure(from_waves(t, waves, args.start, args.stop, args.vdd, args.nets))
    except PhaseError as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(x) for x in result["spacing"] + result["edge_offset"]):
        print("phases: a figure is not a number", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
