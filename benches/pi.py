"""Interpolator phase over the 64 codes

Reads the sweep runs of benches/pi.tcl (wave.txt with waves.txt naming its
columns, plan.txt with the codes and switch times) and prints name = value
figures.  Anything missing or out of shape stops with an error.
"""

import argparse
import os
import sys

import numpy as np

import blocks

CODES = 64


class PiError(Exception):
    pass


# ---------------------------------------------------------------- reading

def load(run):
    """Time and named columns of a run's wave.txt (the blocks bench's reader)."""
    try:
        return blocks.load(run, finite=True)
    except blocks.BlocksError as error:
        raise PiError(str(error)) from None


def read_plan(run):
    path = os.path.join(run, "plan.txt")
    if not os.path.exists(path):
        raise PiError(f"{run}: no plan.txt")
    plan = {}
    with open(path) as f:
        for line in f:
            if "=" not in line:
                raise PiError(f"{path}: unparsed line {line.strip()!r}")
            key, value = line.split("=", 1)
            plan[key.strip()] = value.strip()
    for key in ("codes", "switch0_s", "dwell_s", "period_s", "periods", "warm_s"):
        if key not in plan:
            raise PiError(f"{path}: no {key}")
    try:
        codes = [int(item) for item in plan["codes"].split(",")]
        numbers = {key: float(plan[key]) for key in ("switch0_s", "dwell_s", "period_s", "periods", "warm_s")}
    except ValueError as error:
        raise PiError(f"{path}: {error}")
    return codes, numbers


