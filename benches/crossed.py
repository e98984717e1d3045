"""Crossed-corner page

Writes doc/crossed.md from the case folders that benches/crossed.tcl leaves
in build/crossed: each crossing, its bench's figures against the rows of
signoff/sieslice.limits.toml and signoff/sieslice.toml, and what failed.
With --section it rewrites one generated section of the page alone (the
lock code's drift at tt, or the lane at a fixed reference) and keeps the rest.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
LIST = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eEnaN]+(?:,[-+0-9.eEnaN]+)+)\s*$")

# the sections --section rewrites, by name: their title and their cases
SECTIONS = ("drift", "vref")
PI_CODES = 64
# the drift's two ranges: the override each end sets on the tt corner
RANGES = (("temp", "temperature", "°C"), ("vdd", "supply", "V"))
# the least phase ramp the logic bench gets from the drift
# the logic bench's mission_drift ramp (tb/test_mission.py)
MISSION_RAMP_PS = 40.0
RAMP_MIN_PS = 20.0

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


def lists(path):
    """Comma-separated figures (trims, per-sampler eyes), by name"""
    values = {}
    with open(path) as f:
        for line in f:
            match = LIST.match(line)
            if match:
                values[match.group(1)] = [float(item) for item in match.group(2).split(",")]
    return values


def code_times(path):
    """The interpolator's crossing at each code and the UI, from a char.json"""
    with open(path) as f:
        data = json.load(f)
    code_ps = [float(value) for value in data["clock"]["code_ps"]]
    if len(code_ps) != PI_CODES:
        raise SystemExit(f"crossed.py: {path} holds {len(code_ps)} codes, not {PI_CODES}")
    return code_ps, float(data["ui_ps"])


def code_time(code_ps, ui_ps, code):
    """p0's crossing at any integer code; 64 codes are one 8 GHz period (2 UI)"""
    turns, index = divmod(int(code), PI_CODES)
    return code_ps[index] + turns * 2 * ui_ps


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
    listed = lists(os.path.join(folder, "figures.txt"))
    with open(os.path.join(folder, "progress.txt")) as f:
        progress = f.read().strip().splitlines()
    char = os.path.join(folder, "char.json")
    return dict(meta=meta, figures=figs, lists=listed, progress=progress,
                char=char if os.path.exists(char) else None)


def row_table(case, figs, specs):
    """The case's figures against every row of its bench, as table lines"""
    # a row held at other parameters (wire load doubled, 20 Gb/s) is not run here
    mine = [r for r in specs if r["figure"].split(".")[0] == case["bench"] and "at" not in r]
    if not mine:
        return []
    lines = ["| row | origin | figure | value | bar | result | signoff holds it at |",
             "|---|---|---|---|---|---|---|"]
    for row in mine:
        value = figs.get(row["figure"].split(".", 1)[1])
        held = ", ".join(row.get("corners", ["every corner"]))
        lines.append(f"| {row['name']} | {row['origin']} | {row['figure']} | {number(value)} | {bar(row)}"
                     f" | {judge(row, value)} | {held} |")
    return lines


def overrides_of(case):
    return dict(item.split("=", 1) for item in case["overrides"])


def ran(case, result):
    """Command, commit, run folder, wall and CPU time of a case's run"""
    meta = result["meta"]
    cpu = result["figures"].get("cpu_s")
    text = (f"`tclsh benches/sieslice.tcl {case['bench']} --corner {case['base']}"
            f" {' '.join(case['overrides'])}`".replace(" `", "`") +
            f" ran at commit {meta.get('commit', '?')} in `{meta.get('folder', '?')}`,"
            f" started {meta.get('started', '?')}, {int(meta.get('wall_s', 0)) / 60:.1f} min wall"
            f" with {meta.get('workers', '?')} ngspice processes at a time")
    if cpu is not None:
        text += f" and {cpu / 60:.1f} CPU-min"
    return text + f". Status: {meta.get('status', '?')}."


