"""Sampler offsets from the offset bench's run logs

Each log holds, for samplers 0..n-1 of one mismatch seed, the calibrated
code and reversal count (cal_code, cal_rev) and, for every threshold search
NAME, the final bracket (NAME_lo, NAME_hi, mV at the bench input above the
reference) with its start (NAME_centre) and half-width (NAME_bracket).
A threshold is the middle of its bracket.  The tap pair's own offset at a
tap code is the middle of the thresholds with the previous decision one and
zero, less the trimmed threshold at tap code zero.

The forced deck's log holds mismatch-free samplers at forced trims
(forced_trim), each searched at tap code zero (tap0) and at the tap codes;
its figure at a trim is the tap-on mid-point less the same sampler's tap-0
threshold.

    python offset.py report --samplers 8 --tap-codes 15,13 --model-tap 13
        --resolution 0.5 --reversals-needed 2 --run 1=seed_1/run.log ...
        --forced forced_trims/run.log --forced-trims 8,16,32,48,56
"""

import argparse
import json
import math
import re
import sys

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
# a search that never moved one end of its bracket: the threshold lies
# outside.  The logs print six significant digits (3e-4 mV off at 100 mV),
# and a search's ends are whole resolution steps apart.
EDGE_MV = 0.01


class OffsetError(Exception):
    pass


