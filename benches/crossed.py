"""Crossed-corner page

Writes doc/crossed.md from the case folders that benches/crossed.tcl leaves
in build/crossed: each crossing, its bench's figures against the rows of
signoff/sieslice.limits.toml and signoff/sieslice.toml, and what failed.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# figures of the summary table, by bench
SUMMARY = {
    "blocks": [("margin_left_ui", "margin left (UI)"), ("margin_right_ui", "margin right (UI)"),
               ("model_eye_mv", "model eye (mV)"), ("pda_eye_input_mv", "input eye (mV)"),
               ("pi_code", "code"), ("dfe_tap", "tap")],
    "pad": [("rl_db", "return loss (dB)"), ("cap_receiver_ff", "receiver (fF)")],
    "lane": [("errors", "errors"), ("bits_checked", "bits"), ("eye_mv", "eye (mV)"),
             ("model_eye_mv", "model eye (mV)"), ("model_error_pct", "model error (%)"),
             ("pad_mid_vs_vref_mv", "pad mid - vref (mV)"), ("cal_reversals", "samplers nulled"),
             ("edge_offset_max_ps", "edge offset (ps)"), ("lock_offset_abs_ps", "lock offset (ps)"),
             ("margin_left_ui", "margin left (UI)"), ("margin_right_ui", "margin right (UI)")],
    "pi": [("inl_deg", "INL (°)"), ("dnl_deg", "DNL (°)"), ("monotonic", "monotonic"),
           ("step_mean_deg", "mean step (°)")],
    "offset": [("samples", "samples"), ("untrimmed_mv", "untrimmed (mV)"), ("residual_mv", "residual (mV)"),
               ("residual_tap15_mv", "at tap 15 (mV)"), ("residual_model_tap_mv", "at model tap (mV)"),
               ("cal_reversals", "reversed twice")],
}


# The cause of a failed attempt, where it was found, by case and commit
CAUSES = {
    ("blocks_ss_cold", "43b128bf472e"): (
        "The cause is in its light_aggressor run's log: \"Timestep too small; time = 1.2e-08,"
        " timestep = 1.25e-24\". The light runs are quiet for most of their 12 ns, so they step"
        " at the 1 ps maximum and reach the round stop time within a rounding error. The last"
        " step then falls below one ULP of the time and ngspice stalls. The light runs now end"
        " half a step off the 1 ps grid (commit df6f15a)."),
    ("offset_ff_rc_high", "f301a5242a5e"): (
        "All four seed decks stopped at 0.53 ns with \"Timestep too small\" at the summer's"
        " calibration node, at the 2 ps maximum step of the small decks. The same deck runs"
        " through at 1 ps and at 1.5 ps. A run that stops this way at 2 ps is now repeated"
        " once at 1 ps (commit 569308c), and the bench prints how many were."),
}


def cases():
    """The case table of benches/crossed.tcl, in its order"""
    out = subprocess.run(["tclsh", os.path.join(ROOT, "benches", "crossed.tcl"), "--list"],
                         capture_output=True, text=True, check=True).stdout
    table = []
    for line in out.splitlines():
        name, bench, base, overrides, about = line.split("\t")
        table.append(dict(name=name, bench=bench, base=base, overrides=overrides.split(), about=about))
    if not table:
        raise SystemExit("crossed.py: benches/crossed.tcl lists no case")
    return table


def key_values(path):
    values = {}
    with open(path) as f:
        for line in f:
            key, sep, value = line.partition(" = ")
            if sep:
                values[key.strip()] = value.strip()
    return values


def figures(path):
    values = {}
    with open(path) as f:
        for line in f:
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def rows():
    """Every [[spec]] row of the lock and of the project's own file"""
    found = []
    for name, origin in (("sieslice.limits.toml", "locked"), ("sieslice.toml", "project")):
        with open(os.path.join(ROOT, "signoff", name), "rb") as f:
            for spec in tomllib.load(f).get("spec", []):
                found.append(dict(spec, origin=origin))
    return found


