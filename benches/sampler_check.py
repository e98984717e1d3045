"""Sampler checks: clock edges, summer hold and levels, latch rails"""

import argparse
import math
import os
import sys

import numpy as np

# hold window each side of the decision instant
HOLD_S = 5e-12
# evaluations of sampler_tb that count as full swing (one, zero) and small
FULL_MV = 100.0
SMALL_MV = 10.0


class CheckError(ValueError):
    """A waveform that gives no measurement."""


# ---------------------------------------------------------------- waveforms

def load(run):
    """Time and named columns of RUN/wave.txt, the names from RUN/waves.txt."""
    wave = os.path.join(run, "wave.txt")
    names_path = os.path.join(run, "waves.txt")
    for path in (wave, names_path):
        if not os.path.exists(path):
            raise CheckError(f"no {path}")
    with open(names_path) as f:
        names = [line.strip() for line in f if line.strip()]
    with open(wave) as f:
        header = f.readline().split()
    try:
        data = np.loadtxt(wave, skiprows=1, ndmin=2)
    except ValueError as error:
        raise CheckError(f"{wave} is unreadable: {error}")
    if data.shape[1] != len(names) + 1 or data.shape[0] < 10:
        raise CheckError(f"{wave} has {data.shape} values for {len(names)} nets")
    if header and header[0] == "time":
        written = [h[2:-1] if h.startswith("v(") and h.endswith(")") else h for h in header[1:]]
        if [n.lower() for n in written] != [n.lower() for n in names]:
            raise CheckError(f"{names_path} does not name the columns of {wave}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise CheckError(f"{wave} has non-finite values or time not increasing")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def net(nets, name):
    if name not in nets:
        raise CheckError(f"no waveform of {name}")
    return nets[name]


def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising) or downward, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def sample(t, v, times):
    return np.interp(times, t, v)


# ---------------------------------------------------------------- clocks

def edge_ps(t, v, at, vdd, rising):
    """20-80 % rise (or 80-20 % fall) of the edge that crosses VDD/2 at time at.

    The edge runs from the last crossing of the start level before at to the
    first crossing of the end level after it; a net that crosses mid-swing
    the other way at at, or misses a level, has no such edge.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    k = int(np.searchsorted(t, at))
    if k <= 0 or k >= len(t):
        raise CheckError(f"edge at {at:.4e} s lies outside the waveform")
    if rising != (v[k] > v[k - 1]):
        raise CheckError(f"the {'rise' if rising else 'fall'} at {at:.4e} s goes the other way")
    low, high = 0.2 * vdd, 0.8 * vdd
    first, last = (low, high) if rising else (high, low)
    before = crossings(t, v, first, rising)
    before = before[before <= at]
    after = crossings(t, v, last, rising)
    after = after[after >= at]
    if not len(before) or not len(after):
        raise CheckError(f"the {'rise' if rising else 'fall'} at {at:.4e} s does not reach 20 and 80 %")
    start, end = before[-1], after[0]
    # the same edge: no mid-swing crossing the other way inside it
    back = crossings(t, v, 0.5 * vdd, not rising)
    if np.any((back > start) & (back < end)):
        raise CheckError(f"the {'rise' if rising else 'fall'} at {at:.4e} s turns back inside its edge")
    if not end > start:
        raise CheckError(f"the {'rise' if rising else 'fall'} at {at:.4e} s has a 20-80 time of "
                         f"{1e12 * (end - start):.3f} ps")
    return 1e12 * (end - start)


def clock_edges(t, v, vdd, start=None, stop=None):
    """Every 20-80 % rise and 80-20 % fall (ps) whose mid-swing crossing lies
    in [start, stop]; at least one of each."""
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    result = []
    for rising in (True, False):
        mids = crossings(t, v, 0.5 * vdd, rising)
        mids = mids[(mids >= start) & (mids <= stop)]
        if not len(mids):
            raise CheckError(f"no {'rising' if rising else 'falling'} clock edge from {start:.4e} to {stop:.4e} s")
        result.append(np.array([edge_ps(t, v, at, vdd, rising) for at in mids]))
    return result[0], result[1]


def clock_rises(t, ck, vdd, start, stop):
    """ck's rises through VDD/2 in [start, stop] (None: the file's ends), its
    period over the whole file, and the window's ends."""
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    rises = crossings(t, ck, 0.5 * vdd, True)
    if len(rises) < 2:
        raise CheckError("fewer than two rises of ck")
    period = float(np.median(np.diff(rises)))
    return rises[(rises >= start) & (rises <= stop)], period, start, stop