def first_after(times, start, stop):
    hits = times[(times >= start) & (times < stop)]
    if len(hits) == 0:
        raise PiError(f"no edge between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    return float(hits[0])


# ---------------------------------------------------------------- one sweep

def sweep_phases(t, col, codes, plan, vdd):
    """p0's phase at each code of one sweep, in seconds after the I leg's
    upward zero crossing (mod the period): {code: phase}.  Also the p0 to
    p4 skew and the smallest distance of a converter edge from its switch."""
    for net in ("xclk.ci", "p0", "p4"):
        if net not in col:
            raise PiError(f"no net {net}")
    period = plan["period_s"]
    switch0 = plan["switch0_s"]
    dwell = plan["dwell_s"]
    ci = blocks.crossings(t, col["xclk.ci"], vdd / 2)
    p0 = blocks.crossings(t, col["p0"], vdd / 2)
    p4 = blocks.crossings(t, col["p4"], vdd / 2)

    # p4 against p0 on the first code, the two periods before the sweep
    a = first_after(p0, switch0 - 2.5 * period, switch0)
    b = first_after(p4, switch0 - 2.5 * period, switch0)
    skew = ((b - a) % (2 * period)) - period
    if abs(skew) > 0.25 * period:
        raise PiError(f"p4 sits {skew * 1e12:.1f} ps from half a 4 GHz period after p0")

    phases = {}
    margins = []
    # the edge read is the dwell's last
    settle = (int(plan["periods"]) - 1) * period
    for i, code in enumerate(codes):
        start = switch0 + i * dwell + settle
        edge = first_after(ci, start + 0.2 * period, start + 1.2 * period)
        margins.append(edge - start)
        # the phase edge this converter edge makes: p0 or p4
        e0 = p0[(p0 > edge) & (p0 < edge + 0.5 * period)]
        e4 = p4[(p4 > edge) & (p4 < edge + 0.5 * period)]
        if len(e0) + len(e4) != 1:
            raise PiError(f"code {code}: {len(e0)} p0 and {len(e4)} p4 edges after its converter edge")
        value = float(e0[0]) if len(e0) else float(e4[0]) - skew
        phases[code] = value % period
    margin = min(margins)
    if margin < 0.24 * period or max(margins) > 0.84 * period:
        raise PiError(f"a converter edge sits {margin * 1e12:.1f} ps from its code switch")
    return phases, skew, margin


# ---------------------------------------------------------------- the table

def unwrap(phases, period):
    """Phases of codes 0, 1, ... (mod period) as a rising table: each code
    within half a period of the one before plus a nominal step."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) < 2:
        raise PiError("fewer than two phases")
    if not np.all(np.isfinite(phases)):
        raise PiError("a phase is not a number")
    step = period / CODES
    table = [phases[0]]
    for value in phases[1:]:
        expected = table[-1] + step
        table.append(expected + ((value - expected + period / 2) % period - period / 2))
    return np.array(table)


def figures(table, period):
    """INL, DNL and steps of a table of codes 0..64 (64 the wrap of 0), in
    seconds; degrees are of the period."""
    table = np.asarray(table, dtype=float)
    if len(table) != CODES + 1:
        raise PiError(f"{len(table)} codes in the table, not {CODES + 1}")
    if not np.all(np.isfinite(table)):
        raise PiError("a code's phase is not a number")
    codes = np.arange(CODES)
    line = np.polyfit(codes, table[:CODES], 1)
    inl = table[:CODES] - np.polyval(line, codes)
    steps = np.diff(table)
    mean = np.mean(steps)
    deg = 360.0 / period
    return {
        "inl_deg": float(np.max(np.abs(inl)) * deg),
        "inl_ps": float(np.max(np.abs(inl)) * 1e12),
        "dnl_deg": float(np.max(np.abs(steps - mean)) * deg),
        "monotonic": int(np.all(steps > 0)),
        "step_mean_deg": float(mean * deg),
        "step_min_deg": float(np.min(steps) * deg),
        "step_max_deg": float(np.max(steps) * deg),
        "span_deg": float((table[CODES - 1] - table[0]) * deg),
        "inl_worst_code": int(np.argmax(np.abs(inl))),
        "dnl_worst_code": int(np.argmax(np.abs(steps - mean))),
    }


def combine(sweeps, period):
    """Codes 0..64 from the sweeps, each a ({code: phase}, first code) pair:
    a code's settled phase where a sweep started on it (its warm-up), else
    the mean of its swept phases, which cancels the lag to first order.
    Also the widest gap between two sweeps at a swept code."""
    tables = []
    for phases, first in sweeps:
        if sorted(phases) != list(range(CODES + 1)):
            raise PiError(f"codes measured: {sorted(phases)}, not 0..{CODES}")
        tables.append((unwrap([phases[c] for c in range(CODES + 1)], period), first))
    # every table on the first one's code 0, within half a period
    ref = tables[0][0][0]
    tables = [(table - np.round((table[0] - ref) / period) * period, first) for table, first in tables]
    result = []
    apart = 0.0
    for code in range(CODES + 1):
        settled = [table[code] for table, first in tables if first == code]
        swept = [table[code] for table, first in tables if first != code]
        if len(swept) > 1:
            apart = max(apart, max(swept) - min(swept))
        result.append(np.mean(settled) if settled else np.mean(swept))
    return np.array(result), float(apart)


# ---------------------------------------------------------------- main

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--run", action="append", required=True, help="sweep run folder")
    args = parser.parse_args(argv)
    try:
        sweeps = []
        skews = []
        margins = []
        period = None
        for run in args.run:
            codes, plan = read_plan(run)
            if period is not None and plan["period_s"] != period:
                raise PiError(f"{run}: another period")
            period = plan["period_s"]
            t, col = load(run)
            if t[-1] < plan["switch0_s"] + len(codes) * plan["dwell_s"] - 2e-12:
                raise PiError(f"{run}: the run stops at {t[-1] * 1e9:.4f} ns, before its sweep ends")
            phases, skew, margin = sweep_phases(t, col, codes, plan, args.vdd)
            sweeps.append((phases, codes[0]))
            skews.append(skew)
            margins.append(margin)
        table, apart = combine(sweeps, period)
        out = figures(table, period)
    except PiError as error:
        print(f"pi.py: {error}", file=sys.stderr)
        return 1
    deg = 360.0 / period
    out["closure_deg"] = float((table[CODES] - table[0] - period) * deg)
    out["sweeps_apart_deg"] = apart * deg
    out["p0_code0_ps"] = float(table[0] * 1e12)
    out["p4_skew_ps"] = float(max(skews, key=abs) * 1e12)
    out["switch_margin_ps"] = float(min(margins) * 1e12)
    for key, value in out.items():
        if isinstance(value, int):
            print(f"{key} = {value}")
        else:
            print(f"{key} = {value:.4f}")
    # the table for the reader, apart from the figures
    print("pi.py: phase of codes 0..64 from code 0, degrees: "
          + " ".join(f"{(v - table[0]) * deg:.2f}" for v in table), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