def read_log(path):
    """'name = value' lines of an ngspice log as a dict of floats."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as err:
        raise OffsetError(f"{path}: {err}")
    if "sieslice run complete" not in text:
        raise OffsetError(f"{path}: the run did not reach its end")
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise OffsetError(f"{path}: {match.group(1)} is {match.group(2)}")
        values[match.group(1)] = value
    return values


def need(values, key, where):
    if key not in values:
        raise OffsetError(f"{where}: no {key}")
    return values[key]


def search(values, name, j, resolution, where):
    """Threshold (mV), bracket width and whether it ended at an end of its bracket."""
    low = need(values, f"{name}_lo{j}", where)
    high = need(values, f"{name}_hi{j}", where)
    centre = need(values, f"{name}_centre{j}", where)
    bracket = need(values, f"{name}_bracket", where)
    width = high - low
    if width < 0 or width > resolution + EDGE_MV:
        raise OffsetError(f"{where}: {name} of sampler {j} ends {width:.4f} mV wide, not {resolution}")
    clipped = abs(low - (centre - bracket)) < EDGE_MV or abs(high - (centre + bracket)) < EDGE_MV
    return (low + high) / 2, width, clipped


def sampler(values, j, codes, resolution, where):
    """One sampler's figures from its seed's log."""
    result = {
        "code": int(need(values, f"cal_code{j}", where)),
        "reversals": int(need(values, f"cal_rev{j}", where)),
        "clipped": [],
    }
    # the approximation's code and the dithering moves, where the log has them
    for key in ("sar", "moves"):
        if f"cal_{key}{j}" in values:
            result[key] = int(values[f"cal_{key}{j}"])
    widths = []
    for name in ["untrimmed", "residual"] + [f"tap{c}_prev{p}" for c in codes for p in (1, 0)]:
        threshold, width, clipped = search(values, name, j, resolution, where)
        result[name] = threshold
        widths.append(width)
        if clipped:
            result["clipped"].append(name)
    for code in codes:
        one = result[f"tap{code}_prev1"]
        zero = result[f"tap{code}_prev0"]
        result[f"tap{code}_mid"] = (one + zero) / 2
        result[f"tap{code}_pair"] = (one + zero) / 2 - result["residual"]
        result[f"tap{code}_worth"] = (one - zero) / 2 / code
    result["width"] = max(widths)
    return result


def report(runs, samplers, codes, model_tap, resolution, reversals_needed):
    """Figures over every sampler of every seed.  runs: [(seed, values)]."""
    if model_tap not in codes:
        raise OffsetError(f"the model's tap code {model_tap} was not searched")
    table = []
    unsettled = 0
    for seed, values in runs:
        where = f"seed {seed}"
        unsettled += int(need(values, "unsettled_reads", where))
        for j in range(samplers):
            entry = sampler(values, j, codes, resolution, where)
            entry["seed"] = seed
            entry["sampler"] = j
            table.append(entry)
    if not table:
        raise OffsetError("no samplers")
    if unsettled:
        raise OffsetError(f"{unsettled} decisions read between the rails: a latch had not settled")
    # A residual beyond its bracket is reported at the bracket's end, a lower
    # bound that fails the row; any other search out of its bracket is no figure.
    for entry in table:
        bad = [name for name in entry["clipped"] if name != "residual"]
        if bad:
            raise OffsetError(f"seed {entry['seed']} sampler {entry['sampler']}: "
                              f"{', '.join(bad)} outside the search bracket")

    def worst(key):
        return max(abs(entry[key]) for entry in table)

    untrimmed = [entry["untrimmed"] for entry in table]
    mean = sum(untrimmed) / len(untrimmed)
    sigma = math.sqrt(sum((u - mean) ** 2 for u in untrimmed) / (len(untrimmed) - 1)) if len(untrimmed) > 1 else 0.0
    figures = {
        "samples": len(table),
        "untrimmed_mv": worst("untrimmed"),
        "untrimmed_sigma_mv": sigma,
        "residual_mv": worst("residual"),
        "residual_clipped": sum("residual" in entry["clipped"] for entry in table),
        "resolution_mv": max(entry["width"] for entry in table),
        "cal_reversals": sum(entry["reversals"] >= reversals_needed for entry in table),
        "cal_reversals_min": min(entry["reversals"] for entry in table),
        "cal_code_min": min(entry["code"] for entry in table),
        "cal_code_max": max(entry["code"] for entry in table),
    }
    for code in codes:
        figures[f"residual_tap{code}_mv"] = worst(f"tap{code}_mid")
        figures[f"tap{code}_pair_mv"] = worst(f"tap{code}_pair")
        figures[f"tap{code}_worth_mv"] = sum(entry[f"tap{code}_worth"] for entry in table) / len(table)
    figures["model_tap_code"] = model_tap
    figures["residual_model_tap_mv"] = figures[f"residual_tap{model_tap}_mv"]
    return figures, table


def forced_report(values, trims, codes, model_tap, resolution):
    """Figures of the forced deck: at each trim and tap code, the mid-point of
    the thresholds after a one and a zero less the tap-0 threshold."""
    where = "forced deck"
    if model_tap not in codes:
        raise OffsetError(f"the model's tap code {model_tap} was not searched")
    if not trims:
        raise OffsetError("no forced trims")
    if int(need(values, "unsettled_reads", where)):
        raise OffsetError(f"{where}: decisions read between the rails: a latch had not settled")
    table = []
    for j, trim in enumerate(trims):
        forced = need(values, f"forced_trim{j}", where)
        if forced != trim:
            raise OffsetError(f"{where}: sampler {j} ran at trim {forced:g}, not {trim}")
        entry = {"trim": trim, "sampler": j}
        for name in ["tap0"] + [f"tap{c}_prev{p}" for c in codes for p in (1, 0)]:
            threshold, _, clipped = search(values, name, j, resolution, where)
            if clipped and name == "tap0":
                raise OffsetError(f"{where}: {name} of sampler {j} (trim {trim}) outside the search bracket")
            # a tap threshold past the bracket is a result: no input in it
            # gives the other decision
            entry[name] = None if clipped else threshold
        for code in codes:
            one, zero = entry[f"tap{code}_prev1"], entry[f"tap{code}_prev0"]
            entry[f"tap{code}_midpoint"] = None if one is None or zero is None else (one + zero) / 2 - entry["tap0"]
        table.append(entry)
    if f"forced_trim{len(trims)}" in values:
        raise OffsetError(f"{where}: more samplers than the {len(trims)} forced trims")
    figures = {}
    for entry in table:
        figures[f"trim{entry['trim']}_threshold_mv"] = entry["tap0"]
    for entry in table:
        for code in codes:
            if entry[f"tap{code}_midpoint"] is None:
                figures[f"tap{code}_beyond_bracket_trim{entry['trim']}"] = 1
            else:
                figures[f"tap{code}_midpoint_trim{entry['trim']}_mv"] = entry[f"tap{code}_midpoint"]
        if entry[f"tap{model_tap}_midpoint"] is not None:
            figures[f"tap_model_midpoint_trim{entry['trim']}_mv"] = entry[f"tap{model_tap}_midpoint"]
    for code in codes:
        found = [abs(entry[f"tap{code}_midpoint"]) for entry in table if entry[f"tap{code}_midpoint"] is not None]
        if not found:
            raise OffsetError(f"{where}: every search at tap {code} ended outside its bracket")
        figures[f"tap{code}_midpoint_worst_mv"] = max(found)
        figures[f"tap{code}_beyond_bracket"] = len(table) - len(found)
    figures["tap_model_midpoint_worst_mv"] = figures[f"tap{model_tap}_midpoint_worst_mv"]
    figures["tap_model_beyond_bracket"] = figures[f"tap{model_tap}_beyond_bracket"]
    return figures, table


def format_figures(figures):
    lines = []
    for key, value in figures.items():
        if isinstance(value, int):
            lines.append(f"{key} = {value}")
        else:
            lines.append(f"{key} = {value:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    rep = sub.add_parser("report")
    rep.add_argument("--run", action="append", required=True, help="SEED=LOG")
    rep.add_argument("--samplers", type=int, required=True)
    rep.add_argument("--tap-codes", required=True)
    rep.add_argument("--model-tap", type=int, required=True)
    rep.add_argument("--resolution", type=float, required=True)
    rep.add_argument("--reversals-needed", type=int, required=True)
    rep.add_argument("--json", help="every sampler's figures")
    rep.add_argument("--forced", required=True, help="the forced deck's log")
    rep.add_argument("--forced-trims", required=True, help="its trims, one a sampler, comma-separated")
    rep.add_argument("--forced-json", help="the forced deck's figures a sampler")
    args = parser.parse_args(argv)
    try:
        codes = [int(word) for word in args.tap_codes.split(",")]
        runs = []
        for item in args.run:
            seed, sep, path = item.partition("=")
            if not sep or not path:
                raise OffsetError(f"--run {item}: not SEED=LOG")
            runs.append((seed, read_log(path)))
        figures, table = report(runs, args.samplers, codes, args.model_tap,
                                args.resolution, args.reversals_needed)
        trims = [int(word) for word in args.forced_trims.split(",")]
        forced, forced_table = forced_report(read_log(args.forced), trims, codes,
                                             args.model_tap, args.resolution)
    except (OffsetError, ValueError) as err:
        print(f"offset.py: {err}", file=sys.stderr)
        return 1
    # each seed's calibrated codes and reversal counts, samplers 0..n-1
    for seed, _ in runs:
        mine = [entry for entry in table if entry["seed"] == seed]
        print(f"seed {seed}: codes {' '.join(str(entry['code']) for entry in mine)},"
              f" reversals {' '.join(str(entry['reversals']) for entry in mine)}", file=sys.stderr)
        if all("moves" in entry for entry in mine):
            print(f"seed {seed}: codes after the approximation {' '.join(str(entry['sar']) for entry in mine)},"
                  f" moves (2 up, 1 down) {' '.join(str(entry['moves']) for entry in mine)}", file=sys.stderr)
    if args.json:
        with open(args.json, "w") as f:
            json.dump(table, f, indent=1)
    if args.forced_json:
        with open(args.forced_json, "w") as f:
            json.dump(forced_table, f, indent=1)
    print(format_figures({**figures, **forced}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