def overlap_ps(t, ck, ckb, vdd, start=None, stop=None):
    """At each rise of ck through VDD/2 in [start, stop]: ckb's nearest
    mid-swing crossing, which must be a fall, minus ck's rise (ps)."""
    rises, period, start, stop = clock_rises(t, ck, vdd, start, stop)
    if not len(rises):
        raise CheckError(f"no rise of ck from {start:.4e} to {stop:.4e} s")
    falls = crossings(t, ckb, 0.5 * vdd, False)
    ups = crossings(t, ckb, 0.5 * vdd, True)
    result = []
    for at in rises:
        fall = falls[np.argmin(np.abs(falls - at))] if len(falls) else np.inf
        up = ups[np.argmin(np.abs(ups - at))] if len(ups) else np.inf
        if not np.isfinite(fall):
            raise CheckError(f"ckb never falls near the rise of ck at {at:.4e} s")
        if abs(up - at) < abs(fall - at):
            raise CheckError(f"ckb rises where ck rises at {at:.4e} s: the phases are swapped")
        if abs(fall - at) > period / 4:
            raise CheckError(f"ckb does not fall within a quarter period of the rise of ck at {at:.4e} s")
        result.append(1e12 * (fall - at))
    return np.array(result)


def decision_instants(t, ck, ckd, vdd, start=None, stop=None):
    """Each rise of ck in [start, stop] and the first rise of ckd after it.

    The regeneration clock follows its own phase within a quarter of the
    clock's period; a later one belongs to the other phase (the clocks are
    swapped) and fails.
    """
    rises, period, start, stop = clock_rises(t, ck, vdd, start, stop)
    fired = crossings(t, ckd, 0.5 * vdd, True)
    after = np.searchsorted(fired, rises, side="right")
    if not len(rises) or np.any(after >= len(fired)):
        raise CheckError("the regeneration clock does not rise after every rise of ck")
    t0 = fired[after]
    late = t0 - rises > period / 4
    if np.any(late):
        at = rises[np.argmax(late)]
        raise CheckError(f"the regeneration clock rises {1e12 * (t0 - rises)[np.argmax(late)]:.1f} ps "
                         f"after ck at {at:.4e} s, more than a quarter period: the clocks are swapped")
    return rises, t0


# ---------------------------------------------------------------- summer

def hold_pct(t, dif, t0):
    """100 |dif(t0 + 5 ps) - dif(t0 - 5 ps)| / |dif(t0)| at each instant."""
    t0 = np.atleast_1d(np.asarray(t0, dtype=float))
    if not len(t0):
        raise CheckError("no decision instant for the hold")
    if t0.min() - HOLD_S < t[0] or t0.max() + HOLD_S > t[-1]:
        raise CheckError("a hold window runs outside the waveform")
    mid = sample(t, dif, t0)
    if np.any(mid == 0):
        raise CheckError("op - on is zero at a decision instant")
    return 100 * np.abs(sample(t, dif, t0 + HOLD_S) - sample(t, dif, t0 - HOLD_S)) / np.abs(mid)


def hold_of_mean_pct(t, dif, t0):
    """The hold of the mean of dif over the instants, each aligned on its own t0."""
    t0 = np.atleast_1d(np.asarray(t0, dtype=float))
    if not len(t0):
        raise CheckError("no decision instant for the hold")
    if t0.min() - HOLD_S < t[0] or t0.max() + HOLD_S > t[-1]:
        raise CheckError("a hold window runs outside the waveform")
    early, mid, late = (float(np.mean(sample(t, dif, t0 + s))) for s in (-HOLD_S, 0.0, HOLD_S))
    if mid == 0:
        raise CheckError("the mean op - on is zero at the decision instant")
    return 100 * abs(late - early) / abs(mid)


def levels_v(t, op, on, t0):
    """min(op, on) and (op + on) / 2 at each instant."""
    a, b = sample(t, op, t0), sample(t, on, t0)
    return np.minimum(a, b), 0.5 * (a + b)


# ---------------------------------------------------------------- latch

def rails_mv(t, nets, names, vdd, start=None, stop=None):
    """1000 max(v - VDD) and 1000 max(-v) over [start, stop] and the named nets."""
    if not names:
        raise CheckError("no latch nets given")
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise CheckError(f"fewer than two time points from {start:.4e} to {stop:.4e} s")
    values = np.array([net(nets, name)[window] for name in names])
    return 1000 * float(np.max(values - vdd)), 1000 * float(np.max(-values))


# ---------------------------------------------------------------- figures

def clock_figures(t, nets, phases, vdd, start=None, stop=None):
    """name = value lines of each phase's edges and the worst; phases maps a
    label (p0) to its net."""
    lines = []
    worst_rise = worst_fall = -math.inf
    for label, name in phases.items():
        rise, fall = clock_edges(t, net(nets, name), vdd, start, stop)
        worst_rise, worst_fall = max(worst_rise, rise.max()), max(worst_fall, fall.max())
        lines.append(f"clock_rise_ps_{label} = {rise.max():.2f}")
        lines.append(f"clock_fall_ps_{label} = {fall.max():.2f}")
    return [f"clock_rise_ps = {worst_rise:.2f}", f"clock_fall_ps = {worst_fall:.2f}"] + lines


