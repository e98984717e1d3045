"""Blocks bench figures: pulses, summer and clock path into char.json

Reads the run folders of benches/blocks.tcl (wave.txt with waves.txt naming
its columns, plan.txt for the summer and code runs), writes char.json in the
format of the model's input and prints name = value figures.  Every figure
comes from a run that reached its end; anything missing or out of shape
stops with an error.
"""

import argparse
import json
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.char import CharError, parse  # noqa: E402
from model.pulse import Pulse  # noqa: E402

BOLTZMANN = 1.380649e-23
GAMMA = 1.0          # channel thermal noise factor of the summer's input pair
PULSE_UI = 42        # pulse length written, in UI (the model needs >= 40)
PULSE_STEPS = 20     # samples a UI in char.json
FINE = 0.25e-12      # grid the runs are compared on
SPLICE_UI = 1        # the light tail is matched over the full run's last UI
REACH_CODE = 15     # the tap's top code, whose reach the specification sets
IN_MV = [-150, -100, -50, -20, -10, -5, -2, 2, 5, 10, 20, 50, 100, 150]


class BlocksError(Exception):
    pass


# ---------------------------------------------------------------- waveforms

def load(run, finite=False):
    """Time and named columns of a run's wave.txt; finite: every value a number."""
    wave = os.path.join(run, "wave.txt")
    names_path = os.path.join(run, "waves.txt")
    for path in (wave, names_path):
        if not os.path.exists(path):
            raise BlocksError(f"{run}: no {os.path.basename(path)}")
    with open(names_path) as f:
        names = [line.strip() for line in f if line.strip()]
    try:
        data = np.loadtxt(wave, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BlocksError(f"{wave} is unreadable: {error}")
    if data.shape[0] < 10 or data.shape[1] != len(names) + 1:
        raise BlocksError(f"{wave} has {data.shape} values for {len(names)} nets")
    if finite and not np.all(np.isfinite(data)):
        raise BlocksError(f"{wave} holds values that are not numbers")
    t = data[:, 0]
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], {name: data[keep, k + 1] for k, name in enumerate(names)}


def read_plan(run):
    path = os.path.join(run, "plan.txt")
    if not os.path.exists(path):
        raise BlocksError(f"{run}: no plan.txt")
    plan = {}
    with open(path) as f:
        for line in f:
            if "=" in line:
                key, value = line.split("=", 1)
                plan[key.strip()] = value.strip()
    return plan


def plan_list(plan, key, kind=float):
    if key not in plan:
        raise BlocksError(f"plan has no {key}")
    return [item if kind is str else kind(item) for item in plan[key].split(",")]


