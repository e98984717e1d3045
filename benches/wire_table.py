"""Doubled-wire table

Reads the figures that `signoff run` or `signoff sim` left in spec/values.csv
and writes a markdown table of each binding figure whose stretch row reruns it
with every wire load doubled: the binding row's value at its corner, the
stretch row's value, and the change.  The whole lane with every wire doubled
is a recorded sweep (`make wires2x`): the lane bench's output at each corner
gives the lane's figures at the doubled load beside the binding rows' values.
"""

import argparse
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "sieslice.limits.toml")
VALUES = os.path.join(ROOT, "build", "signoff", "sieslice", "spec", "values.csv")


def log(message):
    print(f"wire_table: {message}", file=sys.stderr)


def femtofarads(farads):
    return f"{farads * 1e15:g} fF"


def shown(path):
    """A path as the command line shows it: from the project's root when inside it"""
    path = os.path.abspath(path)
    inside = os.path.commonpath([path, ROOT]) == ROOT
    return os.path.relpath(path, ROOT) if inside else path


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def same(a, b):
    return a is not None and b is not None and abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def parse_where(where):
    """'ss cwire=3e-16' as ('ss', {'cwire': 3e-16})"""
    words = where.split()
    if not words:
        raise ValueError("empty 'where'")
    params = {}
    for word in words[1:]:
        key, _, value = word.partition("=")
        params[key] = number(value) if number(value) is not None else value
    return words[0], params


def read_values(path):
    """{(row, corner, params as sorted tuple): [(value text, unit)]}"""
    values = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        for line in reader:
            corner, params = parse_where(line["where"])
            key = (line["row"], corner, tuple(sorted(params.items())))
            values.setdefault(key, []).append((line["value"], line.get("unit", "")))
    return values


def worst(entries, row):
    """The worst of a row's values at one place, by its limit"""
    numbers = [number(text) for text, _ in entries]
    if any(value is None for value in numbers):
        return entries[0][0]
    if "min" in row and "max" not in row:
        return entries[numbers.index(min(numbers))][0]
    return entries[numbers.index(max(numbers))][0]


def lookup(values, row, corner, params):
    key = (row["name"], corner, tuple(sorted(params.items())))
    for (name, where, given), entries in values.items():
        if name != key[0] or where != corner or len(given) != len(params):
            continue
        if all(k in params and (same(number(v), number(params[k])) or v == params[k]) for k, v in given):
            return worst(entries, row)
    return None


# The whole lane's figures that the sweep reruns with every wire doubled:
# binding row and corner
SWEPT = [
    ("prbs7_every_corner", "ss"),
    ("prbs7_bits_checked", "ss"),
    ("eye_height_slow", "ss"),
    ("model_match", "ss"),
    ("energy_typical", "tt"),
]


def corners_of(row, limits):
    return row.get("corners") or [entry["name"] for entry in limits["corner"]]


def wire_rows(limits):
    """Stretch rows that rerun a figure with the wire load changed"""
    return [row for row in limits["spec"] if row.get("stretch") and "cwire" in row.get("at", {})]


def binding_row(limits, wire_row, corner):
    """The binding row of the same figure that holds at this corner, at nominal load"""
    for row in limits["spec"]:
        if row.get("stretch") or row.get("at") or row["figure"] != wire_row["figure"]:
            continue
        if corner in corners_of(row, limits):
            return row
    raise ValueError(f"no binding row of {wire_row['figure']} at {corner} for {wire_row['name']}")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) or "none"


def meets(row, value):
    value = number(value)
    if value is None:
        return None
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def change_text(nominal, doubled):
    a, b = number(nominal), number(doubled)
    if a is None or b is None:
        return "–"
    return f"{b - a:+.4g}"


def row_named(limits, name):
    for row in limits["spec"]:
        if row["name"] == name:
            return row
    raise ValueError(f"the limits have no row {name}")


def lane_figures(path):
    """The 'name = number' lines of a lane bench's output"""
    found = {}
    with open(path) as f:
        for line in f:
            words = line.split("=")
            if line.startswith("#") or len(words) != 2:
                continue
            name, value = words[0].strip(), words[1].strip()
            if name.isidentifier() and number(value) is not None:
                found[name] = value
    return found


def swept_value(sweep, row, corner):
    """A binding row's figure in the sweep's lane output at its corner"""
    bench, _, figure = row["figure"].partition(".")
    if bench != "lane":
        raise ValueError(f"{row['name']}: the sweep runs the lane, not {bench}")
    return sweep.get(corner, {}).get(figure)


def line_of(figure, rows, corner, nominal, doubled, unit, limit, verdict, run):
    return "| " + " | ".join([
        f"`{figure}`",
        rows,
        corner,
        nominal if nominal is not None else "not in values.csv",
        doubled if doubled is not None else "not in values.csv",
        change_text(nominal, doubled),
        unit,
        limit,
        {True: "met", False: "**not met**", None: "–"}[verdict],
        run,
    ]) + " |"


