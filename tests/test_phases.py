"""Phase spacings and edge offsets on synthetic phases with a known answer"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import phases  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
STEP = 0.25e-12
EDGE = 12e-12


def clock(t, delay):
    """0 to VDD square wave of PERIOD with linear edges of EDGE, rising at delay."""
    x = (t - delay) % PERIOD
    up = np.clip(x / EDGE, 0, 1)
    down = np.clip((x - PERIOD / 2) / EDGE, 0, 1)
    return VDD * (up - down)


def delays_ps(shifts):
    """Ideal k*31.25 ps plus a shift a phase (ps)."""
    return [31.25 * k + s for k, s in enumerate(shifts)]


def write_table(path, t, nets):
    names = ["time"] + [f"v({n})" for n in nets]
    table = np.column_stack([t] + [nets[n] for n in nets])
    np.savetxt(path, table, header=" ".join(names), comments="")
    return path


def waves(shifts, stop=2e-9):
    t = np.arange(0, stop, STEP)
    return t, {f"p{k}": clock(t, d * 1e-12) for k, d in enumerate(delays_ps(shifts))}


def run_cli(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "phases.py"), *args],
                          capture_output=True, text=True)


def figures(text):
    out = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def test_ideal_phases():
    t, nets = waves([0] * 8)
    result = phases.measure(phases.from_waves(t, nets, 0.3e-9))
    assert result["period"] == pytest.approx(PERIOD, abs=1e-15)
    assert result["spacing"] == pytest.approx([31.25e-12] * 8, abs=0.01e-12)
    assert result["edge_offset"] == pytest.approx([0.0] * 4, abs=0.01e-12)


def test_known_shifts():
    # p3 and p7 late as under the retimer's flops, p5 a little late, p2 early
    shifts = [0, 0.5, -1.0, 5.0, 0, 2.0, 0, 6.0]
    t, nets = waves(shifts)
    result = phases.measure(phases.from_waves(t, nets, 0.3e-9))
    d = delays_ps(shifts) + [250.0]
    spacing = [d[k + 1] - d[k] for k in range(8)]
    assert [s * 1e12 for s in result["spacing"]] == pytest.approx(spacing, abs=0.01)
    # E0: 0.5 - (0 + -1)/2 = 1.0; E1: 5 - (-1 + 0)/2 = 5.5; E2: 2.0; E3: 6.0
    assert [o * 1e12 for o in result["edge_offset"]] == pytest.approx([1.0, 5.5, 2.0, 6.0], abs=0.01)


@pytest.mark.parametrize("shifts,worst", [
    ([0, -4.0, 0, 1.0, 0, 0, 0, 0], 4.0),
    ([0, 1.0, 0, -4.0, 0, 0, 0, 0], 4.0),
    ([0, 3.0, 0, -0.5, 0, 0, 0, 0], 3.0),
    ([0, -0.5, 0, 3.0, 0, 0, 0, 0], 3.0),
])
def test_worst_offset_either_sign_and_order(tmp_path, shifts, worst):
    t, nets = waves(shifts)
    path = write_table(tmp_path / "wave.txt", t, nets)
    done = run_cli(str(path), "--from", "0.3e-9", "--vdd", str(VDD))
    assert done.returncode == 0, done.stderr
    out = figures(done.stdout)
    assert out["edge_offset_max_ps"] == pytest.approx(worst, abs=0.01)
    assert out["phase_spacing_min_ps"] == pytest.approx(31.25 - max(abs(s) for s in shifts), abs=0.01)
    assert out["phase_spacing_max_ps"] == pytest.approx(31.25 + max(abs(s) for s in shifts), abs=0.01)


def test_edge_at_data_phase_is_a_full_offset():
    # an edge phase moved onto its data phase reads as -15.625 ps, not 0
    t, nets = waves([0, -15.625, 0, 0, 0, 0, 0, 0])
    result = phases.measure(phases.from_waves(t, nets, 0.3e-9))
    assert result["edge_offset"][0] * 1e12 == pytest.approx(-15.625, abs=0.01)


def test_missing_phase_fails(tmp_path):
    t, nets = waves([0] * 8)
    del nets["p5"]
    path = write_table(tmp_path / "wave.txt", t, nets)
    done = run_cli(str(path), "--from", "0.3e-9")
    assert done.returncode != 0
    assert "p5" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run_cli(str(tmp_path / "none.txt"), "--from", "0")
    assert done.returncode != 0


def test_garbled_table_fails(tmp_path):
    t, nets = waves([0] * 8)
    path = write_table(tmp_path / "wave.txt", t, nets)
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    done = run_cli(str(path), "--from", "0.3e-9")
    assert done.returncode != 0


def test_stopped_phase_fails():
    # p6 stops toggling: too few crossings, or a period that is not the others'
    t, nets = waves([0] * 8)
    nets["p6"] = np.where(t < 0.6e-9, nets["p6"], VDD)
    with pytest.raises(phases.PhaseError):
        phases.measure(phases.from_waves(t, nets, 0.3e-9))


def test_wrong_count_fails():
    with pytest.raises(phases.PhaseError):
        phases.measure([np.array([0.0, 250e-12])] * 7)