def setting(case):
    """Process, supplies, temperature and R/C factor the case ran at"""
    entry = corner.corner(case["base"])
    overrides = dict(item.split("=", 1) for item in case["overrides"])
    entry, rest = corner.crossed(entry, overrides)
    params = dict(entry["params"])
    params.update(rest)
    return dict(process=entry["process"], vdd=float(entry["vdd"]),
                vdd_tx=float(entry.get("vdd_tx", entry["vdd"])), temp=float(entry["temp"]),
                rfac=float(params["rfac"]), cfac=float(params["cfac"]))


def judge(row, value):
    if value is None:
        return "not printed"
    if "min" not in row and "max" not in row:
        return "reported"
    short = ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])
    if row.get("stretch"):
        return "below stretch" if short else "met (stretch)"
    return "**missed**" if short else "met"


def bar(row):
    unit = row.get("unit", "")
    if "min" in row:
        return f"≥ {row['min']:g} {unit}".strip()
    if "max" in row:
        return f"≤ {row['max']:g} {unit}".strip()
    return "no bar"


def number(value):
    if value is None:
        return "–"
    return f"{value:.4g}"


def attempts(case):
    """Earlier failed attempts of a case, oldest first"""
    found = []
    n = 1
    while True:
        result = load(case, f".failed{n}")
        if result is None:
            return found
        found.append(result)
        n += 1


def load(case, suffix=""):
    folder = os.path.join(ROOT, "build", "crossed", case["name"] + suffix)
    meta_path = os.path.join(folder, "case.txt")
    if not os.path.exists(meta_path):
        return None
    meta = key_values(meta_path)
    figs = figures(os.path.join(folder, "figures.txt"))
    with open(os.path.join(folder, "progress.txt")) as f:
        progress = f.read().strip().splitlines()
    return dict(meta=meta, figures=figs, progress=progress)