def table(limits, values, sweep=None, run="", sweep_run=""):
    """The table's lines, its two wire loads, and the rows whose figures values.csv lacks"""
    corner_wire = {entry["name"]: entry["params"]["cwire"] for entry in limits["corner"]}
    lines = []
    missing = []
    loads = (set(), set())
    for wire_row in wire_rows(limits):
        doubled_wire = float(wire_row["at"]["cwire"])
        for corner in corners_of(wire_row, limits):
            row = binding_row(limits, wire_row, corner)
            loads[0].add(femtofarads(corner_wire[corner]))
            loads[1].add(femtofarads(doubled_wire))
            nominal = lookup(values, row, corner, {})
            doubled = lookup(values, wire_row, corner, dict(wire_row["at"]))
            for name, value in ((row["name"], nominal), (wire_row["name"], doubled)):
                if value is None:
                    missing.append(f"{name} at {corner}")
            lines.append(line_of(row["figure"], f"{row['name']} / {wire_row['name']}", corner, nominal,
                                 doubled, wire_row.get("unit", ""), limit_text(wire_row),
                                 meets(wire_row, doubled), run))
    if sweep is not None:
        for name, corner in SWEPT:
            row = row_named(limits, name)
            doubled_wire = 2 * corner_wire[corner]
            loads[0].add(femtofarads(corner_wire[corner]))
            loads[1].add(femtofarads(doubled_wire))
            nominal = lookup(values, row, corner, {})
            doubled = swept_value(sweep, row, corner)
            if nominal is None:
                missing.append(f"{name} at {corner}")
            if doubled is None:
                missing.append(f"{name} at {corner} in the sweep")
            lines.append(line_of(row["figure"], f"{name} / the sweep", corner, nominal, doubled,
                                 row.get("unit", ""), limit_text(row) + " (the binding bar, reported)",
                                 meets(row, doubled), sweep_run))
    return lines, [", ".join(sorted(load)) for load in loads], missing


def render(lines, loads, command, values_path, run, sweep_run=None):
    header = (f"| figure | binding / doubled row | corner | at {loads[0]} | at {loads[1]} | change | unit "
              "| limit at the doubled load | verdict | doubled figure's run |")
    runs = [f"Run at the nominal load and of the doubled rows: {run.rstrip('.')}."]
    if sweep_run:
        runs.append(f"Run of the whole lane with every wire doubled (the sweep): {sweep_run.rstrip('.')}.")
    text = [
        f"Generated by `{command}` from `{values_path}`; rerun it rather than edit this file.",
        "",
        *[line for run_line in runs for line in (run_line, "")],
        header,
        "|---|---|---|---|---|---|---|---|---|---|",
        *lines,
    ]
    return "\n".join(text) + "\n"


def table_arguments(description):
    """The arguments of a table drawn from signoff's values: its values, limits, output and run"""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--values", default=VALUES, help="signoff's spec/values.csv")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", required=True, help="markdown file to write")
    parser.add_argument("--run", required=True,
                        help="the run that wrote values.csv: command, commit or working tree, date")
    return parser


def main(argv=None):
    parser = table_arguments(__doc__.splitlines()[0])
    parser.add_argument("--sweep", action="append", default=[], metavar="CORNER=PATH",
                        help="the lane bench's output at a corner with every wire doubled (`make wires2x`)")
    parser.add_argument("--sweep-run", default="", help="the sweep's run: command, commit or working tree, date")
    args = parser.parse_args(argv)
    if bool(args.sweep) != bool(args.sweep_run):
        parser.error("--sweep and --sweep-run go together")

    with open(args.limits, "rb") as f:
        limits = tomllib.load(f)
    values = read_values(args.values)
    log(f"{sum(len(entries) for entries in values.values())} values from {args.values}")
    sweep = None
    if args.sweep:
        sweep = {}
        for item in args.sweep:
            corner, _, path = item.partition("=")
            if not corner or not path:
                parser.error(f"--sweep {item}: not CORNER=PATH")
            sweep[corner] = lane_figures(path)
            log(f"{len(sweep[corner])} lane figures at {corner} from {path}")

    lines, loads, missing = table(limits, values, sweep, args.run, args.sweep_run)
    values_path = shown(args.values)
    command = f"python benches/wire_table.py --values {values_path}"
    if os.path.abspath(args.limits) != LIMITS:
        command += f" --limits {shown(args.limits)}"
    for item in args.sweep:
        corner, _, path = item.partition("=")
        command += f" --sweep {corner}={shown(path)}"
    if args.sweep:
        command += f" --sweep-run \"{args.sweep_run}\""
    command += f" --out {shown(args.out)} --run \"{args.run}\""
    with open(args.out, "w") as f:
        f.write(render(lines, loads, command, values_path, args.run, args.sweep_run))
    log(f"{len(lines)} figures into {args.out}")
    if missing:
        log(f"not in {args.values}: {', '.join(missing)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