def stopped(result):
    """The last lines of a case that failed, as page lines"""
    if result["meta"].get("status") == "ok":
        return []
    tail = [line for line in result["progress"] if line.strip()][-6:]
    return ["", f"{result['meta'].get('case', 'The case')} stopped. Its last lines:", "", "```",
            "\n".join(tail), "```"]


def drift_cases(table):
    """The blocks cases at tt: the corner itself and one override a case"""
    return [c for c in table if c["bench"] == "blocks" and c["base"] == "tt" and len(c["overrides"]) <= 1]


def lock_code(result):
    if result is None or result["meta"].get("status") != "ok":
        return None
    return result["figures"].get("pi_code")


def drift(table, results):
    """Each range's ends, their lock codes and the drift in codes and ps"""
    chosen = drift_cases(table)
    centre = next((c for c in chosen if not c["overrides"]), None)
    times = None
    if centre is not None and results.get(centre["name"]) and results[centre["name"]]["char"]:
        times = code_times(results[centre["name"]]["char"])
    ranges = []
    for key, label, unit in RANGES:
        ends = sorted((float(overrides_of(c)[key]), c) for c in chosen if key in overrides_of(c))
        if len(ends) < 2:
            continue
        (low, low_case), (high, high_case) = ends[0], ends[-1]
        codes = [lock_code(results.get(c["name"])) for c in (low_case, high_case)]
        entry = dict(key=key, label=label, unit=unit, low=low, high=high, low_case=low_case["name"],
                     high_case=high_case["name"], low_code=codes[0], high_code=codes[1],
                     codes=None, ps=None)
        if None not in codes:
            entry["codes"] = codes[1] - codes[0]
            if times is not None:
                code_ps, ui_ps = times
                entry["ps"] = code_time(code_ps, ui_ps, codes[1]) - code_time(code_ps, ui_ps, codes[0])
        ranges.append(entry)
    return centre, times, ranges


def drift_section(table, results, specs):
    out = []
    add = out.append
    centre, times, ranges = drift(table, results)
    add("## Lock code drift at tt")
    add("")
    add("After training, the interpolator code stays where the tap search left it unless a loop follows"
        " the lock point as temperature and supply move. These cases give the model's lock code (the blocks"
        " bench's `pi_code`, as in the code column of the blocks results) at tt with one override at a time: the temperature at"
        " 0 and 100 °C and the supply at 0.665 and 0.735 V. You rerun them with `make drift`, which"
        " rewrites this section alone.")
    add("")
    add("| case | override | status | lock code | commit | wall (min) | CPU (min) |")
    add("|---|---|---|---|---|---|---|")
    for case in drift_cases(table):
        result = results.get(case["name"])
        override = " ".join(case["overrides"]) or "none (tt)"
        if result is None:
            add(f"| {case['name']} | {override} | not run | – | – | – | – |")
            continue
        meta = result["meta"]
        cpu = result["figures"].get("cpu_s")
        add(f"| {case['name']} | {override} | {meta.get('status', '?')} | {number(lock_code(result))}"
            f" | {meta.get('commit', '?')} | {int(meta.get('wall_s', 0)) / 60:.1f}"
            f" | {'–' if cpu is None else f'{cpu / 60:.1f}'} |")
    add("")
    add("| range | low end | high end | lock code, low end | lock code, high end | drift (codes) | drift (ps) |")
    add("|---|---|---|---|---|---|---|")
    for r in ranges:
        codes = "–" if r["codes"] is None else f"{r['codes']:+g}"
        ps = "–" if r["ps"] is None else f"{r['ps']:+.2f}"
        add(f"| {r['label']} | {r['low']:g} {r['unit']} | {r['high']:g} {r['unit']} | {number(r['low_code'])}"
            f" | {number(r['high_code'])} | {codes} | {ps} |")
    add("")
    if times is None:
        add("The drift in ps is not given: the tt case left no characterisation (char.json) to read the"
            " interpolator's crossings from.")
    else:
        code_ps, ui_ps = times
        steps = [b - a for a, b in zip(code_ps, code_ps[1:])]
        add(f"The drift in ps reads the tt case's own characterisation: the interpolator's crossing at each"
            f" of the two codes (`clock.code_ps`), so it holds the interpolator's nonlinearity. Its mean step"
            f" is {2 * ui_ps / PI_CODES:.3f} ps a code, and one code's step runs from {min(steps):.2f} to"
            f" {max(steps):.2f} ps.")
    add("")
    done = [r for r in ranges if r["codes"] is not None]
    if len(done) < len(RANGES):
        add("Not every range has both ends run, so the largest drift below covers only the ranges that have.")
        add("")
    if done:
        key = (lambda r: abs(r["ps"])) if times is not None else (lambda r: abs(r["codes"]))
        worst = max(done, key=key)
        text = (f"The largest drift is over the {worst['label']} range: {abs(worst['codes']):g}"
                f" code{'' if abs(worst['codes']) == 1 else 's'}")
        if worst["ps"] is not None:
            ramp = max(abs(worst["ps"]), RAMP_MIN_PS)
            text += (f", {abs(worst['ps']):.2f} ps. The mission-mode loop must follow a ramp of the larger"
                     f" of this and {RAMP_MIN_PS:g} ps, {ramp:.2f} ps, over 50 µs; the logic bench's"
                     f" mission_drift case ramps {MISSION_RAMP_PS:g} ps.")
        else:
            text += "."
        add(text)
        add("")
    for case in drift_cases(table):
        result = results.get(case["name"])
        if result is not None:
            add(f"{case['name']}: {ran(case, result)}")
            out.extend(stopped(result))
            add("")
    return out


