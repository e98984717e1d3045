"""Offset bench: its searches' control text and its analysis, with no kit"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import offset  # noqa: E402

VDD = 0.7
LSB_MV = 2.5          # trim step above mid-scale, as offset.tcl guesses
LSB_BELOW_MV = 3.5    # and below it
WORTH_MV = 3.0


def lsb_mv(code):
    return LSB_BELOW_MV if code < 32 else LSB_MV


def tcl(script, corner="tt"):
    """Tcl lines after sourcing benches/sieslice.tcl, at a corner with no kit."""
    source = (f"source {ROOT}/benches/sieslice.tcl\n"
              f"set ::env(SIGNOFF_CORNER) {corner}\nset ::vdd {VDD}\nset ::ui 62.5e-12\n"
              f"{script}\n")
    out = subprocess.run(["tclsh"], input=source, capture_output=True, text=True, timeout=60)
    return out


def tcl_ok(script, corner="tt"):
    out = tcl(script, corner)
    assert out.returncode == 0, out.stderr
    return out.stdout


# ---------------------------------------------------------------- control text

@pytest.mark.parametrize("bracket, steps", [(16, 6), (32, 7), (64, 8), (0.25, 0)])
def test_search_halves_to_the_resolution(bracket, steps):
    assert int(tcl_ok(f"puts [search_steps {bracket} 0.5]")) == steps


def test_search_text_one_pause_a_step():
    text = tcl_ok("set ::offset_period 2\nputs [offset_search residual 16]")
    assert text.count("stop when time >") == 6
    # every step halves sampler 0's bracket about its last level
    assert text.count("let level0 = (lo0 + hi0)/2") == 6
    assert text.count("let hi0 = level0") == 6 and text.count("let lo0 = level0") == 6
    assert "echo residual_bracket = 16" in text


def test_calibration_decides_each_bit_once():
    text = tcl_ok("set ::offset_period 2\nputs [offset_calibration]")
    # six bits, each from a majority of three, then four dithering steps of three
    assert text.count("stop when time >") == 6 * 3 + 4 * 3
    for weight in (16, 8, 4, 2, 1):
        assert text.count(f"let trial0 = code0 + {weight}\n") == 1
    assert text.count("let code0 = trial0") == 6
    assert text.count("if ones0 >= 2") == 6 + 4
    assert text.count("let rev0 = rev0 + 1") == 4


def test_pauses_follow_the_clock():
    text = tcl_ok("lassign [offset_control] text switch stop\nputs $text\nputs \"stop = $stop\"")
    times = [float(line.split(">")[1]) for line in text.splitlines() if line.startswith("stop when")]
    period = 4 * 62.5e-12
    assert all(b - a == pytest.approx(period) or b - a == pytest.approx(2 * period)
               for a, b in zip(times, times[1:]))
    # one period skipped: the pass switch closing
    assert sum(b - a == pytest.approx(2 * period) for a, b in zip(times, times[1:])) == 1
    assert text.count("tran ") == 1


def test_tap_codes_by_corner():
    assert tcl_ok("puts [offset_tap_codes]", "tt").split() == ["15"]
    assert tcl_ok("puts [offset_tap_codes]", "ss").split() == ["15", "14"]
    out = tcl("puts [offset_tap_codes]", "nokit")
    assert out.returncode != 0 and "no model tap code" in out.stderr


def test_untrimmed_centred_from_the_trimmed_threshold():
    # the calibrated code's distance from mid-scale plus the trimmed
    # threshold, moved by whole 0.5 mV steps so the grid stays
    text = tcl_ok("puts [lindex [offset_control] 0]")
    assert "let below3 = code3 lt 32" in text
    assert "let centre3 = (32 - code3) * (below3 * 3.5 + (1 - below3) * 2.5) + 0.5*floor(trimmed3/0.5)" in text
    assert "echo untrimmed_bracket = 16" in text and "echo untrimmed_steps = 6" in text


def test_next_tap_code_centred_on_the_first():
    # at ss the model's code 14 is searched around code 15's thresholds
    # scaled to 14, in a narrower bracket, whichever order the codes come in
    for setting in ("", "set ::offset_full_tap 14\nset ::offset_model_tap {ss 15}\n"):
        text = tcl_ok(setting + "puts [lindex [offset_control] 0]", "ss")
        assert "let centre0 = trimmed0 + 45.0" in text
        assert "let centre0 = trimmed0 + (first_one0 - trimmed0) * 14 / 15" in text
        assert "let centre0 = trimmed0 + (first_zero0 - trimmed0) * 14 / 15" in text
        assert "echo tap14_prev1_bracket = 8" in text and "echo tap15_prev0_bracket = 32" in text
        assert text.count("let first_one0 = (lo0 + hi0)/2") == 1


# ---------------------------------------------------------------- time step windows

def test_windows_open_on_breakpoints():
    # tt: windows open at 0 and 0.5 of each 250 ps period from the first
    # edge at 250 ps, the second half a period before it too
    text = tcl_ok("puts [offset_pacers 1.1e-9]")
    line = text[text.index("vbreak"):text.index("rbreak")].replace("\n+", " ")
    times = [float(word) for word in line.split("(")[1].split(")")[0].split()[0::2]]
    assert times == pytest.approx([125e-12, 250e-12, 375e-12, 500e-12, 625e-12, 750e-12, 875e-12, 1000e-12])
    assert text.count("bpace") == 6 and text.count("cpace") == 6
    # 0.133 of the sine's period: 2 ps in the first window, 6 ps in the second
    assert "6.65000e+10*time" in text and "2.21667e+10*time" in text
    out = tcl("puts [offset_pacers 1e-9]", "nokit")
    assert out.returncode != 0 and "no time step windows" in out.stderr


@pytest.mark.parametrize("windows", [
    "{0.5 0.2 2e-12}",
    "{0.0 0.24 0}",
    "{0.0 0.24}",
    "{0.0 0.24 x}",
    "{-0.1 0.24 2e-12}",
    "{0.0 0.6 2e-12} {0.5 0.74 6e-12}",
    "{0.5 0.74 6e-12} {0.0 0.24 2e-12}",
    "{0.0 0.24 2e-12} {0.5 1.2 6e-12}",
    "",
])
def test_garbled_windows_fail(windows):
    out = tcl(f"dict set ::offset_windows tt {{{windows}}}\nputs [offset_pacers 1e-9]")
    assert out.returncode != 0 and "offset:" in out.stderr


def test_pacers_hold_the_step(tmp_path):
    # the tt pacers alone: within each window, clear of its ramps, the step
    # stays near the window's; the power-up is paced; between windows the
    # step grows to several times the largest window step
    stop = 1.25e-9
    text = tcl_ok(f"puts [offset_pacers {stop}]")
    deck = tmp_path / "deck.sp"
    deck.write_text("* pacers\n.param vdd=0.7\n" + text + "r1 a 0 1k\nv1 a 0 0\n"
                    ".control\nset num_threads=1\n"
                    f"tran 20e-12 {stop} 0 20e-12 uic\n"
                    "wrdata steps.txt v(pace0_0)\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path)
    assert out.returncode == 0, out.stderr
    rows = [line.split() for line in (tmp_path / "steps.txt").read_text().splitlines() if line.strip()]
    times = [float(row[0]) for row in rows]
    steps = [(b, b - a) for a, b in zip(times, times[1:])]
    period, ramp = 250e-12, 10e-12
    inside = {0: [], 1: []}
    outside = []
    for at, step in steps:
        if at < 240e-12:
            assert step < 2.4e-12
            continue
        phase = (at - 250e-12) % period / period
        if 0.0 * period + ramp < phase * period < 0.24 * period - ramp:
            inside[0].append(step)
        elif 0.5 * period + ramp < phase * period < 0.74 * period - ramp:
            inside[1].append(step)
        elif 0.3 < phase < 0.45 or 0.8 < phase < 0.95:
            outside.append(step)
    assert inside[0] and max(inside[0]) < 2.3e-12
    assert inside[1] and max(inside[1]) < 7.2e-12
    assert max(outside) > 15e-12


# ---------------------------------------------------------------- a toy sampler bank

# Thresholds (mV) at trim mid-scale and the tap pair's own offsets (mV)
BASE = [27.3, -18.1, 5.05, -40.2, 0.3, 12.7, -3.3, 55.6]
PAIR = [3.0, -5.0, 0.0, 8.2, -1.1, 0.4, -9.9, 2.5]


def toy_deck(control, base, pair):
    """Eight ideal comparators with the bench's source names: a threshold that
    moves lsb_mv a trim code from base at code 32, and at tap code c by
    +-c*WORTH_MV (previous decision one or zero) plus the pair's offset."""
    lines = ["* toy offset bank", ".param vdd=0.7", "vrefs refs 0 pwl(0 0 100p 0.525)",
             "vline line 0 pwl(0 0 100p 0.525)", "vcal cal 0 0.7", "vdp dp 0 0", "vdn dn 0 0.7"]
    lines += [f"vtap{b} tap{b} 0 0" for b in range(4)]
    tap = "+".join(f"{1 << b}*v(tap{b})/0.7" for b in range(4))
    for j, (b0, p0) in enumerate(zip(base, pair)):
        lines += [f"vtr{j}_{b} tr{j}_{b} 0 {0.7 if b == 5 else 0}" for b in range(6)]
        code = "+".join(f"{1 << b}*v(tr{j}_{b})/0.7" for b in range(6))
        lines.append(f"vd{j} ins{j} line 0")
        lines.append(f"bthr{j} thr{j} 0 v = {b0}e-3 + ({code} - 32)*(({code}) < 32 ? {LSB_BELOW_MV} : {LSB_MV})*1e-3"
                     f" + ({tap})*{WORTH_MV}e-3*(2*v(dp)/0.7 - 1) + (({tap}) > 0.5 ? {p0}e-3 : 0)")
        lines.append(f"rthr{j} thr{j} 0 1k")
        lines.append(f"bout{j} out{j} 0 v = (v(cal) > 0.35 ? 0 : v(ins{j}) - v(refs)) > v(thr{j}) ? 0.7 : 0")
        lines.append(f"rout{j} out{j} 0 1k")
    lines += [".control", "set num_threads=1", "option numdgt=7",
              "save " + " ".join(f"v(out{j})" for j in range(8)), control,
              "echo sieslice run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def toy_run(tmp_path, corner, base=BASE, pair=PAIR):
    text = tcl_ok("set ::step 1e-12\nputs [lindex [offset_control] 0]", corner)
    deck = tmp_path / "deck.sp"
    deck.write_text(toy_deck(text, base, pair))
    out = subprocess.run(["ngspice", "-b", str(deck), "-o", str(tmp_path / "run.log")],
                         capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert out.returncode == 0, out.stderr
    return tmp_path / "run.log"


def report(logs, codes, model_tap):
    runs = [(seed, offset.read_log(path)) for seed, path in logs]
    return offset.report(runs, 8, codes, model_tap, 0.5, 2)


@pytest.mark.parametrize("corner, codes", [("tt", [15]), ("ss", [15, 14])])
def test_toy_bank_known_answers(tmp_path, corner, codes):
    figures, table = report([("1", toy_run(tmp_path, corner))], codes, codes[-1])
    assert figures["samples"] == 8
    assert figures["untrimmed_mv"] == pytest.approx(55.6, abs=0.25)
    assert figures["residual_clipped"] == 0
    for entry, b0, p0 in zip(table, BASE, PAIR):
        # the search's middle is within half its final width of the truth
        assert entry["untrimmed"] == pytest.approx(b0, abs=0.25)
        truth = b0 + (entry["code"] - 32) * lsb_mv(entry["code"])
        assert abs(truth) <= lsb_mv(entry["code"])
        assert entry["residual"] == pytest.approx(truth, abs=0.25)
        assert entry["reversals"] >= 2
        assert len(str(entry["moves"])) == 4 and abs(entry["code"] - entry["sar"]) <= 4
        for code in codes:
            assert entry[f"tap{code}_pair"] == pytest.approx(p0, abs=0.5)
            assert entry[f"tap{code}_worth"] == pytest.approx(WORTH_MV, abs=0.05)
    assert figures["cal_reversals"] == 8
    assert figures["residual_mv"] <= LSB_BELOW_MV + 0.25
    assert figures["resolution_mv"] <= 0.5
    assert figures["residual_model_tap_mv"] == figures[f"residual_tap{codes[-1]}_mv"]


def test_toy_sampler_beyond_the_trim(tmp_path):
    # 100 mV needs code 72: the search pins at 63, never reverses, and the
    # residual is reported at its bracket's end, above the 12 mV row
    base = BASE[:7] + [-100.0]
    figures, table = report([("1", toy_run(tmp_path, "tt", base=base))], [15], 15)
    assert table[7]["code"] == 63 and table[7]["reversals"] == 0
    assert figures["cal_reversals"] == 7
    assert figures["residual_clipped"] == 1
    assert figures["residual_mv"] > 12


# ---------------------------------------------------------------- the forced deck

FORCED = [8, 16, 32, 48, 56]
# the tap pair's shift at each forced trim (mV), on a threshold 1.7 mV off at trim 32
FORCED_PAIR = [-21.0, -13.9, 0.6, 18.5, 27.2]
FORCED_BASE = 1.7


def test_forced_control_searches_once_each():
    # tt: tap code zero about zero, code 15 after a one and a zero about
    # it, no guessed step, 256 mV brackets (10 steps); no calibration
    text, stop = tcl_ok("puts [offset_forced_control]").rsplit(maxsplit=1)
    assert text.count("stop when time >") == 3 * 10
    assert "ones0" not in text and "alter vcal" not in text and "alter vtr" not in text
    assert "let centre0 = 0\n" in text and "let centre4 = 0\n" in text
    assert "echo forced_trim4 = 56" in text and "forced_trim5" not in text
    assert text.count("let centre2 = zero2\n") == 2
    assert "echo tap0_bracket = 256" in text and "echo tap15_prev0_bracket = 256" in text
    assert float(stop) == pytest.approx(250e-12 + (2 + 30) * 250e-12)
    # ss: code 14 after code 15, centred on its thresholds in 8 mV
    text = tcl_ok("puts [lindex [offset_forced_control] 0]", "ss")
    assert text.count("stop when time >") == 3 * 10 + 2 * 5
    assert "let centre1 = zero1 + (first_one1 - zero1) * 14 / 15" in text
    out = tcl("set ::offset_forced_trims {8 64}\nputs [offset_forced_control]")
    assert out.returncode != 0 and "not a code" in out.stderr


def test_forced_deck_has_no_mismatch_and_its_trims():
    script = ("set ::header h.sp\nset ::netlist n.sp\nset ::root /r\nset ::mm_sigma 0.01\n"
              "lassign [offset_forced_control] text stop\n"
              "puts [offset_deck 1 $text 0 $stop $::offset_forced_trims]\n"
              "lassign [offset_control] text switch stop\nputs ===\n"
              "puts [offset_deck 1 $text $switch $stop]")
    forced, seed = tcl_ok(script).split("===")
    assert ".param mm_sigma=0\n" in forced and ".param mm_sigma=0.01\n" in seed
    assert "vcal cal 0 0\n" in forced and "vcal cal 0 {vdd}\n" in seed
    assert forced.count(" rx_sampler\n") == 5 and seed.count(" rx_sampler\n") == 8
    for j, trim in enumerate(FORCED):
        for b in range(6):
            level = "{vdd}" if trim >> b & 1 else "0"
            assert f"vtr{j}_{b} tr{j}_{b} 0 {level}\n" in forced
    assert "vline line 0 pwl(0 0 100p {0.75*vdd})" in forced


def forced_toy_deck(control, base=FORCED_BASE, pair=FORCED_PAIR):
    """Five ideal comparators in data mode: a threshold lsb_mv a trim code
    from base at code 32, at tap code c +-c*WORTH_MV plus the pair's shift
    at its trim."""
    lines = ["* toy forced bank", ".param vdd=0.7", "vrefs refs 0 pwl(0 0 100p 0.525)",
             "vline line 0 pwl(0 0 100p 0.525)", "vdp dp 0 0", "vdn dn 0 0.7"]
    lines += [f"vtap{b} tap{b} 0 0" for b in range(4)]
    tap = "+".join(f"{1 << b}*v(tap{b})/0.7" for b in range(4))
    for j, (trim, p0) in enumerate(zip(FORCED, pair)):
        lines.append(f"vd{j} ins{j} line 0")
        lines.append(f"bthr{j} thr{j} 0 v = {base}e-3 + {(trim - 32) * lsb_mv(trim)}e-3"
                     f" + ({tap})*{WORTH_MV}e-3*(2*v(dp)/0.7 - 1) + (({tap}) > 0.5 ? {p0}e-3 : 0)")
        lines.append(f"rthr{j} thr{j} 0 1k")
        lines.append(f"bout{j} out{j} 0 v = v(ins{j}) - v(refs) > v(thr{j}) ? 0.7 : 0")
        lines.append(f"rout{j} out{j} 0 1k")
    lines += [".control", "set num_threads=1", "option numdgt=7",
              "save " + " ".join(f"v(out{j})" for j in range(5)), control,
              "echo sieslice run complete", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def forced_toy_run(tmp_path, corner, pair=FORCED_PAIR):
    text = tcl_ok("set ::step 1e-12\nputs [lindex [offset_forced_control] 0]", corner)
    deck = tmp_path / "forced.sp"
    deck.write_text(forced_toy_deck(text, pair=pair))
    out = subprocess.run(["ngspice", "-b", str(deck), "-o", str(tmp_path / "forced.log")],
                         capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert out.returncode == 0, out.stderr
    return tmp_path / "forced.log"


@pytest.mark.parametrize("corner, codes", [("tt", [15]), ("ss", [15, 14])])
def test_forced_toy_bank_known_answers(tmp_path, corner, codes):
    values = offset.read_log(forced_toy_run(tmp_path, corner))
    figures, table = offset.forced_report(values, FORCED, codes, codes[-1], 0.5)
    for entry, trim, p0 in zip(table, FORCED, FORCED_PAIR):
        assert entry["trim"] == trim
        assert entry["tap0"] == pytest.approx(FORCED_BASE + (trim - 32) * lsb_mv(trim), abs=0.25)
        assert figures[f"trim{trim}_threshold_mv"] == entry["tap0"]
        for code in codes:
            # both thresholds within 0.25 mV: the mid-point less tap 0 within 0.5
            assert figures[f"tap{code}_midpoint_trim{trim}_mv"] == pytest.approx(p0, abs=0.5)
        assert figures[f"tap_model_midpoint_trim{trim}_mv"] == figures[f"tap{codes[-1]}_midpoint_trim{trim}_mv"]
    assert figures["tap15_midpoint_worst_mv"] == pytest.approx(27.2, abs=0.5)
    assert figures["tap_model_midpoint_worst_mv"] == figures[f"tap{codes[-1]}_midpoint_worst_mv"]


def test_forced_toy_shift_beyond_the_bracket_is_counted(tmp_path):
    # a 300 mV shift at trim 56 puts its thresholds outside the 256 mV bracket:
    # that trim has no mid-point, is counted, and the worst is over the rest
    values = offset.read_log(forced_toy_run(tmp_path, "tt", pair=FORCED_PAIR[:4] + [300.0]))
    figures, table = offset.forced_report(values, FORCED, [15], 15, 0.5)
    assert figures["tap15_beyond_bracket"] == 1 and figures["tap15_beyond_bracket_trim56"] == 1
    assert "tap15_midpoint_trim56_mv" not in figures and table[-1]["tap15_midpoint"] is None
    assert figures["tap15_midpoint_worst_mv"] == pytest.approx(max(abs(x) for x in FORCED_PAIR[:4]), abs=0.5)


def test_forced_toy_every_shift_beyond_the_bracket_fails(tmp_path):
    values = offset.read_log(forced_toy_run(tmp_path, "tt", pair=[300.0] * 5))
    with pytest.raises(offset.OffsetError, match="every search at tap 15"):
        offset.forced_report(values, FORCED, [15], 15, 0.5)


# ---------------------------------------------------------------- offset.py on written logs

def write_log(path, samplers=2, drop=None, garble=None, complete=True, width=0.5, edge=False):
    lines = ["Doing analysis at TEMP = 25"]
    values = {"unsettled_reads": 0}
    for j in range(samplers):
        values[f"cal_code{j}"] = 30 + j
        values[f"cal_rev{j}"] = 3
        for name, centre, truth in [("residual", 0, 1.0 + j), ("untrimmed", 4.4, 5.0 - j),
                                    ("tap15_prev1", 31, 31.5), ("tap15_prev0", -29, -28.5)]:
            low = centre - 16 if edge and name == "residual" else truth - width / 2
            values[f"{name}_lo{j}"] = low
            values[f"{name}_hi{j}"] = low + width
            values[f"{name}_centre{j}"] = centre
    for name, bracket in [("residual", 16), ("untrimmed", 32), ("tap15_prev1", 32), ("tap15_prev0", 32)]:
        values[f"{name}_bracket"] = bracket
    for key, value in values.items():
        if key == drop:
            continue
        lines.append(f"{key} = {'nan' if key == garble else value}")
    if complete:
        lines.append("sieslice run complete")
    path.write_text("\n".join(lines) + "\n")
    return path


# forced deck: trim, tap-0 threshold, after a one, after a zero (mV)
FORCED_LOG = [(8, -60.25, -34.75, -99.75), (32, 0.75, 31.25, -29.25), (56, 66.75, 110.25, 48.25)]


def write_forced_log(path, drop=None, garble=None, trims=None, edge=False, unsettled=0):
    lines = ["Doing analysis at TEMP = 25"]
    values = {"unsettled_reads": unsettled}
    for j, (trim, zero, one, other) in enumerate(FORCED_LOG):
        values[f"forced_trim{j}"] = trim if trims is None else trims[j]
        for name, centre, truth, bracket in [("tap0", (trim - 32) * lsb_mv(trim), zero, 64),
                                             ("tap15_prev1", zero + 30, one, 64),
                                             ("tap15_prev0", zero - 30, other, 64)]:
            low = centre + bracket - 0.5 if edge and name == "tap0" and j == 2 else truth - 0.25
            values[f"{name}_lo{j}"] = low
            values[f"{name}_hi{j}"] = low + 0.5
            values[f"{name}_centre{j}"] = centre
    for name in ("tap0", "tap15_prev1", "tap15_prev0"):
        values[f"{name}_bracket"] = 64
    for key, value in values.items():
        if key != drop:
            lines.append(f"{key} = {'nan' if key == garble else value}")
    lines.append("sieslice run complete")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args, forced=None):
    if forced is None:
        forced = write_forced_log(Path(tempfile.mkdtemp()) / "forced.log")
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "offset.py"), "report",
                           "--samplers", "2", "--tap-codes", "15", "--model-tap", "15",
                           "--resolution", "0.5", "--reversals-needed", "2",
                           "--forced", str(forced), "--forced-trims", "8,32,56", *args],
                          capture_output=True, text=True)


