"""Return-loss measurement on loads with a known answer"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import s11  # noqa: E402

INSTANTS = [1.0e-9, 1.3e-9]
HEIGHT = 0.02
WIDTH = 10e-12


def run_load(folder, load, pulse):
    """Port of 50 ohm at 0.35 V into a load; the pulse rides on the source."""
    os.makedirs(folder, exist_ok=True)
    points = "0 0.35"
    if pulse:
        for t in INSTANTS:
            points += f" {t - WIDTH:.4e} 0.35 {t:.4e} {0.35 + HEIGHT} {t + WIDTH:.4e} 0.35"
    deck = f"""* s11 test load
vport port 0 pwl({points})
rport port pad 50
{load}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 0.25p 1.6n 0 0.25p
wrdata wave.txt v(pad) v(port)
.endc
.end
"""
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)
    return folder


def measure(tmp_path, load, height=HEIGHT):
    pulse = run_load(str(tmp_path / "pulse"), load, True)
    quiet = run_load(str(tmp_path / "quiet"), load, False)
    out = subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "s11.py"), pulse, quiet,
         "--pulse", str(height), "--width", str(WIDTH),
         "--instants", ",".join(str(t) for t in INSTANTS), "--fmax", "8e9"],
        check=True, capture_output=True, text=True).stdout
    values = dict(line.split(" = ") for line in out.splitlines())
    return float(values["rl_db"]), float(values["rl_worst_freq_ghz"]), float(values["cap_die_ff"])


def analytic_rl(resistance, capacitance, freq):
    admittance = 1 / resistance + 2j * np.pi * freq * capacitance
    z = 1 / admittance
    return -20 * np.log10(abs((z - 50) / (z + 50)))


def test_resistor_25_ohm(tmp_path):
    rl, _, cap = measure(tmp_path, "rload pad 0 25")
    print(f"25 ohm: rl_db = {rl:.3f}, expected {analytic_rl(25, 0, 1e9):.3f}")
    assert rl == pytest.approx(9.542, abs=0.05)
    assert abs(cap) < 1.0


def test_pad_and_termination(tmp_path):
    rl, at, cap = measure(tmp_path, "rload pad 0 50\ncload pad 0 150f")
    expected = analytic_rl(50, 150e-15, 8e9)
    print(f"50 ohm || 150 fF: rl_db = {rl:.3f} at {at} GHz, expected {expected:.3f}")
    assert rl == pytest.approx(expected, abs=0.1)
    assert at == pytest.approx(8.0, abs=0.01)
    assert cap == pytest.approx(150.0, abs=3.0)


def test_wrong_pulse_height_is_seen(tmp_path):
    # a factor of 2 in the stimulus must not pass for a good match
    rl, _, _ = measure(tmp_path, "rload pad 0 50\ncload pad 0 150f", height=2 * HEIGHT)
    assert rl < 8


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        s11.load(str(tmp_path / "nothing"))


def test_garbled_run_fails(tmp_path):
    folder = tmp_path / "garbled"
    folder.mkdir()
    (folder / "wave.txt").write_text("time v(pad) v(port)\n1 2\nnot numbers\n")
    with pytest.raises(SystemExit):
        s11.load(str(folder))