def overlap_figure(t, nets, pairs, vdd, start=None, stop=None):
    """clock_overlap_ps over samplers given as (ck net, ckb net) pairs."""
    worst = max(overlap_ps(t, net(nets, ck), net(nets, ckb), vdd, start, stop).max() for ck, ckb in pairs)
    return f"clock_overlap_ps = {worst:.2f}"


def rail_figures(t, nets, names, vdd, start=None, stop=None):
    over, under = rails_mv(t, nets, names, vdd, start, stop)
    return [f"latch_over_vdd_mv = {over:.1f}", f"latch_under_gnd_mv = {under:.1f}"]


def read_plan(path):
    """The supply (V) and the input of each evaluation (mV) of a sampler_tb run:
    a line 'vdd_v = V', a line 'levels_mv', then one level a line."""
    if not os.path.exists(path):
        raise CheckError(f"no {path}")
    with open(path) as f:
        lines = [line.strip() for line in f if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("vdd_v = ") or lines[1] != "levels_mv":
        raise CheckError(f"{path} does not start with 'vdd_v = ' and 'levels_mv'")
    try:
        vdd = float(lines[0].split(" = ")[1])
        levels = np.array([float(x) for x in lines[2:]])
    except ValueError as error:
        raise CheckError(f"{path}: {error}")
    if not vdd > 0:
        raise CheckError(f"{path}: supply {vdd} V")
    return vdd, levels


# sampler_tb's nets: phase label to net, the samplers' (ck, ckb), the sampler
# under test's clock, regeneration clock and summer outputs
TB_PHASES = {"p0": "ck", "p4": "ckb", "p2": "ck2", "p6": "ckb2"}
TB_PAIRS = (("ck", "ckb"), ("ckb", "ck"), ("ck2", "ckb2"), ("ckb2", "ck2"))
TB_SAMPLER = {"ck": "ck", "ckd": "x1.xregen.ckd", "op": "x1.op", "on": "x1.on"}
# the first evaluation starts from the operating point: the deck does not check it
TB_WARM = 1


def tb_figures(run, latch):
    """name = value lines of a sampler_tb run folder."""
    t, nets = load(run)
    vdd, levels = read_plan(os.path.join(run, "plan.txt"))
    if len(levels) <= TB_WARM:
        raise CheckError(f"{len(levels)} evaluations in plan.txt")
    # edges whose whole swing lies in the file: none in its last quarter period
    rises = crossings(t, net(nets, TB_SAMPLER["ck"]), 0.5 * vdd, True)
    if len(rises) < 2:
        raise CheckError("fewer than two rises of ck")
    stop = t[-1] - float(np.median(np.diff(rises))) / 4
    lines = clock_figures(t, nets, TB_PHASES, vdd, stop=stop)
    lines.append(overlap_figure(t, nets, TB_PAIRS, vdd, stop=stop))

    # decision instants: one a rise of ck, one level each
    names = TB_SAMPLER
    tck, t0 = decision_instants(t, net(nets, names["ck"]), net(nets, names["ckd"]), vdd, stop=stop)
    if len(t0) < len(levels):
        raise CheckError(f"{len(t0)} evaluations in the waveforms, fewer than the {len(levels)} levels")
    t0, levels = t0[TB_WARM:len(levels)], levels[TB_WARM:]
    op, on = net(nets, names["op"]), net(nets, names["on"])
    dif = op - on
    ones, zeros = levels >= FULL_MV, levels <= -FULL_MV
    small = np.abs(levels) <= SMALL_MV
    for name, chosen in (("ones", ones), ("zeros", zeros), ("small inputs", small)):
        if not np.any(chosen):
            raise CheckError(f"no evaluation of {name} in plan.txt")
    lines.append(f"summer_hold_one_pct = {hold_pct(t, dif, t0[ones]).max():.2f}")
    lines.append(f"summer_hold_zero_pct = {hold_pct(t, dif, t0[zeros]).max():.2f}")
    low, cm = levels_v(t, op, on, t0)
    lines.append(f"summer_low_small_v = {low[small].min():.4f}")
    lines.append(f"summer_low_full_v = {low[ones | zeros].min():.4f}")
    lines.append(f"summer_cm_v = {cm.mean():.4f}")
    lines += rail_figures(t, nets, latch, vdd)
    lines.append(f"summer_evaluations = {len(t0)}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="sampler checks of a sampler_tb run folder")
    sub = parser.add_subparsers(dest="command", required=True)
    tb = sub.add_parser("tb", help="a benches/sampler_tb.sp run folder")
    tb.add_argument("run")
    tb.add_argument("--latch", required=True,
                    help="comma-separated nets of the latch rail check (q,qb and the latch's own nodes)")
    args = parser.parse_args(argv)
    latch = [name for name in args.latch.split(",") if name]
    try:
        lines = tb_figures(args.run, latch)
    except CheckError as error:
        print(f"sampler_check: {error}", file=sys.stderr)
        return 1
    for line in lines:
        value = line.split(" = ")[1]
        if not math.isfinite(float(value)):
            print(f"sampler_check: {line} is not a number", file=sys.stderr)
            return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