def figures_of(text):
    return {key: value for key, value in (line.split(" = ") for line in text.splitlines())}


def test_report_known_answer(tmp_path):
    out = run_cli("--run", f"1={write_log(tmp_path / 'a.log')}")
    assert out.returncode == 0, out.stderr
    figures = figures_of(out.stdout)
    assert float(figures["samples"]) == 2
    assert float(figures["residual_mv"]) == pytest.approx(2.0)
    assert float(figures["untrimmed_mv"]) == pytest.approx(5.0)
    # thresholds 31.5 and -28.5: middle 1.5, pair 1.5 - residual, worth 30/15
    assert float(figures["residual_tap15_mv"]) == pytest.approx(1.5)
    assert float(figures["tap15_pair_mv"]) == pytest.approx(0.5)
    assert float(figures["tap15_worth_mv"]) == pytest.approx(2.0)
    assert float(figures["cal_reversals"]) == 2


def test_report_clipped_residual_is_a_bound(tmp_path):
    out = run_cli("--run", f"1={write_log(tmp_path / 'a.log', edge=True)}")
    assert out.returncode == 0, out.stderr
    assert float(figures_of(out.stdout)["residual_clipped"]) == 2


@pytest.mark.parametrize("kwargs", [
    {"drop": "cal_rev1"},
    {"drop": "tap15_prev0_hi0"},
    {"drop": "unsettled_reads"},
    {"garble": "residual_lo0"},
    {"complete": False},
    {"width": 1.0},
])
def test_report_fails_on_bad_logs(tmp_path, kwargs):
    out = run_cli("--run", f"1={write_log(tmp_path / 'a.log', **kwargs)}")
    assert out.returncode != 0 and out.stdout == ""


