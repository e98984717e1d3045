"""Sampler checks on synthetic waveforms with a known answer"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sampler_check  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
UI = PERIOD / 4
STEP = 0.25e-12
FIRST = 200e-12      # ck's first rise through mid-swing
REGEN = 20e-12       # ck to the regeneration clock
LEVELS = [0, 5, -5, 100, -100, 10, -10, 100, -100]


def square(t, rise_at, period, rise, fall):
    """0 to VDD, rising through mid-swing at rise_at + n period, falling half a
    period later; linear edges of rise and fall (0 to 100 %)."""
    y = (t - rise_at + period / 4) % period - period / 4
    up = np.clip(0.5 + y / rise, 0, 1)
    down = np.clip(0.5 - (y - period / 2) / fall, 0, 1)
    return VDD * np.minimum(up, down)


def tb_nets(t, overlap=0.0, collapse=0.0, q_peak=VDD, q_low=0.0, rise=20e-12, fall=16e-12):
    """sampler_tb's nets: ckb falls overlap after ck rises; for a one, op - on
    falls by collapse volts a ps after the decision instant, else holds."""
    nets = {
        "ck": square(t, FIRST, PERIOD, rise, fall),
        "ckb": square(t, FIRST + overlap + PERIOD / 2, PERIOD, rise, fall),
        "ck2": square(t, FIRST + UI, PERIOD, rise, fall),
        "ckb2": square(t, FIRST + UI + overlap + PERIOD / 2, PERIOD, rise, fall),
        "x1.xregen.ckd": square(t, FIRST + REGEN, PERIOD, 8e-12, 8e-12),
    }
    dif = np.zeros(len(t))
    for k, level in enumerate(LEVELS):
        t0 = FIRST + k * PERIOD + REGEN
        span = (t >= t0 - 30e-12) & (t < t0 + 120e-12)
        peak = 3.0 * level * 1e-3
        trace = np.full(np.count_nonzero(span), peak)
        if level > 0 and collapse:
            after = t[span] - t0
            trace = np.where(after > -5e-12, peak - collapse * 1e12 * (after + 5e-12), peak)
        dif[span] = trace
    cm = 0.4
    nets["x1.op"] = cm + dif / 2
    nets["x1.on"] = cm - dif / 2
    q = np.full(len(t), q_low)
    q[(t > 1e-9) & (t < 1.01e-9)] = q_peak
    nets["q"] = q
    nets["qb"] = VDD - square(t, FIRST, PERIOD, 10e-12, 10e-12)
    nets["in"] = np.full(len(t), 0.75 * VDD)
    return nets


def save_run(folder, t, nets, levels=LEVELS, names=None):
    """A run folder as sampler_tb leaves it: wave.txt, waves.txt, plan.txt."""
    os.makedirs(folder, exist_ok=True)
    names = list(nets) if names is None else names
    table = np.column_stack([t] + [nets[n] for n in nets])
    np.savetxt(os.path.join(folder, "wave.txt"), table,
               header="time " + " ".join(f"v({n})" for n in names), comments="", fmt="%.9e")
    with open(os.path.join(folder, "waves.txt"), "w") as f:
        f.write("\n".join(names) + "\n")
    with open(os.path.join(folder, "plan.txt"), "w") as f:
        f.write(f"vdd_v = {VDD}\nlevels_mv\n" + "".join(f"{v}\n" for v in levels))
    return str(folder)


def times():
    return np.arange(0, FIRST + len(LEVELS) * PERIOD + 60e-12, STEP)


def run_tb(folder, latch="q,qb"):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "sampler_check.py"), "tb",
                           folder, "--latch", latch], capture_output=True, text=True)


def figures(text):
    return {k: float(v) for k, v in (line.split(" = ") for line in text.splitlines())}


def tb(tmp_path, **kwargs):
    t = times()
    out = run_tb(save_run(tmp_path, t, tb_nets(t, **kwargs)))
    assert out.returncode == 0, out.stderr
    return figures(out.stdout)


# ---------------------------------------------------------------- clocks

def test_edges_of_known_size():
    t = np.arange(0, 1e-9, STEP)
    rise, fall = sampler_check.clock_edges(t, square(t, 100e-12, PERIOD, 20e-12, 15e-12), VDD)
    assert rise == pytest.approx(np.full(len(rise), 12.0), abs=0.01)
    assert fall == pytest.approx(np.full(len(fall), 9.0), abs=0.01)


def test_overlap_of_known_size():
    t = np.arange(0, 1.2e-9, STEP)
    ck = square(t, 100e-12, PERIOD, 20e-12, 20e-12)
    for shift in (0.7e-12, -3.3e-12, 2.25e-12):
        ckb = square(t, 100e-12 + shift + PERIOD / 2, PERIOD, 20e-12, 20e-12)
        assert sampler_check.overlap_ps(t, ck, ckb, VDD) == pytest.approx(1e12 * shift, abs=0.1)


def test_tb_clock_figures(tmp_path):
    result = tb(tmp_path, overlap=0.7e-12)
    assert result["clock_rise_ps"] == pytest.approx(12.0, abs=0.01)
    assert result["clock_fall_ps"] == pytest.approx(9.6, abs=0.01)
    for phase in ("p0", "p4", "p2", "p6"):
        assert f"clock_rise_ps_{phase}" in result
    # ck and ckb2 fall 0.7 ps after their partners rise, and ckb rises 0.7 ps
    # after ck falls: the worst is 0.7 ps
    assert result["clock_overlap_ps"] == pytest.approx(0.7, abs=0.1)


def test_a_rise_that_falls_is_refused():
    t = np.arange(0, 1e-9, STEP)
    v = square(t, 100e-12, PERIOD, 20e-12, 20e-12)
    fall = sampler_check.crossings(t, v, VDD / 2, False)[0]
    with pytest.raises(sampler_check.CheckError):
        sampler_check.edge_ps(t, v, fall, VDD, rising=True)


def test_an_edge_short_of_80_pct_is_refused():
    t = np.arange(0, 1e-9, STEP)
    v = 0.75 * square(t, 100e-12, PERIOD, 20e-12, 20e-12)
    with pytest.raises(sampler_check.CheckError):
        sampler_check.clock_edges(t, v, VDD)


def test_swapped_overlap_edges_are_refused():
    # ckb rising with ck (the same phase twice)
    t = np.arange(0, 1e-9, STEP)
    ck = square(t, 100e-12, PERIOD, 20e-12, 20e-12)
    with pytest.raises(sampler_check.CheckError):
        sampler_check.overlap_ps(t, ck, ck, VDD)


def test_swapped_clocks_fail_the_command(tmp_path):
    # ck and ckb exchanged in the names: the regeneration clock then follows
    # the other phase and the decision instants fail
    t = times()
    nets = tb_nets(t)
    names = list(nets)
    names[0], names[1] = names[1], names[0]
    out = run_tb(save_run(tmp_path, t, nets, names=names))
    assert out.returncode != 0
    assert "swapped" in out.stderr


# ---------------------------------------------------------------- summer

def test_flat_summer_holds(tmp_path):
    result = tb(tmp_path)
    assert result["summer_hold_one_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["summer_hold_zero_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["summer_cm_v"] == pytest.approx(0.4, abs=1e-4)
    # 100 mV in, 300 mV out: each output 150 mV below the common mode
    assert result["summer_low_full_v"] == pytest.approx(0.25, abs=1e-4)
    assert result["summer_low_small_v"] == pytest.approx(0.4 - 0.015, abs=1e-4)
    assert result["summer_evaluations"] == len(LEVELS) - 1


def test_collapsing_summer_fails_the_hold(tmp_path):
    # a one that falls 10 mV/ps from 5 ps before the instant: 100 mV over the
    # window against 250 mV at the instant
    result = tb(tmp_path, collapse=0.010)
    assert result["summer_hold_one_pct"] > 10
    assert result["summer_hold_one_pct"] == pytest.approx(40.0, abs=0.5)
    assert result["summer_hold_zero_pct"] == pytest.approx(0.0, abs=0.01)


def test_hold_of_the_mean():
    t = np.arange(0, 200e-12, STEP)
    dif = 0.3 - 1e9 * np.maximum(t - 100e-12, 0)       # falls 1 mV/ps after 100 ps
    assert sampler_check.hold_of_mean_pct(t, dif, [100e-12, 100e-12]) == pytest.approx(100 * 5e-3 / 0.3, abs=0.01)
    assert sampler_check.hold_pct(t, dif, [50e-12])[0] == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------- latch

def test_latch_above_the_supply_is_reported(tmp_path):
    result = tb(tmp_path, q_peak=VDD + 0.080, q_low=-0.020)
    assert result["latch_over_vdd_mv"] == pytest.approx(80.0, abs=0.05)
    assert result["latch_under_gnd_mv"] == pytest.approx(20.0, abs=0.05)


def test_latch_within_the_rails_prints_negative(tmp_path):
    result = tb(tmp_path, q_peak=VDD - 0.010, q_low=0.005)
    assert result["latch_over_vdd_mv"] == pytest.approx(0.0, abs=0.05)   # qb reaches VDD
    assert result["latch_under_gnd_mv"] == pytest.approx(0.0, abs=0.05)  # qb reaches 0
    t = times()
    over, under = sampler_check.rails_mv(t, tb_nets(t, q_peak=VDD - 0.010, q_low=0.005), ["q"], VDD)
    assert over == pytest.approx(-10.0, abs=0.05)
    assert under == pytest.approx(-5.0, abs=0.05)


# ---------------------------------------------------------------- refusals

def test_missing_probe_fails(tmp_path):
    t = times()
    nets = tb_nets(t)
    del nets["ck2"]
    out = run_tb(save_run(tmp_path, t, nets))
    assert out.returncode != 0
    assert "no waveform of ck2" in out.stderr


def test_missing_latch_node_fails(tmp_path):
    t = times()
    out = run_tb(save_run(tmp_path, t, tb_nets(t)), latch="q,qb,x1.xlatch.lq,x1.xlatch.lqb")
    assert out.returncode != 0
    assert "x1.xlatch.lq" in out.stderr


def test_fewer_evaluations_than_levels_fail(tmp_path):
    t = times()
    out = run_tb(save_run(tmp_path, t, tb_nets(t), levels=LEVELS + [5, -5]))
    assert out.returncode != 0
    assert "fewer than" in out.stderr


def test_names_that_miss_the_columns_fail(tmp_path):
    t = times()
    nets = tb_nets(t)
    folder = save_run(tmp_path, t, nets)
    with open(os.path.join(folder, "waves.txt"), "w") as f:
        f.write("\n".join(list(nets)[:-1]) + "\n")
    assert run_tb(folder).returncode != 0


def test_no_folder_fails(tmp_path):
    assert run_tb(str(tmp_path / "none")).returncode != 0


def test_plan_without_its_supply_fails(tmp_path):
    t = times()
    folder = save_run(tmp_path, t, tb_nets(t))
    with open(os.path.join(folder, "plan.txt"), "w") as f:
        f.write("levels_mv\n" + "".join(f"{v}\n" for v in LEVELS))
    assert run_tb(folder).returncode != 0


def test_a_stuck_ckb_fails_the_overlap():
    t = np.arange(0, 1e-9, STEP)
    ck = square(t, 100e-12, PERIOD, 20e-12, 20e-12)
    ckb = np.where(t < 300e-12, VDD, 0.0)
    with pytest.raises(sampler_check.CheckError):
        sampler_check.overlap_ps(t, ck, ckb, VDD)