DATA_SAMPLERS = (0, 2, 4, 6)


def vref_cases(table):
    return [c for c in table if c["bench"] == "lane" and "vref" in overrides_of(c)]


def item(values, key, index):
    found = values.get(key)
    if found is None or index >= len(found):
        return None
    return found[index]


def vref_section(table, results, specs):
    out = []
    add = out.append
    add("## Reference held at a fixed voltage")
    add("")
    add("The specification's reference is a fixed 0.525 V from the bench, while the benches make it"
        " 0.75 vdd of the receive die (0.499 V at ss, 0.551 V at ff). With `vref=` the lane bench's"
        " reference source is that fixed voltage, in the whole lane and in the small decks its model is"
        " built from (the pulses and the light channel runs; the summer's decks keep 0.75 vdd for their"
        " input and reference alike). The line's mid-level then sits off the reference"
        " (`pad_mid_vs_vref_mv`, here against the fixed reference), which calibration at the reference"
        " does not see; only the RTL's centring of the data samplers' trims can take it up. The lane"
        " runs on the RTL's codes. You rerun these cases with `make crossed-vref`, which rewrites this"
        " section alone.")
    add("")
    add("| case | status | vref (V) | errors | bits | eye (mV) | eye each (mV) | pad mid - vref (mV)"
        " | code | taps (data, edge) | samplers nulled |")
    add("|---|---|---|---|---|---|---|---|---|---|---|")
    for case in vref_cases(table):
        result = results.get(case["name"])
        vref = overrides_of(case)["vref"]
        if result is None:
            add(f"| {case['name']} | not run | {vref} |" + " – |" * 8)
            continue
        f = result["figures"]
        each = result["lists"].get("eye_each_mv")
        add(f"| {case['name']} | {result['meta'].get('status', '?')} | {vref} | {number(f.get('errors'))}"
            f" | {number(f.get('bits_checked'))} | {number(f.get('eye_mv'))}"
            f" | {'–' if each is None else ', '.join(f'{v:g}' for v in each)}"
            f" | {number(f.get('pad_mid_vs_vref_mv'))} | {number(f.get('pi_code'))}"
            f" | {number(f.get('dfe_tap'))}, {number(f.get('edge_tap'))} | {number(f.get('cal_reversals'))} |")
    add("")
    add("Each data sampler's trims: the lane's own calibration, the RTL's calibrated trim (its"
        " calibration seeded by the lane's), the centred trim the checked bits ran at, and the shift"
        " between the last two in codes and in mV (the RTL's trim step), beside the model's threshold"
        " shift at the centred trim.")
    add("")
    add("| case | sampler | lane's calibration | RTL's calibrated trim | centred trim | shift (codes)"
        " | shift (mV) | model threshold shift (mV) |")
    add("|---|---|---|---|---|---|---|---|")
    for case in vref_cases(table):
        result = results.get(case["name"])
        if result is None:
            continue
        listed = result["lists"]
        step = result["figures"].get("rtl_trim_mv_per_code")
        for k, j in enumerate(DATA_SAMPLERS):
            shift = item(listed, "centring_shift", k)
            mv = None if shift is None or step is None else shift * step
            add(f"| {case['name']} | {j} (data {k}) | {number(item(listed, 'cal_trims', j))}"
                f" | {number(item(listed, 'rtl_cal_trims', j))} | {number(item(listed, 'rtl_trims', j))}"
                f" | {number(shift)} | {number(mv)} | {number(item(listed, 'model_threshold_shift_mv', k))} |")
    add("")
    for case in vref_cases(table):
        result = results.get(case["name"])
        if result is None:
            continue
        shifts = result["lists"].get("centring_shift")
        mid = result["figures"].get("pad_mid_vs_vref_mv")
        if shifts is not None and mid is not None and not any(shifts):
            add(f"In {case['name']} the centring moved no data sampler off its calibrated trim, so the line's"
                f" mid-level stays {mid:+.1f} mV off the reference in every data threshold.")
            add("")
    for case in vref_cases(table):
        result = results.get(case["name"])
        if result is None:
            continue
        add(f"### {case['name']}")
        add("")
        add(ran(case, result))
        out.extend(stopped(result))
        add("")
        add("Its figures against the lane's rows, judged as signoff would judge them at a locked corner:")
        add("")
        out.extend(row_table(case, result["figures"], specs))
        add("")
    return out