def test_report_fails_without_a_log(tmp_path):
    out = run_cli("--run", f"1={tmp_path / 'missing.log'}")
    assert out.returncode != 0
    out = run_cli("--run", "nothing")
    assert out.returncode != 0


def test_report_fails_on_unsettled_reads(tmp_path):
    path = write_log(tmp_path / "a.log")
    path.write_text(path.read_text().replace("unsettled_reads = 0", "unsettled_reads = 3"))
    out = run_cli("--run", f"1={path}")
    assert out.returncode != 0 and "settled" in out.stderr


def test_report_fails_on_an_untrimmed_search_out_of_bracket(tmp_path):
    path = write_log(tmp_path / "a.log")
    text = path.read_text().replace("untrimmed_lo0 = 4.75", "untrimmed_lo0 = -27.6")
    path.write_text(text)
    out = run_cli("--run", f"1={path}")
    assert out.returncode != 0


def test_forced_report_known_answer(tmp_path):
    out = run_cli("--run", f"1={write_log(tmp_path / 'a.log')}", forced=write_forced_log(tmp_path / "f.log"))
    assert out.returncode == 0, out.stderr
    figures = figures_of(out.stdout)
    # mid-points -67.25, 1.0, 79.25 less the tap-0 thresholds
    expected = {8: -7.0, 32: 0.25, 56: 12.5}
    for trim, value in expected.items():
        assert float(figures[f"tap15_midpoint_trim{trim}_mv"]) == pytest.approx(value)
        assert float(figures[f"tap_model_midpoint_trim{trim}_mv"]) == pytest.approx(value)
    assert float(figures["trim8_threshold_mv"]) == pytest.approx(-60.25)
    assert float(figures["tap15_midpoint_worst_mv"]) == pytest.approx(12.5)
    assert float(figures["tap_model_midpoint_worst_mv"]) == pytest.approx(12.5)
    # the seeds' figures are still there
    assert float(figures["residual_tap15_mv"]) == pytest.approx(1.5)


