"""Crossed corners: overrides on a named corner, the transmit rail, the page"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import corner  # noqa: E402
import crossed  # noqa: E402

RUNNER = os.path.join(ROOT, "benches", "sieslice.tcl")


def run_corner(tmp_path, *args):
    header = tmp_path / "header.spice"
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "corner.py"), *args[:1],
                          str(header), *args[1:]], capture_output=True, text=True)
    values = dict(line.split("=", 1) for line in out.stdout.splitlines() if "=" in line)
    return out, values, header.read_text() if header.exists() else ""


def params(text):
    return dict(line.split()[1].split("=", 1) for line in text.splitlines() if line.startswith(".param"))


# ---------------------------------------------------------------- corner.py

def test_named_corner_unchanged(tmp_path):
    out, values, text = run_corner(tmp_path, "ss")
    assert out.returncode == 0, out.stderr
    assert values["SIGNOFF_VDD"] == "0.665" and values["SIGNOFF_TEMP"] == "100"
    assert "SIESLICE_VDD_TX" not in values
    assert "vdd_tx" not in params(text)
    assert ".temp 100" in text.splitlines()


def test_temperature_and_supply_replace_the_corner(tmp_path):
    out, values, text = run_corner(tmp_path, "ff", "temp=100", "vdd=0.665")
    assert out.returncode == 0, out.stderr
    assert float(values["SIGNOFF_TEMP"]) == 100 and float(values["SIGNOFF_VDD"]) == 0.665
    # one vdd line, the crossing's, and the corner's own R and C
    assert [line for line in text.splitlines() if line.startswith(".param vdd=")] == [".param vdd=0.665"]
    assert ".temp 100.0" in text.splitlines()
    assert float(params(text)["rfac"]) == 0.85
    assert "7nm_FF.pm" in text


def test_split_rails_both_ways(tmp_path):
    _, values, text = run_corner(tmp_path, "ss", "vdd=0.735", "vdd_tx=0.665")
    assert float(values["SIGNOFF_VDD"]) == 0.735 and float(values["SIESLICE_VDD_TX"]) == 0.665
    assert float(params(text)["vdd"]) == 0.735 and float(params(text)["vdd_tx"]) == 0.665
    _, values, text = run_corner(tmp_path, "ss", "vdd_tx=0.735")
    assert float(values["SIGNOFF_VDD"]) == 0.665 and float(values["SIESLICE_VDD_TX"]) == 0.735


def test_resistor_factor_override(tmp_path):
    _, values, text = run_corner(tmp_path, "ff", "rfac=1.15", "cfac=1.15")
    assert float(values["SIGNOFF_RFAC"]) == 1.15 and float(values["SIGNOFF_CFAC"]) == 1.15
    assert float(values["SIGNOFF_VDD"]) == 0.735 and float(values["SIGNOFF_TEMP"]) == 0


@pytest.mark.parametrize("args", [["ss", "temp=hot"], ["ss", "vdd="], ["nokit"]])
def test_garbled_override_fails(tmp_path, args):
    out, _, _ = run_corner(tmp_path, *args)
    assert out.returncode != 0


# ---------------------------------------------------------------- transmit rail

def tcl(script, tmp_path):
    path = tmp_path / "driver.tcl"
    path.write_text(f"source {{{RUNNER}}}\n{script}\n")
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)


DECK = """
set ::header /run/header.spice
set ::netlist /run/cells.spice
set ::vdd 0.665
set ::gbps 16
set ::ui 6.25e-11
set ::behav {}
%s
set options [defaults]
dict set options tstop 1e-9
puts [lindex [lane_deck $options] 0]
"""


def lane_text(tmp_path, rail):
    out = tcl(DECK % rail, tmp_path)
    assert out.returncode == 0, out.stderr
    return out.stdout.splitlines()


def test_shared_rail_deck(tmp_path):
    lines = lane_text(tmp_path, "set ::vdd_tx 0.665\nset ::tx_rail vdd")
    assert "vtx vdd_tx 0 pwl(0 0 100p {vdd})" in lines
    assert "ven en 0 {vdd}" in lines
    assert "xaterm arxpad vdd_agg 0 rx_term" in lines
    assert not any(line.startswith("vaterm") for line in lines)


def test_split_rail_deck(tmp_path):
    lines = lane_text(tmp_path, "set ::vdd_tx 0.735\nset ::tx_rail vdd_tx")
    assert "vtx vdd_tx 0 pwl(0 0 100p {vdd_tx})" in lines
    assert "vagg vdd_agg 0 pwl(0 0 100p {vdd_tx})" in lines
    assert "ven en 0 {vdd_tx}" in lines
    # the aggressor's termination and the receiver stay on the receiver's rail
    assert "vaterm vdd_aterm 0 pwl(0 0 100p {vdd})" in lines
    assert "xaterm arxpad vdd_aterm 0 rx_term" in lines
    assert "vterm vdd_term 0 pwl(0 0 100p {vdd})" in lines
    assert "vrefs refs 0 pwl(0 0 100p {0.75*vdd})" in lines
    data = " ".join(lines[lines.index(next(l for l in lines if l.startswith("vdin"))):][:3])
    assert " 0.735 " in data and " 0.665 " not in data


def test_energy_of_a_part_on_its_own_rail(tmp_path):
    out = tcl("puts [energy_figures {driver -1e-12 samplers -2e-12} 0.7 1e-9 16 {driver 0.35}]", tmp_path)
    assert out.returncode == 0, out.stderr
    figures = {k: float(v) for k, v in (line.split(" = ") for line in out.stdout.splitlines())}
    assert figures["energy_driver_pj_bit"] == pytest.approx(0.021875, abs=1e-4)
    assert figures["energy_samplers_pj_bit"] == pytest.approx(0.0875, abs=1e-4)


# ---------------------------------------------------------------- the page

def test_judge_both_directions():
    assert crossed.judge({"min": 10}, 9.9) == "**missed**"
    assert crossed.judge({"min": 10}, 10.1) == "met"
    assert crossed.judge({"max": 0}, 1) == "**missed**"
    assert crossed.judge({"max": 0}, 0) == "met"
    assert crossed.judge({"min": 10}, None) == "not printed"
    assert crossed.judge({}, 3.0) == "reported"


def test_figures_skip_garbled_lines(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("rl_db = 11.5\nrl_db_note = low\ncal_trims = 1,2,3\nerrors = 0\n")
    assert crossed.figures(path) == {"rl_db": 11.5, "errors": 0.0}


def test_every_case_has_a_setting():
    table = crossed.cases()
    assert {case["bench"] for case in table} == {"blocks", "pad", "lane", "pi", "offset"}
    settings = {case["name"]: crossed.setting(case) for case in table}
    assert settings["offset_ff_hot"]["vdd"] == 0.665 and settings["offset_ff_hot"]["temp"] == 100
    assert settings["pi_ss_rc_low"]["rfac"] == 0.85 and settings["pi_ss_rc_low"]["process"] == "ss"
    assert settings["blocks_ss_cold"]["temp"] == 0 and settings["blocks_ss_cold"]["process"] == "ss"
    assert settings["lane_ss_tx_low"]["vdd"] == 0.735 and settings["lane_ss_tx_low"]["vdd_tx"] == 0.665
    assert settings["lane_ss_tx_high"]["vdd"] == 0.665 and settings["lane_ss_tx_high"]["vdd_tx"] == 0.735


def test_stretch_rows_gate_nothing():
    assert crossed.judge({"min": 12, "stretch": True}, 11.0) == "below stretch"
    assert crossed.judge({"min": 12, "stretch": True}, 12.5) == "met (stretch)"


# ---------------------------------------------------------------- fixed reference

def test_reference_is_three_quarters_of_vdd_without_vref(tmp_path):
    lines = lane_text(tmp_path, "set ::vdd_tx 0.665\nset ::tx_rail vdd")
    assert "vrefs refs 0 pwl(0 0 100p {0.75*vdd})" in lines


def test_vref_holds_the_reference(tmp_path):
    plain = lane_text(tmp_path, "set ::vdd_tx 0.665\nset ::tx_rail vdd")
    fixed = lane_text(tmp_path, "set ::vdd_tx 0.665\nset ::tx_rail vdd\nset ::vref 0.525")
    assert "vrefs refs 0 pwl(0 0 100p {0.525})" in fixed
    # the reference source alone changes
    assert [a for a, b in zip(plain, fixed) if a != b] == ["vrefs refs 0 pwl(0 0 100p {0.75*vdd})"]
    assert len(plain) == len(fixed)


@pytest.mark.parametrize("word", ["vref=", "vref=low", "vref=-0.5"])
def test_garbled_vref_fails(word):
    out = subprocess.run(["tclsh", RUNNER, "lane", "--corner", "ss", word], capture_output=True, text=True,
                         timeout=60)
    assert out.returncode != 0 and "vref" in out.stderr


def test_lists_read_comma_figures(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("cal_trims = 30,31,32,33,34,35,36,37\ncentring_shift = -2,0,1,3\n"
                    "eye_each_mv = 101.5,nan,99.0,98.2\nerrors = 0\nrtl_trims = 1\n")
    listed = crossed.lists(path)
    assert listed["cal_trims"] == [30, 31, 32, 33, 34, 35, 36, 37]
    assert listed["centring_shift"] == [-2, 0, 1, 3]
    assert listed["eye_each_mv"][0] == 101.5 and len(listed["eye_each_mv"]) == 4
    assert "errors" not in listed and "rtl_trims" not in listed


# ---------------------------------------------------------------- the drift and vref sections

def fake_case(name, bench, base, overrides):
    return dict(name=name, bench=bench, base=base, overrides=overrides, about="test")


def fake_result(figures, lists=None, char=None, status="ok"):
    return dict(meta=dict(status=status, commit="abc123", started="now", wall_s="60", workers="2", case="x"),
                figures=figures, lists=lists or {}, progress=["last line"], char=char)


def drift_table():
    return [fake_case("blocks_tt", "blocks", "tt", []),
            fake_case("blocks_tt_cold", "blocks", "tt", ["temp=0"]),
            fake_case("blocks_tt_hot", "blocks", "tt", ["temp=100"]),
            fake_case("blocks_tt_vdd_low", "blocks", "tt", ["vdd=0.665"]),
            fake_case("blocks_tt_vdd_high", "blocks", "tt", ["vdd=0.735"]),
            fake_case("blocks_ss_cold", "blocks", "ss", ["temp=0"])]


def write_char(tmp_path, code_ps):
    path = tmp_path / "char.json"
    path.write_text(__import__("json").dumps({"ui_ps": 62.5, "clock": {"code_ps": code_ps}}))
    return str(path)


def test_drift_in_codes_and_ps(tmp_path):
    code_ps = [2.0 * k for k in range(64)]
    code_ps[29] = 57.0      # a short step at 28 -> 29
    results = {"blocks_tt": fake_result({"pi_code": 28}, char=write_char(tmp_path, code_ps)),
               "blocks_tt_cold": fake_result({"pi_code": 28}),
               "blocks_tt_hot": fake_result({"pi_code": 27}),
               "blocks_tt_vdd_low": fake_result({"pi_code": 27}),
               "blocks_tt_vdd_high": fake_result({"pi_code": 29})}
    centre, times, ranges = crossed.drift(drift_table(), results)
    assert centre["name"] == "blocks_tt"
    by = {r["key"]: r for r in ranges}
    assert by["temp"]["codes"] == -1 and by["temp"]["ps"] == pytest.approx(-2.0)
    assert by["vdd"]["codes"] == 2 and by["vdd"]["ps"] == pytest.approx(57.0 - 54.0)
    text = "\n".join(crossed.drift_section(drift_table(), results, []))
    assert "| temperature | 0 °C | 100 °C | 28 | 27 | -1 | -2.00 |" in text
    assert "| supply | 0.665 V | 0.735 V | 27 | 29 | +2 | +3.00 |" in text
    # the largest drift is under 20 ps, so the ramp is 20 ps
    assert "over the supply range: 2 codes, 3.00 ps" in text and "20 ps, 20.00 ps, over 50 µs" in text
    assert "| blocks_tt_cold | temp=0 | ok | 28 | abc123 | 1.0 | – |" in text


def test_drift_wraps_the_period(tmp_path):
    code_ps = [2.0 * k for k in range(64)]
    results = {"blocks_tt": fake_result({"pi_code": 63}, char=write_char(tmp_path, code_ps)),
               "blocks_tt_cold": fake_result({"pi_code": 63}),
               "blocks_tt_hot": fake_result({"pi_code": 65})}
    _, _, ranges = crossed.drift(drift_table(), results)
    assert ranges[0]["ps"] == pytest.approx(125.0 + 2.0 - 126.0)


def test_drift_with_a_failed_end_gives_no_figure(tmp_path):
    results = {"blocks_tt_cold": fake_result({"pi_code": 28}),
               "blocks_tt_hot": fake_result({"pi_code": 27}, status="failed")}
    _, times, ranges = crossed.drift(drift_table(), results)
    assert times is None
    assert all(r["codes"] is None and r["ps"] is None for r in ranges)
    text = "\n".join(crossed.drift_section(drift_table(), results, []))
    assert "not run" in text and "Not every range" in text and "stopped" in text


def test_vref_section_shows_each_data_sampler():
    table = [fake_case("lane_ss_vref", "lane", "ss", ["vref=0.525"]),
             fake_case("lane_ss_tx_high", "lane", "ss", ["vdd_tx=0.735"])]
    lists = {"cal_trims": [30, 1, 31, 2, 32, 3, 33, 4], "rtl_cal_trims": [30, 1, 32, 2, 32, 3, 34, 4],
             "rtl_trims": [27, 1, 29, 2, 30, 3, 31, 4], "centring_shift": [-3, -3, -2, -3],
             "eye_each_mv": [90, 91, 92, 93], "model_threshold_shift_mv": [-9, -9, -6, -9]}
    figures = {"errors": 0, "bits_checked": 130, "eye_mv": 90, "pad_mid_vs_vref_mv": -26.1, "pi_code": 30,
               "dfe_tap": 14, "edge_tap": 8, "cal_reversals": 8, "rtl_trim_mv_per_code": 2.5}
    rows = [{"name": "prbs7_bits_checked", "origin": "locked", "figure": "lane.bits_checked", "min": 127},
            {"name": "model_match", "origin": "locked", "figure": "lane.model_error_pct", "max": 20},
            {"name": "margin_left", "origin": "locked", "figure": "blocks.margin_left_ui", "min": 0.15}]
    text = "\n".join(crossed.vref_section(table, {"lane_ss_vref": fake_result(figures, lists)}, rows))
    assert "lane_ss_tx_high" not in text
    assert "| lane_ss_vref | ok | 0.525 | 0 | 130 | 90 | 90, 91, 92, 93 | -26.1 | 30 | 14, 8 | 8 |" in text
    assert "| lane_ss_vref | 2 (data 1) | 31 | 32 | 29 | -3 | -7.5 | -9 |" in text
    assert "| lane_ss_vref | 6 (data 3) | 33 | 34 | 31 | -3 | -7.5 | -9 |" in text
    # the lane's rows alone, a figure it did not print named so
    assert "| prbs7_bits_checked | locked | lane.bits_checked | 130 | ≥ 127 | met | every corner |" in text
    assert "| model_match | locked | lane.model_error_pct | – | ≤ 20 | not printed | every corner |" in text
    assert "margin_left" not in text
    assert "moved no data sampler" not in text
    lists["centring_shift"] = [0, 0, 0, 0]
    text = "\n".join(crossed.vref_section(table, {"lane_ss_vref": fake_result(figures, lists)}, rows))
    assert "In lane_ss_vref the centring moved no data sampler off its calibrated trim" in text
    assert "stays -26.1 mV off the reference" in text


def test_splice_replaces_one_section_and_keeps_the_rest():
    page = "# Crossed\n\nold figures\n\n## Each case\n\n### a\n"
    first = crossed.splice(page, "drift", "<!-- section drift: x -->\nnew\n<!-- end of section drift -->")
    assert first.index("new") < first.index("## Each case") and "old figures" in first
    second = crossed.splice(first, "drift", "<!-- section drift: x -->\nnewer\n<!-- end of section drift -->")
    assert "newer" in second and "\nnew\n" not in second and second.count("section drift:") == 1
    assert "old figures" in second and "### a" in second
    with pytest.raises(SystemExit):
        crossed.splice("<!-- section drift: x -->\nno end", "drift", "y")


def test_drift_and_vref_cases_in_the_table():
    table = crossed.cases()
    names = {case["name"] for case in table}
    assert {"blocks_tt", "blocks_tt_cold", "blocks_tt_hot", "blocks_tt_vdd_low", "blocks_tt_vdd_high"} <= names
    assert [c["name"] for c in crossed.vref_cases(table)] == ["lane_ss_vref", "lane_ff_vref"]
    assert [c["name"] for c in crossed.drift_cases(table)][0] == "blocks_tt"
    settings = {case["name"]: crossed.setting(case) for case in table}
    assert settings["blocks_tt_vdd_low"]["vdd"] == 0.665 and settings["blocks_tt_hot"]["temp"] == 100
    assert settings["lane_ff_vref"]["process"] == "ff" and settings["lane_ff_vref"]["vdd"] == 0.735