def crossings(t, v, level, rising=True):
    """Times where v crosses level (rising or falling), interpolated."""
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def first_after(times, start, stop=math.inf):
    hits = times[(times >= start) & (times < stop)]
    if len(hits) == 0:
        raise BlocksError(f"no crossing between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    return hits[0]


def on_grid(t, v, grid):
    return np.interp(grid, t, v)


# ---------------------------------------------------------------- pulses

def difference(run, base, nets, start, stop):
    """(run - base) of the first net less the second, on the fine grid."""
    grid = np.arange(start, stop, FINE)
    result = []
    for t, col in (run, base):
        for net in nets:
            if net not in col:
                raise BlocksError(f"no net {net}")
        if t[-1] < stop - 2 * FINE:
            raise BlocksError(f"a run ends at {t[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
        value = on_grid(t, col[nets[0]], grid)
        if len(nets) > 1:
            value = value - on_grid(t, col[nets[1]], grid)
        result.append(value)
    return grid, result[0] - result[1]


def splice(full, light, ui):
    """Full-deck step (from 0) continued by the light deck's step, offset
    so that the two agree on average over the full step's last UI."""
    n_ui = int(round(ui / FINE))
    if len(light) <= len(full) or len(full) < 2 * n_ui:
        raise BlocksError("light run shorter than the full run")
    offset = np.mean(full[-n_ui:]) - np.mean(light[len(full) - n_ui:len(full)])
    return np.concatenate((full, light[len(full):] + offset)), offset


def pulse_of(step, ui):
    """step(t) - step(t - ui) on the fine grid (step is zero before 0)."""
    n_ui = int(round(ui / FINE))
    delayed = np.concatenate((np.zeros(n_ui), step[:-n_ui]))
    return step - delayed


def settle_time(step, final, band):
    """First time after which the step stays within band of final."""
    outside = np.nonzero(np.abs(step - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= len(step) - 1:
        raise BlocksError("the step is not settled within the light run")
    return (outside[-1] + 1) * FINE


def superpose(pulse, bits, ui, length):
    n_ui = int(round(ui / FINE))
    total = np.zeros(length)
    for k, bit in enumerate(bits):
        if bit:
            shift = k * n_ui
            total[shift:] += pulse[:length - shift]
    return total


def write_samples(values, ui):
    """The fine-grid values at PULSE_STEPS a UI, PULSE_UI UI long, in mV."""
    n = PULSE_UI * PULSE_STEPS
    times = np.arange(n) * ui / PULSE_STEPS
    grid = np.arange(len(values)) * FINE
    if times[-1] > grid[-1]:
        raise BlocksError("the pulse is shorter than 40 UI")
    return [round(float(v) * 1e3, 4) for v in np.interp(times, grid, values)]


def superposition(loaded, pulse, victim_gin, pattern, summer, gin, launch, ui):
    """F10: the pattern run against the sum of its pulses, in mV."""
    pattern_stop = loaded["pattern"][0][-1]
    pattern_stop = launch + math.floor((pattern_stop - launch) / FINE) * FINE
    bits = [int(b) for b in pattern]
    _, measured = difference(loaded["pattern"], loaded["base"], summer, launch, pattern_stop)
    predicted = superpose(pulse, bits, ui, len(measured))
    error = np.max(np.abs(measured - predicted))
    peak = np.max(np.abs(measured))
    # at the pulse's peak and each UI from it, where a sampler reads it
    cursor = int(np.argmax(pulse))
    n_ui = int(round(ui / FINE))
    instants = np.arange(cursor % n_ui, len(measured), n_ui)
    error_samples = np.max(np.abs(measured - predicted)[instants])
    # the same at D0's gin, its own kickback included
    _, measured_gin = difference(loaded["pattern"], loaded["base"], gin, launch, pattern_stop)
    predicted_gin = superpose(pulse_of(victim_gin, ui), bits, ui, len(measured_gin))
    error_gin = np.max(np.abs(measured_gin - predicted_gin[:len(measured_gin)]))
    return {
        "superposition_gin_error_mv": error_gin * 1e3,
        "superposition_error_mv": error * 1e3,
        "superposition_peak_mv": peak * 1e3,
        "superposition_error_at_samples_mv": error_samples * 1e3,
    }


def pulse_figures(runs, ui, pulse_bit, pattern):
    keys = ["base", "victim", "aggressor", "light_base", "light_step", "light_aggressor"]
    if pattern:
        keys.append("pattern")
    loaded = {key: load(runs[key]) for key in keys}
    launch = pulse_bit * ui
    # The pulses are taken at the pad against the reference, which is gin -
    # gref at DC: gin also carries its own sampler's kickback, which depends
    # on the input level and comes with the summer's transfer (the summer
    # bench holds it at the same pad).
    summer = ("pad", "ref")
    gin = ("xslice.xs0.xsummer.gin", "xslice.xs0.xsummer.gref")
    other = ("xslice.xs2.xsummer.gin", "xslice.xs2.xsummer.gref")
    stop = min(loaded[k][0][-1] for k in ("base", "victim", "aggressor"))
    stop = launch + math.floor((stop - launch) / FINE) * FINE

    # before the launch a run and the baseline are one deck
    _, before = difference(loaded["victim"], loaded["base"], summer, 0.2e-9, launch)
    _, victim = difference(loaded["victim"], loaded["base"], summer, launch, stop)
    _, victim_gin = difference(loaded["victim"], loaded["base"], gin, launch, stop)
    _, victim_gin2 = difference(loaded["victim"], loaded["base"], other, launch, stop)
    _, aggressor = difference(loaded["aggressor"], loaded["base"], summer, launch, stop)
    light_stop = min(loaded[k][0][-1] for k in ("light_base", "light_step", "light_aggressor"))
    _, light = difference(loaded["light_step"], loaded["light_base"], summer, launch, light_stop)
    _, light_agg = difference(loaded["light_aggressor"], loaded["light_base"], summer, launch, light_stop)

    step, offset = splice(victim, light, ui)
    agg_step, agg_offset = splice(aggressor, light_agg, ui)
    final = np.mean(step[-int(round(ui / FINE)):])
    if abs(final) < 0.05:
        raise BlocksError(f"victim step of {final * 1e3:.1f} mV: the driver did not step")
    warmup = settle_time(step, final, 1e-3)
    slope_end = (step[-1] - step[-int(round(1e-9 / FINE))]) / 1e-9

    pulse = pulse_of(step, ui)
    agg_pulse = pulse_of(agg_step, ui)

    # levels: the baseline's summer input over its last 4 GHz period,
    # carried to settled by the light run's own remaining tail
    t_b, col_b = loaded["base"]
    window = (t_b >= stop - 4 * ui) & (t_b <= stop)
    zero_now = np.mean(col_b[summer[0]][window] - col_b[summer[1]][window])
    t_l, col_l = loaded["light_base"]
    light_level = col_l["pad"] - col_l["ref"]
    light_now = np.mean(light_level[(t_l >= stop - 4 * ui) & (t_l <= stop)])
    zero = zero_now + (light_level[-1] - light_now)
    one = zero + final

    checked = superposition(loaded, pulse, victim_gin, pattern, summer, gin, launch, ui) if pattern else {}

    # the step's slope each ns after its launch (H5)
    per_ns = int(round(1e-9 / FINE))
    tail = []
    for k in range(1, int(len(step) * FINE / 1e-9)):
        i = k * per_ns
        tail.append(round(float((step[i] - step[i - per_ns // 4]) / 0.25e-9 * 1e-9 * 1e3), 4))

    cursor = int(np.argmax(pulse))
    figures = {
        "pulse_cursor_mv": pulse[cursor] * 1e3,
        "pulse_cursor_ps": cursor * FINE * 1e12,
        "pulse_h1_mv": pulse[cursor + int(round(ui / FINE))] * 1e3,
        "pulse_hm1_mv": pulse[cursor - int(round(ui / FINE))] * 1e3,
        "aggressor_peak_mv": agg_pulse[np.argmax(np.abs(agg_pulse))] * 1e3,
        "zero_level_mv": zero * 1e3,
        "one_level_mv": one * 1e3,
        "step_final_mv": final * 1e3,
        "warmup_ns": warmup * 1e9,
        "step_slope_end_mv_per_ns": slope_end * 1e3 * 1e-9,
        "splice_offset_mv": offset * 1e3,
        "splice_aggressor_offset_mv": agg_offset * 1e3,
        "full_run_ns": (stop - launch) * 1e9,
        "before_launch_mv": np.max(np.abs(before)) * 1e3,
        "gin_step_apart_mv": np.max(np.abs(victim_gin - victim)) * 1e3,
        "gin_step_apart_median_mv": np.median(np.abs(victim_gin - victim)) * 1e3,
        "gin_data_samplers_apart_mv": np.max(np.abs(victim_gin - victim_gin2)) * 1e3,
    }
    figures.update(checked)
    block = {
        "source": ("schematic: tx_driver, lane/pkg.sp, pad, rx_term, the whole receiver (eight "
                   "rx_sampler inputs, clocks running at code 0), mismatch-free; pad - ref (the summer "
                   "input gin - gref at DC; gin adds its own sampler's level-dependent kickback, which "
                   "the summer's transfer holds) less a baseline run; the step's tail after "
                   f"{(stop - launch) * 1e9:.3f} ns "
                   "from the driver and package alone (no receiver), offset to meet the full run "
                   "over its last UI"),
        "dt_ps": round(ui / PULSE_STEPS * 1e12, 6),
        "t0_ps": 0.0,
        "victim_mv": write_samples(pulse, ui),
        "aggressor_mv": write_samples(agg_pulse, ui),
        "zero_level_mv": round(zero * 1e3, 3),
        "one_level_mv": round(one * 1e3, 3),
        "tail_mv_per_ns": tail,
        "warmup_ns": round(warmup * 1e9, 3),
    }
    if pattern:
        block["superposition"] = {"bits": pattern,
                                  "max_error_mv": round(checked["superposition_error_mv"], 3),
                                  "peak_mv": round(checked["superposition_peak_mv"], 3)}
    return block, figures


# ---------------------------------------------------------------- clock

def phase_times(t, col, vdd, start):
    """Rising crossings of p0..p7 in each complete cycle after start:
    rows of p0..p7 and the next p0."""
    cross = []
    for k in range(8):
        name = f"p{k}"
        if name not in col:
            raise BlocksError(f"no phase {name}")
        cross.append(crossings(t, col[name], vdd / 2))
    rows = []
    for t0 in cross[0][cross[0] >= start]:
        row = [t0]
        for k in range(1, 8):
            hits = cross[k][(cross[k] > row[-1])]
            if len(hits) == 0:
                break
            row.append(hits[0])
        nxt = cross[0][cross[0] > row[-1]]
        if len(row) < 8 or len(nxt) == 0:
            break
        row.append(nxt[0])
        rows.append(row)
    if not rows:
        raise BlocksError("no complete cycle of the eight phases")
    return np.array(rows)


def spacings(rows, period):
    spacing = np.mean(np.diff(rows, axis=1), axis=0)
    if np.any(spacing < 0.25 * period / 8) or np.any(spacing > 1.75 * period / 8):
        raise BlocksError(f"phase spacings {np.round(spacing * 1e12, 2)} ps are out of order")
    return spacing


def edge_offsets(rows):
    row = np.mean(rows, axis=0)
    return np.array([row[2 * k + 1] - (row[2 * k] + row[2 * k + 2]) / 2 for k in range(4)])


def duty(t, v, level, start):
    return float(np.mean(duties(t, v, level, start)))


def duties(t, v, level, start):
    """High fraction of each complete period after start."""
    rises = crossings(t, v, level, True)
    falls = crossings(t, v, level, False)
    rises = rises[rises >= start]
    values = []
    for r0, r1 in zip(rises[:-1], rises[1:]):
        f = falls[(falls > r0) & (falls < r1)]
        if len(f) != 1:
            raise BlocksError("converter output has no single fall in a period")
        values.append((f[0] - r0) / (r1 - r0))
    if not values:
        raise BlocksError("converter output has no complete period")
    return np.array(values)


def code_sweep(code_runs, vdd, period8):
    """Converter edge of each code from the code runs: {code: [(time,
    settled)]}, settled for a run's first code, held since the warm-up."""
    times = {}
    margins = []
    for run in code_runs:
        t, col = load(run)
        plan = read_plan(run)
        codes = plan_list(plan, "codes", int)
        switch0 = float(plan["switch0_s"])
        dwell = float(plan["dwell_s"])
        # the edge read is the dwell's last
        settle = (int(plan.get("periods", 1)) - 1) * period8
        if "xclk.ci" not in col:
            raise BlocksError(f"{run}: no xclk.ci")
        rises = crossings(t, col["xclk.ci"], vdd / 2)
        for i, code in enumerate(codes):
            start = switch0 + i * dwell
            edge = first_after(rises, start + settle + 0.2 * period8, start + settle + 1.2 * period8)
            margins.append(edge - start - settle)
            times.setdefault(code, []).append((edge, i == 0))
    if sorted(set(times)) != list(range(65)):
        raise BlocksError(f"codes measured: {sorted(set(times))}, not 0..64")
    margin = min(margins)
    if margin < 0.24 * period8 or max(margins) > period8 - 0.16 * period8:
        raise BlocksError(f"a converter edge sits {margin * 1e12:.1f} ps from its code switch")
    return times


def code_table(times, period8, p0_base):
    """p0's edge at codes 0..63, unwrapped from p0 at code 0 (baseline): a
    code's settled edge where a run started on it, else the mean of its
    swept edges (up and down).  Also the widest spread of a code's swept
    edges and the closure, code 64's settled edge less code 0's and a period."""
    step = period8 / 64
    settled0 = [value for value, settled in times[0] if settled]
    if not settled0:
        raise BlocksError("no run starts at code 0")
    ref = settled0[0]
    table = []
    spread = 0.0
    best = {}
    for code in range(65):
        rel = {True: [], False: []}
        for value, settled in times[code]:
            deviation = (value - ref - code * step + period8 / 2) % period8 - period8 / 2
            rel[settled].append(code * step + deviation)
        if len(rel[False]) > 1:
            spread = max(spread, max(rel[False]) - min(rel[False]))
        best[code] = np.mean(rel[True]) if rel[True] else np.mean(rel[False])
    closure = best[64] - best[0] - period8
    table = [p0_base + best[c] for c in range(64)]
    return np.array(table), spread, closure


def clock_figures(runs, vdd, ui, seeds):
    period = 4 * ui
    period8 = 2 * ui
    t, col = load(runs["base"])
    rows = phase_times(t, col, vdd, t[-1] - 2.99 * period)
    if len(rows) < 2:
        raise BlocksError("the baseline holds fewer than two cycles of the phases")
    spacing = spacings(rows[-1:], period)
    settling = np.max(np.abs(np.diff(rows, axis=1)[-1] - np.diff(rows, axis=1)[-2]))
    offsets = edge_offsets(rows[-1:])
    p0_base = rows[-1][0] % period
    ci_base = crossings(t, col["xclk.ci"], vdd / 2)
    ci_base = ci_base[ci_base > t[-1] - 2 * period][0]

    times = code_sweep([runs[k] for k in sorted(runs) if k.startswith("code")], vdd, period8)
    table, overlap, closure = code_table(times, period8, p0_base)
    ci_small = [value for value, settled in times[0] if settled][0] % period8
    steps = np.diff(table)
    line = np.polyfit(np.arange(64), table, 1)
    inl = table - np.polyval(line, np.arange(64))

    seed_spacing = []
    seed_duty = []
    duty_settling = 0.0
    for seed in seeds:
        ts, cs = load(runs[f"seed{seed}"])
        srows = phase_times(ts, cs, vdd, ts[-1] - 1.99 * period)
        seed_spacing.append(spacings(srows, period))
        # the last two complete periods: the last one's duty, and what it still moves
        start = ts[-1] - 3.2 * period8
        both = [duties(ts, cs[net], vdd / 2, start) for net in ("xclk.ci", "xclk.cq")]
        if min(len(values) for values in both) < 2:
            raise BlocksError("a seed run holds fewer than two converter periods")
        seed_duty.append([float(values[-1]) for values in both])
        duty_settling = max([duty_settling] + [abs(values[-1] - values[-2]) for values in both])
    seed_spacing = np.array(seed_spacing)
    seed_duty = np.array(seed_duty)
    if len(seeds) > 1 and np.max(np.ptp(seed_spacing, axis=0)) < 1e-15:
        raise BlocksError("every seed gives the same spacings: the seeds draw no mismatch")

    figures = {
        "p0_code0_ps": p0_base * 1e12,
        "code_step_ps": np.mean(steps) * 1e12,
        "code_step_min_ps": np.min(steps) * 1e12,
        "code_step_max_ps": np.max(steps) * 1e12,
        "code_inl_ps": np.max(np.abs(inl)) * 1e12,
        "code_span_ps": (table[63] - table[0]) * 1e12,
        "code_closure_ps": closure * 1e12,
        "code_up_down_apart_ps": overlap * 1e12,
        "code0_converter_apart_ps": ((ci_small - ci_base + period8 / 2) % period8 - period8 / 2) * 1e12,
        "spacing_min_ps": np.min(spacing) * 1e12,
        "spacing_settling_ps": settling * 1e12,
        "spacing_max_ps": np.max(spacing) * 1e12,
        "edge_offset_max_ps": np.max(np.abs(offsets)) * 1e12,
    }
    if seeds:
        figures.update({
            "seed_spacing_min_ps": np.min(seed_spacing) * 1e12,
            "seed_spacing_max_ps": np.max(seed_spacing) * 1e12,
            "seed_duty_min_pct": np.min(seed_duty) * 100,
            "seed_duty_max_pct": np.max(seed_duty) * 100,
            "seed_duty_settling_pct": duty_settling * 100,
        })
    block = {
        "source": ("schematic: clock_path; p0 at code 0 and the spacings from the pulse baseline "
                   "(the whole receiver, mismatch-free); the code-dependent part from the clock path "
                   "alone (converter edge per code, one 8 GHz period a code, the mean of a sweep up "
                   "and a sweep down); "
                   + ("seeds: the receiver alone with mm_sigma = 0.01" if seeds else
                      "no mismatch seeds (codes only: the lane bench measures its own phases)")),
        "code_ps": [round(float(v) * 1e12, 4) for v in table],
        "spacing_ps": [round(float(v) * 1e12, 4) for v in spacing],
        "seeds": list(seeds),
        "spacing_seeds_ps": [[round(float(v) * 1e12, 4) for v in row] for row in seed_spacing],
        "duty_seeds_pct": [[round(float(v) * 100, 3) for v in row] for row in seed_duty],
        "edge_offset_ps": [round(float(v) * 1e12, 4) for v in offsets],
    }
    return block, figures


# ---------------------------------------------------------------- summer

def evaluations(t, col, sampler, clock, vdd, plan, half):
    """Per cycle of a summer run after its warm-up (None before): clock
    crossing, regeneration instant, op - on there, tail voltage, output
    common mode, the other sampler's q."""
    period = float(plan["period_s"])
    first = float(plan["first_s"])
    cycles = int(plan["cycles"])
    ck = crossings(t, col[clock], vdd / 2)
    regen_net = f"{sampler}.{plan['regen_probe']}"
    if regen_net not in col:
        raise BlocksError(f"no regeneration clock {regen_net}")
    regen = crossings(t, col[regen_net], vdd / 2)
    other = "qb" if sampler == "xa" else "qa"
    # the warm-up cycles are not read (the first one starts from power-up)
    rows = [None] * int(plan["warm_cycles"])
    for k in range(len(rows), cycles):
        nominal = first + k * period + half * period / 2
        edge = first_after(ck, nominal - 0.1 * period, nominal + 0.3 * period)
        instant = first_after(regen, edge, edge + 0.35 * period)
        value = lambda net: float(np.interp(instant, t, col[net]))
        rows.append({
            "edge": edge, "regen": instant,
            "out": value(f"{sampler}.op") - value(f"{sampler}.on"),
            "cm": (value(f"{sampler}.op") + value(f"{sampler}.on")) / 2,
            "tail": value(f"{sampler}.xsummer.tail"),
            "kick": value(f"{sampler}.xsummer.kick"),
            "input": value(f"{sampler}.xsummer.gin") - value(f"{sampler}.xsummer.gref"),
            "prev": value(other) > vdd / 2,
        })
    return rows


def invert(levels, outs, value):
    """Input of a monotonic transfer for an output value."""
    levels = np.asarray(levels, float)
    outs = np.asarray(outs, float)
    if np.any(np.diff(outs) <= 0):
        raise BlocksError("the summer's transfer is not monotonic")
    if value < outs[0] or value > outs[-1]:
        raise BlocksError(f"output {value * 1e3:.1f} mV beyond the measured transfer")
    return float(np.interp(value, outs, levels))


def isf_figures(taus, outs, early, late):
    """Sampling instant (centroid) and window (FWHM) from step outputs.
    A step from -a to +a at tau gives out(tau); early and late are the
    outputs for +a and -a over the whole window."""
    taus = np.asarray(taus, float)
    cdf = (early - np.asarray(outs, float)) / (early - late)
    if cdf[0] > 0.15 or cdf[-1] < 0.85:
        raise BlocksError(f"steps from {taus[0]:.0f} to {taus[-1]:.0f} ps do not span the aperture "
                          f"(fractions {cdf[0]:.2f} to {cdf[-1]:.2f})")
    norm = (cdf - cdf[0]) / (cdf[-1] - cdf[0])
    centroid = taus[-1] - np.trapezoid(norm, taus)
    median = float(np.interp(0.5, np.maximum.accumulate(norm), taus))
    mids = (taus[1:] + taus[:-1]) / 2
    density = np.diff(norm) / np.diff(taus)
    peak = int(np.argmax(density))
    half = density[peak] / 2
    left = mids[0]
    for i in range(peak, 0, -1):
        if density[i - 1] < half:
            left = np.interp(half, [density[i - 1], density[i]], [mids[i - 1], mids[i]])
            break
    right = mids[-1]
    for i in range(peak, len(density) - 1):
        if density[i + 1] < half:
            right = np.interp(half, [density[i + 1], density[i]], [mids[i + 1], mids[i]])
            break
    return centroid, median, right - left


def noise(gain, c_out, temp_c):
    """Input-referred rms noise: output kT/C and the pair's thermal noise
    over the evaluation (its integrated gm is gain x c_out)."""
    kt = BOLTZMANN * (temp_c + 273.15)
    output = 2 * kt / c_out / gain ** 2
    pair = 4 * kt * GAMMA / (gain * c_out)
    return math.sqrt(output + pair), math.sqrt(output), math.sqrt(pair)


def millivolts(values):
    return [round(float(x) * 1e3, 3) for x in values]


def null_offset(levels, raw, offset):
    """The transfer with the input shifted by the systematic offset, as
    calibration leaves it; a level shifted past either end of the measured
    transfer extended along that end's segment."""
    ends = {}
    for i in (0, -1):
        j = (0, 1) if i == 0 else (-2, -1)
        ends[i] = (raw[j[1]] - raw[j[0]]) / (levels[j[1]] - levels[j[0]])
    nulled = []
    for x in levels:
        y = x + offset
        if y < levels[0]:
            nulled.append(float(raw[0] + ends[0] * (y - levels[0])))
        elif y > levels[-1]:
            nulled.append(float(raw[-1] + ends[-1] * (y - levels[-1])))
        else:
            nulled.append(float(np.interp(y, levels, raw)))
    return np.array(nulled)


def gain_transfer(run, vdd):
    """Both samplers' op - on at each level of a gain run: levels (V, rising),
    the rows of each sampler and its outputs in the levels' order."""
    t, col = load(run)
    plan = read_plan(run)
    warm = int(plan["warm_cycles"])
    levels = np.array(plan_list(plan, "levels_mv")[warm:]) * 1e-3
    if sorted(levels * 1e3) != sorted(IN_MV):
        raise BlocksError(f"{run}: the gain run's levels are not the interface's in_mv")
    rows = {s: evaluations(t, col, s, ck, vdd, plan, half)[warm:]
            for s, ck, half in (("xa", "pa", 0), ("xb", "pb", 1))}
    order = np.argsort(levels)
    outs = {s: np.array([r["out"] for r in rows[s]])[order] for s in rows}
    return levels[order], rows, outs, plan


def previous_transfers(runs, vdd, offset, suffix=""):
    """Sampler a's transfer at a fixed tap code after a one and after a
    zero, offset removed as in the code-0 transfer: {code: (one, zero)}."""
    transfers = {}
    for name in ("summer_prev_mid" + suffix, "summer_prev_high" + suffix):
        t, col = load(runs[name])
        plan = read_plan(runs[name])
        warm = int(plan["warm_cycles"])
        code = int(plan["code"])
        levels = plan_list(plan, "levels_mv")
        signs = plan_list(plan, "signs", int)
        evs = evaluations(t, col, "xa", "pa", vdd, plan, 0)
        outs = {1: {}, -1: {}}
        for k in range(warm, len(levels)):
            ev = evs[k]
            if ev["prev"] != (signs[k] > 0):
                raise BlocksError(f"{name}: cycle {k}: b's decision before a is not the one set up")
            outs[signs[k]][levels[k]] = ev["out"]
        pair = []
        for sign in (1, -1):
            if sorted(outs[sign]) != sorted(IN_MV):
                raise BlocksError(f"{name}: levels after a {'one' if sign > 0 else 'zero'}: "
                                  f"{sorted(outs[sign])}")
            raw = np.array([outs[sign][x] for x in sorted(IN_MV)])
            if np.any(np.diff(raw) <= 0):
                raise BlocksError(f"{name}: the transfer at code {code} is not monotonic")
            pair.append(null_offset(np.array(sorted(IN_MV)) * 1e-3, raw, offset))
        transfers[code] = tuple(pair)
    return transfers


def trim_transfers(runs, vdd, trims):
    """At each other trim code: the code-0 transfer and those after a one and
    a zero, each trim's own offset removed, as the lane's calibration (input
    at ref, taps at 0) leaves a sampler whose mismatch that trim cancels.
    {trim: (offset, code-0 transfer, {code: (one, zero)})}"""
    tables = {}
    for trim in trims:
        suffix = f"_t{trim}"
        levels, _, outs, plan = gain_transfer(runs["summer_gain" + suffix], vdd)
        if int(plan["trim"]) != trim:
            raise BlocksError(f"summer_gain{suffix} ran at trim {plan['trim']}")
        raw = (outs["xa"] + outs["xb"]) / 2
        if np.any(np.diff(raw) <= 0):
            raise BlocksError(f"summer_gain{suffix}: the transfer is not monotonic")
        offset = invert(levels, raw, 0.0)
        tables[trim] = (offset, null_offset(levels, raw, offset),
                        previous_transfers(runs, vdd, offset, suffix))
    return tables


def summer_figures(runs, vdd, cfac, temp_c, tail_farad, kick_farad, other_trims=()):
    # transfer: both samplers, one level a cycle
    levels, rows, outs, plan = gain_transfer(runs["summer_gain"], vdd)
    warm = int(plan["warm_cycles"])
    raw = (outs["xa"] + outs["xb"]) / 2
    offset = invert(levels, raw, 0.0)
    nulled = null_offset(levels, raw, offset)
    small = np.abs(levels) <= 2.5e-3
    gain = float(np.polyfit(levels[small], nulled[small], 1)[0])
    if gain <= 0:
        raise BlocksError(f"summer gain {gain:.2f}: inverted or dead")
    apart = np.max(np.abs(outs["xa"] - outs["xb"]))

    # output capacitance from the charge the outputs gave the tail at small
    # inputs: the tail capacitor's, and the kick capacitor's above its own
    # swing (both start empty)
    quiet = [r for s in rows for r, x in zip(rows[s], plan_list(plan, "levels_mv")[warm:]) if abs(x) <= 10]
    if tail_farad is None or kick_farad is None:
        raise BlocksError("the summer's tail and kick capacitors are not given")
    c_tail, c_kick = tail_farad * cfac, kick_farad * cfac
    c_out = float(np.mean([(c_tail * r["tail"] + c_kick * (r["tail"] - r["kick"])) / (2 * (vdd - r["cm"]))
                           for r in quiet]))
    if c_out <= 0:
        raise BlocksError(f"output capacitance {c_out * 1e15:.2f} fF from the tail's charge")
    sigma, sigma_out, sigma_pair = noise(gain, c_out, temp_c)

    # transfers at the mid and top tap codes, the decision before known, at
    # trim 32 and the other trims (the lane's model eye reads them; the
    # margins do not, so the blocks bench runs without them)
    previous, trims = None, {}
    if "summer_prev_mid" in runs:
        previous = previous_transfers(runs, vdd, offset)
        trims = {**trim_transfers(runs, vdd, other_trims), 32: (offset, nulled, previous)}
    trim_codes = sorted(trims)

    # taps: sampler a at its expected threshold, b's decision before it known
    transfer_a = outs["xa"]
    shifts = {}
    dn15 = None
    for name in ("summer_tap_low", "summer_tap_high"):
        t, col = load(runs[name])
        plan = read_plan(runs[name])
        warm = int(plan["warm_cycles"])
        codes = plan_list(plan, "codes", int)
        signs = plan_list(plan, "signs", int)
        guess = float(plan["tap_guess_mv"]) * 1e-3
        evs = evaluations(t, col, "xa", "pa", vdd, plan, 0)
        for k in range(warm, len(codes)):
            ev = evs[k]
            if ev["prev"] != (signs[k] > 0):
                raise BlocksError(f"{name}: cycle {k}: b's decision before a is not the one set up")
            level = signs[k] * codes[k] * guess
            # out = T(level - shift) on the code-0 transfer T
            shift = level - invert(levels, transfer_a, ev["out"])
            if signs[k] > 0:
                shifts.setdefault(codes[k], []).append(shift)
            else:
                dn15 = shift
    if sorted(shifts) != list(range(16)) or dn15 is None:
        raise BlocksError(f"tap codes measured: {sorted(shifts)}")
    tap = np.array([np.mean(shifts[c]) for c in range(16)])
    codes = np.arange(16)
    per_code = float(np.sum(codes * tap) / np.sum(codes * codes))

    # aperture: steps across each sampler's window; a step's time at the pad
    # is the bench's step time plus the bench-to-pad delay of the quiet steps
    # back (the pulses are taken at the pad)
    taus_all, outs_all, early, late = {}, {}, {}, {}
    for name in ("summer_aperture_early", "summer_aperture_late"):
        t, col = load(runs[name])
        plan = read_plan(runs[name])
        warm = int(plan["warm_cycles"])
        taus = plan_list(plan, "taus", str)
        for s, ck, half in (("xa", "pa", 0), ("xb", "pb", 1)):
            evs = evaluations(t, col, s, ck, vdd, plan, half)
            steps = plan_list(plan, f"steps_{s[1]}", str)
            backs = plan_list(plan, f"steps_back_{s[1]}", str)
            if len(steps) != len(taus) or len(backs) != len(taus):
                raise BlocksError(f"{name}: step lists do not match the cycles")
            diff = col["in"] - col["ref"]
            falls = crossings(t, diff, 0.0, rising=False)
            delays = [first_after(falls, float(b) - 5e-12, float(b) + 30e-12) - float(b)
                      for b in backs[warm:] if b != "none" and float(b) + 30e-12 < t[-1]]
            if not delays:
                raise BlocksError(f"{name}: no quiet step back")
            delay = float(np.median(delays))
            for k in range(warm, len(taus)):
                ev = evs[k]
                if taus[k] == "early":
                    early.setdefault(s, []).append(ev["out"])
                elif taus[k] == "late":
                    late.setdefault(s, []).append(ev["out"])
                else:
                    taus_all.setdefault(s, []).append(float(steps[k]) + delay - ev["edge"])
                    outs_all.setdefault(s, []).append(ev["out"])
    apertures = {}
    for s in ("xa", "xb"):
        if s not in early or s not in late or s not in taus_all:
            raise BlocksError(f"aperture: sampler {s} has no references or steps")
        order = np.argsort(taus_all[s])
        taus_s = np.array(taus_all[s])[order] * 1e12
        outs_s = np.array(outs_all[s])[order]
        apertures[s] = isf_figures(taus_s, outs_s, np.mean(early[s]), np.mean(late[s]))
    aperture = np.mean([apertures[s][0] for s in apertures])
    window = np.mean([apertures[s][2] for s in apertures])

    figures = {
        "gain_small": gain,
        "summer_offset_mv": offset * 1e3,
        "summer_out_150_mv": nulled[-1] * 1e3,
        "summer_samplers_apart_mv": apart * 1e3,
        "tap_mv_per_code": per_code * 1e3,
        "tap_15_mv": tap[15] * 1e3,
        "tap_15_dn_mv": dn15 * 1e3,
        **({"summer_out_150_one_15_mv": previous[15][0][-1] * 1e3,
            "summer_out_150_zero_15_mv": previous[15][1][-1] * 1e3} if previous else {}),
        **{f"summer_offset_trim_{m}_mv": trims[m][0] * 1e3 for m in trim_codes},
        "aperture_ps": aperture,
        "aperture_median_ps": np.mean([apertures[s][1] for s in apertures]),
        "aperture_samplers_apart_ps": abs(apertures["xa"][0] - apertures["xb"][0]),
        "window_ps": window,
        "summer_cout_ff": c_out * 1e15,
        "noise_mv_rms": sigma * 1e3,
    }
    block = {
        "source": ("schematic: rx_sampler pair (the lane's complementary pair on one phase pair, "
                   "input and aperture referred to the pad, as the pulses are; "
                   "each the other's tap input, each q on a tspc_dff), input through 25 ohm onto a die "
                   "pad, clocks through clkbuf from bench edges, trim 32, mismatch-free; "
                   f"systematic offset {offset * 1e3:.2f} mV removed from out_mv as calibration does"),
        "in_mv": [round(float(x) * 1e3, 3) for x in levels],
        "out_mv": [round(float(x) * 1e3, 3) for x in nulled],
        "gain_small": round(gain, 4),
        "tap_mv_per_code": round(per_code * 1e3, 4),
        "tap_mv": [round(float(x) * 1e3, 4) for x in tap],
        "aperture_ps": round(float(aperture), 3),
        "window_ps": round(float(window), 3),
        "noise_mv_rms": round(sigma * 1e3, 4),
        "noise_source": (
            f"stated, not simulated: output kT/C, 2kT/Co referred by the gain squared "
            f"({sigma_out * 1e3:.3f} mV), with Co = {c_out * 1e15:.2f} fF from the charge the outputs gave "
            f"the tail ({tail_farad * 1e15:g} fF x cfac at its voltage, the {kick_farad * 1e15:g} fF kick "
            f"capacitor above its swing) over the outputs' common-mode drop at the "
            f"regeneration instant; the pair's thermal noise over the evaluation, 4kT gamma/(G Co), "
            f"gamma = {GAMMA}, its integrated gm being G Co ({sigma_pair * 1e3:.3f} mV); the tail's "
            f"kT/C is common mode in the matched pair and adds nothing differential; "
            f"G = {gain:.3f}, T = {temp_c + 273.15:.2f} K"),
    }
    if previous:
        block["previous"] = {
            "codes": sorted(previous),
            "trims": trim_codes,
            "offset_mv": [round(float(trims[m][0]) * 1e3, 3) for m in trim_codes],
            "out_mv": [millivolts(trims[m][1]) for m in trim_codes],
            "out_one_mv": [[millivolts(trims[m][2][c][0]) for c in sorted(previous)] for m in trim_codes],
            "out_zero_mv": [[millivolts(trims[m][2][c][1]) for c in sorted(previous)] for m in trim_codes],
        }
    return block, figures


# ---------------------------------------------------------------- tap reach

def tap_reach(char, code=REACH_CODE):
    """The tap's reach at a code and the reach the pulse needs, in % of the
    main cursor, as the model counts them: the pulse seen through the
    aperture, its main cursor at the pulse's peak and the first post-cursor
    one UI later; the tap moves the threshold by +-tap_mv, so it cancels
    2 tap_mv of the post-cursor."""
    if "tap_mv" not in char.get("summer", {}):
        raise BlocksError("tap reach: the summer has no measured tap table (tap_mv)")
    try:
        c = parse(char, spreads=False)
    except CharError as error:
        raise BlocksError(f"tap reach: {error}")
    h = Pulse(c.t0, c.dt, c.h, c.window)
    cursor = float(h(h.peak))
    post = float(h(h.peak + c.UI))
    if not cursor > 0:
        raise BlocksError(f"tap reach: main cursor {cursor:.3f} mV")
    return {
        "tap_reach_pct": 100 * 2 * float(c.tap_mv(code)) / cursor,
        "tap_reach_pct_needed": 100 * post / cursor,
        "tap_reach_cursor_mv": cursor,
        "tap_reach_post_mv": post,
    }


# ---------------------------------------------------------------- main

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--gbps", type=float, required=True)
    parser.add_argument("--cwire", type=float, required=True)
    parser.add_argument("--cfac", type=float, required=True)
    parser.add_argument("--pulse-bit", type=int, required=True)
    parser.add_argument("--pattern", required=True)
    parser.add_argument("--seeds", required=True)
    parser.add_argument("--generator", required=True)
    parser.add_argument("--tail-farad", type=float, help="rx_summer's Ctail before cfac")
    parser.add_argument("--kick-farad", type=float, help="rx_summer's Ckick before cfac")
    parser.add_argument("--other-trims", default="", help="trim codes besides 32 with transfer runs, comma-separated")
    parser.add_argument("--run", action="append", default=[], help="KEY=FOLDER")
    args = parser.parse_args(argv)
    runs = dict(item.split("=", 1) for item in args.run)
    ui = 1e-9 / args.gbps
    seeds = [int(s) for s in args.seeds.split(",") if s.strip()]
    try:
        pulse, f_pulse = pulse_figures(runs, ui, args.pulse_bit, args.pattern)
        other_trims = [int(x) for x in args.other_trims.split(",") if x.strip()]
        summer, f_summer = summer_figures(runs, args.vdd, args.cfac, args.temp, args.tail_farad, args.kick_farad, other_trims)
        clock, f_clock = clock_figures(runs, args.vdd, ui, seeds)
    except (BlocksError, KeyError) as error:
        raise SystemExit(f"blocks: {error}")
    char = {
        "generator": args.generator,
        "corner": args.corner, "vdd_v": args.vdd, "temp_c": args.temp, "gbps": args.gbps,
        "cwire_f": args.cwire, "ui_ps": round(ui * 1e12, 6),
        "pulse": pulse, "summer": summer, "clock": clock,
    }
    try:
        f_reach = tap_reach(char)
    except BlocksError as error:
        raise SystemExit(f"blocks: {error}")
    # one line a list of numbers
    text = json.dumps(char, indent=1)
    text = re.sub(r"\[\s+([-+0-9.eE,\s]+?)\s+\]", lambda m: "[" + " ".join(m.group(1).split()) + "]", text)
    with open(args.out, "w") as f:
        f.write(text + "\n")
    for figures in (f_pulse, f_summer, f_clock, f_reach):
        for key, value in figures.items():
            print(f"{key} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