@pytest.mark.parametrize("kwargs, message", [
    ({"drop": "tap15_prev0_hi1"}, "no tap15_prev0_hi1"),
    ({"drop": "forced_trim2"}, "no forced_trim2"),
    ({"drop": "unsettled_reads"}, "no unsettled_reads"),
    ({"garble": "tap0_lo0"}, "tap0_lo0 is nan"),
    ({"trims": [8, 32, 48]}, "not 56"),
    ({"edge": True}, "outside the search bracket"),
    ({"unsettled": 2}, "settled"),
])
def test_forced_report_fails_on_bad_logs(tmp_path, kwargs, message):
    out = run_cli("--run", f"1={write_log(tmp_path / 'a.log')}",
                  forced=write_forced_log(tmp_path / "f.log", **kwargs))
    assert out.returncode != 0 and out.stdout == ""
    assert message in out.stderr


def test_forced_report_fails_without_its_log(tmp_path):
    out = run_cli("--run", f"1={write_log(tmp_path / 'a.log')}", forced=tmp_path / "missing.log")
    assert out.returncode != 0 and out.stdout == ""
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "offset.py"), "report",
                          "--samplers", "2", "--tap-codes", "15", "--model-tap", "15",
                          "--resolution", "0.5", "--reversals-needed", "2",
                          "--run", f"1={write_log(tmp_path / 'a.log')}"], capture_output=True, text=True)
    assert out.returncode != 0 and out.stdout == ""


def test_forced_report_fails_on_more_samplers_than_trims(tmp_path):
    out = run_cli("--run", f"1={write_log(tmp_path / 'a.log')}",
                  forced=write_forced_log(tmp_path / "f.log")).returncode
    assert out == 0
    values = offset.read_log(write_forced_log(tmp_path / "f.log"))
    with pytest.raises(offset.OffsetError, match="more samplers"):
        offset.forced_report(values, [8, 32], [15], 15, 0.5)
