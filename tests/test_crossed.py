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