def page(table, results, specs):
    out = []
    add = out.append
    add("# Crossed corners")
    add("")
    add("<!-- Generated by benches/crossed.py from the runs of `make crossed`"
        " (benches/crossed.tcl). Do not edit: rerun the target. -->")
    add("")
    add("The corners that signoff holds pair slow transistors with the low supply, hot and"
        " slow R and C, and fast transistors with the high supply, cold and fast R and C."
        " The crossed corners break those pairings: transistors against temperature, supply"
        " and R/C spread, and the two dies' rails split against each other. You run them"
        " once each with `make crossed`, outside signoff and CI, because they take about"
        " five CPU-hours. Each run is one bench of `benches/sieslice.tcl` at a named corner"
        " with overrides on top (`temp=`, `vdd=`, `vdd_tx=`, `rfac=`, `cfac=`), so everything"
        " else (cwire, mismatch seeds, line rate) is the base corner's. The small decks (the"
        " blocks, pad, pi and offset benches) ran at a 1 ps maximum time step up to commit"
        " bfcef01 and at 2 ps after it; each case below names its commit.")
    add("")
    add("With `vdd_tx=` the driver and the aggressor, with their bench data and enable, run"
        " on the transmit die's supply, while the receiver's supplies, its termination, the"
        " aggressor's termination and the 0.75 vdd reference stay on `vdd`. The line's"
        " mid-level then moves by about a quarter of the difference against the reference,"
        " which the lane bench prints as `pad_mid_vs_vref_mv`.")
    add("")
    add("Rows are judged here as signoff would judge them at a locked corner, although"
        " signoff holds none of them at these crossings. The last column names the corners at"
        " which signoff holds each row. Rows that signoff runs at other parameters (every wire"
        " load doubled, 20 Gb/s) are not run at the crossings and are left out. A stretch row"
        " gates nothing.")
    add("")

    add("## Crossings")
    add("")
    add("| case | bench | base | overrides | process | vdd rx (V) | vdd tx (V) | temp (°C) | rfac, cfac | what it crosses |")
    add("|---|---|---|---|---|---|---|---|---|---|")
    for case in table:
        s = setting(case)
        add(f"| {case['name']} | {case['bench']} | {case['base']} | {' '.join(case['overrides']) or '–'}"
            f" | {s['process']} | {s['vdd']:g} | {s['vdd_tx']:g} | {s['temp']:g} | {s['rfac']:g}, {s['cfac']:g}"
            f" | {case['about']} |")
    add("")

    add("## Results")
    add("")
    for bench in ("blocks", "pad", "lane", "pi", "offset"):
        chosen = [c for c in table if c["bench"] == bench]
        if not chosen:
            continue
        heads = SUMMARY[bench]
        add(f"### {bench}")
        add("")
        add("| case | status | " + " | ".join(label for _, label in heads) + " |")
        add("|---|---|" + "---|" * len(heads))
        for case in chosen:
            result = results.get(case["name"])
            if result is None:
                add(f"| {case['name']} | not run | " + " | ".join("–" for _ in heads) + " |")
                continue
            status = result["meta"].get("status", "?")
            cells = [number(result["figures"].get(key)) for key, _ in heads]
            add(f"| {case['name']} | {status} | " + " | ".join(cells) + " |")
        add("")

    add("## Each case")
    add("")
    for case in table:
        result = results.get(case["name"])
        add(f"### {case['name']}")
        add("")
        if result is None:
            add(f"Not run: `tclsh benches/sieslice.tcl {case['bench']} --corner {case['base']}"
                f" {' '.join(case['overrides'])}` has no result in build/crossed.")
            add("")
            continue
        for earlier in result.get("attempts", []):
            old = earlier["meta"]
            tail = [line for line in earlier["progress"] if line.strip()][-3:]
            add(f"An earlier attempt at commit {old.get('commit', '?')} ({old.get('started', '?')})"
                f" failed after {int(old.get('wall_s', 0)) / 60:.1f} min. Its last lines:")
            add("")
            add("```")
            add("\n".join(tail))
            add("```")
            add("")
            cause = CAUSES.get((case["name"], old.get("commit")))
            if cause:
                add(cause)
                add("")
        meta = result["meta"]
        about = case["about"][0].upper() + case["about"][1:]
        add(f"{about}. Command `tclsh benches/sieslice.tcl {case['bench']} --corner"
            f" {case['base']} {' '.join(case['overrides'])}`, commit {meta.get('commit', '?')},"
            f" run folder `{meta.get('folder', '?')}`, started {meta.get('started', '?')},"
            f" {int(meta.get('wall_s', 0)) / 60:.1f} min wall with {meta.get('workers', '?')} ngspice"
            f" processes at a time. Status: {meta.get('status', '?')}.")
        figs = result["figures"]
        if "blocks_cpu_min" in figs:
            add(f"The characterisation took {figs['blocks_cpu_min']:.1f} CPU-min.")
        add("")
        # a row held at other parameters (wire load doubled, 20 Gb/s) is not run here
        mine = [r for r in specs if r["figure"].split(".")[0] == case["bench"] and "at" not in r]
        if mine:
            add("| row | origin | figure | value | bar | result | signoff holds it at |")
            add("|---|---|---|---|---|---|---|")
            for row in mine:
                key = row["figure"].split(".", 1)[1]
                value = figs.get(key)
                held = ", ".join(row.get("corners", ["every corner"]))
                add(f"| {row['name']} | {row['origin']} | {row['figure']} | {number(value)} | {bar(row)}"
                    f" | {judge(row, value)} | {held} |")
            add("")
        if meta.get("status") != "ok":
            tail = [line for line in result["progress"] if line.strip()][-6:]
            add("The bench stopped. Its last lines:")
            add("")
            add("```")
            add("\n".join(tail))
            add("```")
            add("")
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    table = cases()
    results = {}
    for case in table:
        result = load(case)
        if result is not None:
            result["attempts"] = attempts(case)
            results[case["name"]] = result
        print(f"crossed.py: {case['name']}: {'found' if result else 'not run'}", file=sys.stderr)
    text = page(table, results, rows())
    with open(args.out, "w") as f:
        f.write(text)


if __name__ == "__main__":
    main()