SECTION_TEXT = {"drift": drift_section, "vref": vref_section}


def section(name, table, results, specs):
    """One generated section between its markers"""
    lines = [f"<!-- section {name}: generated by benches/crossed.py; do not edit -->"]
    lines += SECTION_TEXT[name](table, results, specs)
    while lines and not lines[-1]:
        lines.pop()
    lines.append(f"<!-- end of section {name} -->")
    return "\n".join(lines)


def splice(text, name, block):
    """The page with one section replaced, or put before the cases if it has none"""
    begin = f"<!-- section {name}:"
    end = f"<!-- end of section {name} -->"
    if begin in text:
        start = text.index(begin)
        if end not in text[start:]:
            raise SystemExit(f"crossed.py: section {name} has no end marker")
        stop = text.index(end, start) + len(end)
        return text[:start] + block + text[stop:]
    anchor = "\n## Each case\n"
    if anchor in text:
        at = text.index(anchor) + 1
        return text[:at] + block + "\n\n" + text[at:]
    return text.rstrip() + "\n\n" + block + "\n"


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

    for name in SECTIONS:
        add(section(name, table, results, specs))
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
        table_lines = row_table(case, figs, specs)
        if table_lines:
            out.extend(table_lines)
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
    parser.add_argument("--section", choices=SECTIONS,
                        help="rewrite this generated section of --out alone and keep the rest")
    args = parser.parse_args(argv)
    table = cases()
    results = {}
    for case in table:
        result = load(case)
        if result is not None:
            result["attempts"] = attempts(case)
            results[case["name"]] = result
        print(f"crossed.py: {case['name']}: {'found' if result else 'not run'}", file=sys.stderr)
    if args.section and os.path.exists(args.out):
        with open(args.out) as f:
            text = splice(f.read(), args.section, section(args.section, table, results, rows()))
    else:
        text = page(table, results, rows())
    with open(args.out, "w") as f:
        f.write(text)


if __name__ == "__main__":
    main()
