"""Seeds bench figures on signals with known answers"""

import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
sys.path.insert(0, BENCHES)

import seeds  # noqa: E402
from test_blocks import VDD, phases, square, write_run  # noqa: E402

UI = 62.5e-12


def seed_run(folder, duty_i, duty_q, late_edge=0.0):
    t = np.arange(0, 1.5e-9, 0.25e-12)
    delays = [10e-12 + k * 31.25e-12 for k in range(8)]
    delays[3] += late_edge
    columns = phases(t, delays)
    columns["xclk.ci"] = square(t, 5e-12, 125e-12, duty=duty_i)
    columns["xclk.cq"] = square(t, 36e-12, 125e-12, duty=duty_q)
    return write_run(folder, t, columns)


def figures(text):
    return {line.split("=")[0].strip(): line.split("=")[1].strip() for line in text.splitlines() if "=" in line}


def run_main(args):
    done = subprocess.run([sys.executable, os.path.join(BENCHES, "seeds.py")] + args,
                          capture_output=True, text=True)
    return done.returncode, done.stdout


def test_duty_spacing_and_offset_of_one_seed(tmp_path):
    run = seed_run(tmp_path / "s1", 0.485, 0.512, late_edge=3e-12)
    duty, settling, spacing, offsets = seeds.seed_figures(run, VDD, UI)
    assert duty == pytest.approx([0.485, 0.512], abs=1e-3)
    assert settling == pytest.approx(0, abs=1e-3)
    assert spacing[2] * 1e12 == pytest.approx(34.25, abs=0.05)
    assert offsets * 1e12 == pytest.approx([0, 3, 0, 0], abs=0.05)


def test_worst_over_seeds_in_both_orders(tmp_path):
    low = seed_run(tmp_path / "low", 0.47, 0.50, late_edge=2e-12)
    high = seed_run(tmp_path / "high", 0.50, 0.53, late_edge=-1e-12)
    for order in ([low, high], [high, low]):
        code, out = run_main(["--vdd", str(VDD), "--gbps", "16"] +
                             [item for k, run in enumerate(order) for item in ("--run", f"{k + 1}={run}")])
        assert code == 0
        values = figures(out)
        assert float(values["seed_duty_min_pct"]) == pytest.approx(47.0, abs=0.1)
        assert float(values["seed_duty_max_pct"]) == pytest.approx(53.0, abs=0.1)
        assert float(values["seed_edge_offset_max_ps"]) == pytest.approx(2.0, abs=0.05)


def test_identical_seeds_fail(tmp_path):
    run = seed_run(tmp_path / "s", 0.5, 0.5)
    code, _ = run_main(["--vdd", str(VDD), "--gbps", "16", "--run", f"1={run}", "--run", f"2={run}"])
    assert code != 0


def test_missing_or_garbled_run_fails(tmp_path):
    code, _ = run_main(["--vdd", str(VDD), "--gbps", "16", "--run", f"1={tmp_path / 'none'}"])
    assert code != 0
    run = seed_run(tmp_path / "s", 0.5, 0.5)
    with open(os.path.join(run, "wave.txt"), "a") as f:
        f.write("2e-9 nonsense\n")
    code, _ = run_main(["--vdd", str(VDD), "--gbps", "16", "--run", f"1={run}"])
    assert code != 0
    code, _ = run_main(["--vdd", str(VDD), "--gbps", "16"])
    assert code != 0
