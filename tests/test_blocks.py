"""Blocks bench measurements on signals with known answers"""

import itertools
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import blocks  # noqa: E402

UI = 62.5e-12
VDD = 0.7
OTHER_TRIMS = (16, 48)    # blocks.tcl: summer_trims, the trims besides 32
TAIL_F, KICK_F = 10e-15, 4e-15   # the summer's tail and kick capacitors before cfac


def write_run(folder, t, columns, plan=None):
    os.makedirs(folder, exist_ok=True)
    names = list(columns)
    with open(os.path.join(folder, "waves.txt"), "w") as f:
        f.write("\n".join(names) + "\n")
    data = np.column_stack([t] + [columns[n] for n in names])
    np.savetxt(os.path.join(folder, "wave.txt"), data, header=" ".join(["time"] + names), comments="")
    if plan is not None:
        with open(os.path.join(folder, "plan.txt"), "w") as f:
            for key, value in plan.items():
                f.write(f"{key} = {value}\n")
    return str(folder)


def square(t, start, period, duty=0.5, edge=4e-12):
    """0..VDD square wave, rising edges (mid-swing) at start + k period."""
    phase = np.mod(t - start + edge / 2, period)
    high = duty * period
    v = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    return VDD * v


# ---------------------------------------------------------------- files

def test_missing_wave_fails(tmp_path):
    with pytest.raises(blocks.BlocksError):
        blocks.load(str(tmp_path))


def test_garbled_wave_fails(tmp_path):
    write_run(tmp_path, np.arange(20) * 1e-12, {"a": np.zeros(20)})
    with open(tmp_path / "wave.txt", "a") as f:
        f.write("1e-9 nonsense\n")
    with pytest.raises(blocks.BlocksError):
        blocks.load(str(tmp_path))


def test_columns_must_match_names(tmp_path):
    write_run(tmp_path, np.arange(20) * 1e-12, {"a": np.zeros(20)})
    with open(tmp_path / "waves.txt", "a") as f:
        f.write("b\n")
    with pytest.raises(blocks.BlocksError):
        blocks.load(str(tmp_path))


def test_main_fails_without_runs(tmp_path):
    with pytest.raises(SystemExit) as error:
        blocks.main(["--out", str(tmp_path / "c.json"), "--corner", "tt", "--vdd", "0.7",
                     "--temp", "25", "--gbps", "16", "--cwire", "1.5e-16", "--cfac", "1",
                     "--pulse-bit", "8", "--pattern", "1101", "--seeds", "1,2",
                     "--generator", "test"])
    assert "blocks:" in str(error.value)
    assert not (tmp_path / "c.json").exists()


# ---------------------------------------------------------------- pulses

def exponential_step(n, tau, amplitude):
    t = np.arange(n) * blocks.FINE
    return amplitude * (1 - np.exp(-t / tau))


def test_pulse_is_step_less_step_one_ui_later():
    step = exponential_step(4000, 20e-12, 0.3)
    pulse = blocks.pulse_of(step, UI)
    n = int(round(UI / blocks.FINE))
    t = 100e-12
    expected = 0.3 * (math.exp(-(t - UI) / 20e-12) - math.exp(-t / 20e-12))
    assert pulse[int(round(t / blocks.FINE))] == pytest.approx(expected, rel=1e-6)
    # before one UI the pulse is the step itself
    assert pulse[n - 10] == pytest.approx(step[n - 10])


def test_splice_meets_the_light_tail():
    full = exponential_step(2000, 100e-12, 0.3) + 0.01     # receiver run, 10 mV off the light one
    light = exponential_step(8000, 100e-12, 0.3)
    step, offset = blocks.splice(full, light, UI)
    assert offset == pytest.approx(0.01, abs=1e-9)
    assert step[5000] == pytest.approx(light[5000] + 0.01)
    assert step[1000] == full[1000]


def test_settle_time_of_an_exponential():
    step = exponential_step(40000, 500e-12, 0.04)
    t = blocks.settle_time(step, 0.04, 1e-3)
    assert t == pytest.approx(500e-12 * math.log(40), rel=1e-3)


def test_unsettled_step_fails():
    step = exponential_step(400, 500e-12, 0.04)
    with pytest.raises(blocks.BlocksError):
        blocks.settle_time(step, 0.04, 1e-3)


def test_superposition_of_a_linear_channel_is_exact():
    step = exponential_step(6000, 30e-12, 0.3)
    pulse = blocks.pulse_of(step, UI)
    n = int(round(UI / blocks.FINE))
    # 1101 as steps: up at 0, down at 2, up at 3, down at 4
    shifted = lambda k: np.concatenate((np.zeros(k * n), step[:len(step) - k * n]))
    pattern = shifted(0) - shifted(2) + shifted(3) - shifted(4)
    total = blocks.superpose(pulse, [1, 1, 0, 1], UI, len(step))
    assert np.max(np.abs(total - pattern)) < 1e-12
    # a swapped pattern is far off
    wrong = blocks.superpose(pulse, [1, 0, 1, 1], UI, len(step))
    assert np.max(np.abs(wrong - pattern)) > 0.1


def test_samples_are_in_mv_and_forty_ui():
    values = np.linspace(0, 0.1, int(50 * UI / blocks.FINE))
    out = blocks.write_samples(values, UI)
    assert len(out) == blocks.PULSE_UI * blocks.PULSE_STEPS >= 40 * blocks.PULSE_STEPS
    k = 100
    assert out[k] == pytest.approx(1e3 * np.interp(k * UI / blocks.PULSE_STEPS,
                                                   np.arange(len(values)) * blocks.FINE, values), abs=1e-3)
    with pytest.raises(blocks.BlocksError):
        blocks.write_samples(values[:1000], UI)


# ---------------------------------------------------------------- clock

def phases(t, delays, period=250e-12):
    return {f"p{k}": square(t, delays[k], period) for k in range(8)}


def test_spacings_and_edge_offsets():
    t = np.arange(0, 1e-9, 0.25e-12)
    delays = [10e-12 + k * 31.25e-12 for k in range(8)]
    delays[3] += 4e-12           # E1 late by 4 ps
    delays[5] -= 2e-12           # E2 early by 2 ps
    rows = blocks.phase_times(t, phases(t, delays), VDD, 0.3e-9)
    spacing = blocks.spacings(rows, 250e-12) * 1e12
    assert spacing[2] == pytest.approx(35.25, abs=0.05)
    assert spacing[3] == pytest.approx(27.25, abs=0.05)
    assert np.sum(spacing) == pytest.approx(250, abs=0.05)
    offsets = blocks.edge_offsets(rows) * 1e12
    assert offsets == pytest.approx([0, 4, -2, 0], abs=0.05)


def test_swapped_phases_fail():
    t = np.arange(0, 1e-9, 0.25e-12)
    delays = [10e-12 + k * 31.25e-12 for k in range(8)]
    delays[2], delays[3] = delays[3], delays[2]
    with pytest.raises(blocks.BlocksError):
        rows = blocks.phase_times(t, phases(t, delays), VDD, 0.3e-9)
        blocks.spacings(rows, 250e-12)


def test_duty():
    t = np.arange(0, 1e-9, 0.25e-12)
    v = square(t, 20e-12, 125e-12, duty=0.48)
    assert blocks.duty(t, v, VDD / 2, 0.1e-9) == pytest.approx(0.48, abs=1e-3)


def code_run(folder, codes, edge_of, switch0=0.5e-9, dwell=125e-12 * 65 / 64):
    """A code run whose converter rises at edge_of(code) (mod 125 ps) in each dwell."""
    t = np.arange(0, switch0 + len(codes) * dwell + 50e-12, 0.25e-12)
    v = np.zeros_like(t)
    for i, code in enumerate(codes):
        start = switch0 + i * dwell
        rise = start + (edge_of(code) - start) % 125e-12
        window = (t >= start) & (t < start + dwell)
        x = t[window]
        v[window] = VDD * (np.clip((x - rise) / 4e-12 + 0.5, 0, 1) - np.clip((x - rise - 60e-12) / 4e-12 + 0.5, 0, 1))
    # the first dwell's edge before the switch
    return write_run(folder, t, {"xclk.ci": v, "xclk.cq": v},
                     {"codes": ",".join(str(c) for c in codes), "switch0_s": switch0,
                      "dwell_s": dwell, "period_s": 125e-12})


def test_code_table_from_a_sweep_up_and_down(tmp_path):
    inl = lambda c: 1.5e-12 * math.sin(2 * math.pi * c / 16)
    lag = 0.8e-12
    true = lambda c: 0.5e-9 + 62e-12 + c * 125e-12 / 64 + inl(c)
    up = lambda c: true(c) + (lag if c > 0 else 0.0)
    down = lambda c: true(c) - (lag if c < 64 else 0.0)
    runs = [code_run(tmp_path / "a", list(range(0, 65)), up),
            code_run(tmp_path / "b", list(range(64, -1, -1)), down, switch0=0.75e-9,
                     dwell=125e-12 * 63 / 64)]
    times = blocks.code_sweep(runs, VDD, 125e-12)
    table, spread, closure = blocks.code_table(times, 125e-12, 40e-12)
    expected = [40e-12 + c * 125e-12 / 64 + inl(c) - inl(0) for c in range(64)]
    assert np.max(np.abs(table - expected)) < 0.05e-12
    assert spread == pytest.approx(2 * lag, abs=0.05e-12)
    assert abs(closure) < 0.05e-12
    assert np.all(np.diff(table) > 0)
    # one sweep alone keeps its lag
    table_up, _, _ = blocks.code_table(blocks.code_sweep(runs[:1] + [code_run(tmp_path / "c", [64], true)],
                                                         VDD, 125e-12), 125e-12, 40e-12)
    assert np.max(np.abs(table_up - expected)) == pytest.approx(lag, abs=0.05e-12)


def test_code_switch_on_the_edge_fails(tmp_path):
    edge = lambda c: 0.5e-9 + 5e-12 + c * 125e-12 / 64
    runs = [code_run(tmp_path / "a", list(range(0, 65)), edge)]
    with pytest.raises(blocks.BlocksError):
        blocks.code_sweep(runs, VDD, 125e-12)


def test_missing_codes_fail(tmp_path):
    edge = lambda c: 0.5e-9 + 62e-12 + c * 125e-12 / 64
    runs = [code_run(tmp_path / "a", list(range(0, 40)), edge)]
    with pytest.raises(blocks.BlocksError):
        blocks.code_sweep(runs, VDD, 125e-12)


# ---------------------------------------------------------------- summer

def test_isf_of_a_gaussian_window():
    taus = np.arange(-8, 27, 2.0)
    centre, sigma = 9.0, 4.0
    cdf = np.array([0.5 * (1 + math.erf((x - centre) / (sigma * math.sqrt(2)))) for x in taus])
    gain, a = 5.0, 0.01
    outs = gain * a * (1 - 2 * cdf)          # +a before the step, -a ... reversed: step -a to +a
    outs = gain * a * (2 * (1 - cdf) - 1)
    centroid, median, fwhm = blocks.isf_figures(taus, outs, gain * a, -gain * a)
    assert centroid == pytest.approx(centre, abs=0.2)
    assert median == pytest.approx(centre, abs=0.2)
    assert fwhm == pytest.approx(2.3548 * sigma, rel=0.1)


def test_isf_with_swapped_references_fails():
    taus = np.arange(-8, 27, 2.0)
    cdf = np.array([0.5 * (1 + math.erf((x - 9) / (4 * math.sqrt(2)))) for x in taus])
    outs = 0.05 * (2 * (1 - cdf) - 1)
    with pytest.raises(blocks.BlocksError):
        blocks.isf_figures(taus, outs, -0.05, 0.05)


def test_isf_outside_the_steps_fails():
    taus = np.arange(-8, 27, 2.0)
    cdf = np.array([0.5 * (1 + math.erf((x - 30) / (4 * math.sqrt(2)))) for x in taus])
    outs = 0.05 * (2 * (1 - cdf) - 1)
    with pytest.raises(blocks.BlocksError):
        blocks.isf_figures(taus, outs, 0.05, -0.05)


def test_noise_terms():
    total, output, pair = blocks.noise(5.0, 4e-15, 25.0)
    kt = blocks.BOLTZMANN * 298.15
    assert output == pytest.approx(math.sqrt(2 * kt / 4e-15) / 5.0)
    assert pair == pytest.approx(math.sqrt(4 * kt / (5.0 * 4e-15)))
    assert total == pytest.approx(math.hypot(output, pair))
    # twice the gain: less noise
    assert blocks.noise(10.0, 4e-15, 25.0)[0] < total


def test_inverse_transfer():
    levels = np.array([-0.02, -0.01, 0.0, 0.01, 0.02])
    outs = 5 * levels + 0.001
    assert blocks.invert(levels, outs, 0.026) == pytest.approx(0.005, abs=1e-9)
    with pytest.raises(blocks.BlocksError):
        blocks.invert(levels, outs[::-1], 0.0)
    with pytest.raises(blocks.BlocksError):
        blocks.invert(levels, outs, 0.5)


# A summer run whose samplers follow a known transfer: each evaluation's
# op - on is gain x (input - threshold), threshold = offset +- tap(code) by
# the other sampler's decision, the input taken through a Gaussian window.

GAIN = 5.0
OFFSET = 1.5e-3
TAP = 2.0e-3
CENTRE = 9e-12
SIGMA = 4e-12
FIRST = 250e-12
PERIOD = 250e-12
CLOCK = 26e-12        # clock crossing after the bench edge
REGEN = 18e-12        # regeneration instant after the clock crossing


def fake_summer(folder, plan, input_of, codes=None):
    """input_of(t) is the bench's input in V; codes[k] the tap code of cycle k"""
    cycles = int(plan["cycles"])
    t = np.arange(0, FIRST + cycles * PERIOD, 0.25e-12)
    col = {"pa": square(t, FIRST + CLOCK, PERIOD), "pb": square(t, FIRST + CLOCK + PERIOD / 2, PERIOD)}
    col["xa.xregen.ckd"] = square(t, FIRST + CLOCK + REGEN, PERIOD)
    col["xb.xregen.ckd"] = square(t, FIRST + CLOCK + REGEN + PERIOD / 2, PERIOD)
    gin = np.array([input_of(x) for x in t])
    col["in"] = 0.525 + gin
    col["ref"] = np.full_like(t, 0.525)
    for s in ("xa", "xb"):
        col[f"{s}.xsummer.gin"] = 0.525 + np.interp(t - 3e-12, t, gin)   # 3 ps to gin
        col[f"{s}.xsummer.gref"] = np.full_like(t, 0.525)
        col[f"{s}.op"] = np.full_like(t, 0.7)
        col[f"{s}.on"] = np.full_like(t, 0.7)
        col[f"{s}.xsummer.tail"] = np.full_like(t, 0.2)
        col[f"{s}.xsummer.kick"] = np.full_like(t, 0.1)
    col["qa"] = np.zeros_like(t)
    col["qb"] = np.zeros_like(t)
    decision = {"xa": 0, "xb": 0}
    for k in range(cycles):
        for s, other, half in (("xa", "qb", 0), ("xb", "qa", 1)):
            edge = FIRST + CLOCK + k * PERIOD + half * PERIOD / 2
            window = np.arange(-40e-12, 60e-12, 0.25e-12)
            weight = np.exp(-0.5 * ((window - CENTRE) / SIGMA) ** 2)
            seen = np.sum(weight * np.interp(edge + window - 3e-12, t, gin)) / np.sum(weight)
            prev = decision["xb" if s == "xa" else "xa"]
            code = codes[k] if codes is not None else 0
            threshold = OFFSET + (TAP if prev else -TAP) * code
            out = GAIN * (seen - threshold)
            out = 0.3 * math.tanh(out / 0.3)
            regen = edge + REGEN
            span = (t >= regen - 10e-12) & (t < regen + 100e-12)
            col[f"{s}.op"][span] = 0.4 + out / 2
            col[f"{s}.on"][span] = 0.4 - out / 2
            decision[s] = int(out > 0)
            q = "qa" if s == "xa" else "qb"
            col[q][t >= regen + 30e-12] = VDD * decision[s]
    return write_run(folder, t, col, plan)


def level_input(times, levels):
    def f(x):
        value = 0.0
        for t0, level in zip(times, levels):
            if x >= t0:
                value = level
        return value
    return f


def fake_summer_runs(tmp_path):
    runs = {}
    base = {"period_s": PERIOD, "first_s": FIRST, "warm_cycles": 2, "regen_probe": "xregen.ckd"}
    levels = [0, 0] + blocks.IN_MV
    plan = dict(base, kind="gain", cycles=len(levels), levels_mv=",".join(str(x) for x in levels))
    times = [FIRST + k * PERIOD - 65e-12 for k in range(len(levels))]
    runs["summer_gain"] = fake_summer(tmp_path / "gain", plan,
                                      level_input(times, [x * 1e-3 for x in levels]))
    for name, codes, signs in (("summer_tap_low", [0, 0, 0, 1, 2, 3, 4, 5, 6, 7, 8], [1] * 11),
                               ("summer_tap_high", [0, 0, 8, 9, 10, 11, 12, 13, 14, 15, 15], [1] * 10 + [-1])):
        plan = dict(base, kind=name, cycles=len(codes), codes=",".join(map(str, codes)),
                    signs=",".join(map(str, signs)), tap_guess_mv=2.45)
        times, values = [], []
        for k, (code, sign) in enumerate(zip(codes, signs)):
            ta = FIRST + k * PERIOD - 65e-12
            nxt = signs[k + 1] if k + 1 < len(signs) else 1
            times += [ta, ta + PERIOD / 2]
            values += [sign * code * 2.45e-3, nxt * 0.08]
        runs[name] = fake_summer(tmp_path / name, plan, level_input(times, values), codes)
    for trim in OTHER_TRIMS:
        levels = [0, 0] + blocks.IN_MV
        plan = dict(base, kind="gain", cycles=len(levels), levels_mv=",".join(str(x) for x in levels), trim=trim)
        times = [FIRST + k * PERIOD - 65e-12 for k in range(len(levels))]
        runs[f"summer_gain_t{trim}"] = fake_summer(tmp_path / f"gain_t{trim}", plan,
                                                   level_input(times, [x * 1e-3 for x in levels]))
    for (name, code), suffix in itertools.product((("summer_prev_mid", 8), ("summer_prev_high", 15)),
                                                  [""] + [f"_t{m}" for m in OTHER_TRIMS]):
        name += suffix
        levels = [0, 0] + [x for x in blocks.IN_MV for _ in (1, -1)]
        signs = [1, -1] * (len(levels) // 2)
        plan = dict(base, kind=name, cycles=len(levels), code=code,
                    levels_mv=",".join(map(str, levels)), signs=",".join(map(str, signs)))
        times, values = [], []
        for k, level in enumerate(levels):
            ta = FIRST + k * PERIOD - 65e-12
            nxt = signs[k + 1] if k + 1 < len(signs) else 1
            times += [ta, ta + PERIOD / 2]
            values += [level * 1e-3, nxt * 0.08]
        runs[name] = fake_summer(tmp_path / name, plan, level_input(times, values), [code] * len(levels))
    taus = ["late", "late", "early", "late"] + [str(x) for x in range(-8, 28, 2)]
    for name, part in (("summer_aperture_early", taus[:4] + taus[4:13]),
                       ("summer_aperture_late", taus[:4] + taus[13:])):
        steps = {"a": [], "b": [], "back_a": [], "back_b": []}
        times, values = [FIRST - 65e-12], [-0.01]
        for k, tau in enumerate(part):
            for s, half in (("a", 0), ("b", 1)):
                edge = FIRST + k * PERIOD + half * PERIOD / 2 + CLOCK
                if tau == "late":
                    steps[s].append("none")
                    steps["back_" + s].append("none")
                    continue
                ts = edge - 40e-12 if tau == "early" else edge + float(tau) * 1e-12
                times += [ts, edge + 60e-12]
                values += [0.01, -0.01]
                steps[s].append(f"{ts:.6e}")
                steps["back_" + s].append(f"{edge + 60e-12:.6e}")
        plan = dict(base, kind=name, cycles=len(part), taus=",".join(part), aperture_mv=10,
                    **{f"steps_{key}": ",".join(v) for key, v in steps.items()})
        runs[name] = fake_summer(tmp_path / name, plan, level_input(times, values))
    return runs


def test_summer_figures_of_a_known_sampler(tmp_path):
    runs = fake_summer_runs(tmp_path)
    block, figures = blocks.summer_figures(runs, VDD, 1.0, 25.0, TAIL_F, KICK_F, OTHER_TRIMS)
    assert block["in_mv"] == blocks.IN_MV
    assert figures["summer_offset_mv"] == pytest.approx(OFFSET * 1e3, abs=0.05)
    assert block["gain_small"] == pytest.approx(GAIN, rel=0.02)
    # offset removed: the transfer passes through zero and is odd
    out = dict(zip(block["in_mv"], block["out_mv"]))
    assert out[10] == pytest.approx(-out[-10], abs=0.5)
    assert out[10] == pytest.approx(1e3 * 0.3 * math.tanh(GAIN * 0.01 / 0.3), rel=0.02)
    # a one before raises the threshold by the tap
    assert block["tap_mv_per_code"] == pytest.approx(TAP * 1e3, rel=0.02)
    assert block["tap_mv"][15] == pytest.approx(15 * TAP * 1e3, rel=0.02)
    assert figures["tap_15_dn_mv"] == pytest.approx(-15 * TAP * 1e3, rel=0.02)
    # the transfers at codes 8 and 15 after a one and a zero: the code-0
    # transfer moved by the tap, offset removed as in out_mv (within the
    # straight segments that the removal interpolates on)
    previous = block["previous"]
    assert previous["codes"] == [8, 15]
    assert previous["trims"] == [16, 32, 48]
    assert previous["offset_mv"] == pytest.approx([OFFSET * 1e3] * 3, abs=0.05)
    for table in previous["out_mv"]:
        assert table == pytest.approx(block["out_mv"], abs=0.01)
    for (trim, (row, code)) in itertools.product(range(3), enumerate(previous["codes"])):
        for key, sign in (("out_one_mv", 1), ("out_zero_mv", -1)):
            for x, y in zip(block["in_mv"], previous[key][trim][row]):
                expected = 1e3 * 0.3 * math.tanh(GAIN * (x * 1e-3 - sign * code * TAP) / 0.3)
                assert y == pytest.approx(expected, abs=4.0), (code, key, x)
    # the window's centre after the clock crossing, referred to the pad: gin
    # follows the pad 3 ps late, so the pad is sampled 3 ps before gin is
    assert block["aperture_ps"] == pytest.approx((CENTRE - 3e-12) * 1e12, abs=0.3)
    assert block["window_ps"] == pytest.approx(2.3548 * SIGMA * 1e12, rel=0.12)
    assert block["noise_mv_rms"] > 0


def test_summer_before_the_other_trims_holds_trim_32_alone(tmp_path):
    runs = fake_summer_runs(tmp_path)
    full, _ = blocks.summer_figures(runs, VDD, 1.0, 25.0, TAIL_F, KICK_F, OTHER_TRIMS)
    first, _ = blocks.summer_figures(runs, VDD, 1.0, 25.0, TAIL_F, KICK_F)
    assert first["previous"]["trims"] == [32]
    assert first["previous"]["out_one_mv"][0] == full["previous"]["out_one_mv"][1]
    del runs["summer_prev_mid_t48"]
    with pytest.raises((blocks.BlocksError, KeyError)):
        blocks.summer_figures(runs, VDD, 1.0, 25.0, TAIL_F, KICK_F, OTHER_TRIMS)


def test_summer_with_a_missing_run_fails(tmp_path):
    runs = fake_summer_runs(tmp_path)
    os.remove(os.path.join(runs["summer_tap_high"], "wave.txt"))
    with pytest.raises(blocks.BlocksError):
        blocks.summer_figures(runs, VDD, 1.0, 25.0, TAIL_F, KICK_F)


# Pulse runs of a known linear channel: a fast step with a slow tail at the
# pad, a periodic kickback common to every run, and the package alone
# (light runs) without the kickback.

LAUNCH = 8 * UI
ZERO = -0.16
FAST, SLOW = 0.30, 0.04          # fast and slow parts of the step, V
TAU_FAST, TAU_SLOW = 15e-12, 0.5e-9
DELAY = 180e-12


def channel_step(x):
    x = np.maximum(x - DELAY, 0)
    return FAST * (1 - np.exp(-x / TAU_FAST)) + SLOW * (1 - np.exp(-x / TAU_SLOW))


def crosstalk_step(x):
    x = x - DELAY
    return -0.02 * np.exp(-0.5 * (x / 10e-12) ** 2)


def pulse_runs(tmp_path, pattern="1101", kickback=0.005):
    t = np.arange(0, LAUNCH + 0.8125e-9 + 1e-12, 0.5e-12)
    tl = np.arange(0, 12e-9 + 1e-12, 1e-12)
    ref = 0.525
    kick = lambda x: kickback * np.sin(2 * np.pi * 4e9 * x) ** 8
    powerup = lambda x: -0.05 * np.exp(-x / 0.4e-9)
    def level(x, steps, kicked=True):
        v = ref + ZERO + powerup(x) + (kick(x) if kicked else 0)
        for when, sign, shape in steps:
            v = v + sign * shape(x - when)
        return v
    bits = [int(b) for b in pattern]
    edges = []
    previous = 0
    for k, bit in enumerate(bits + [0]):
        if bit != previous:
            edges.append((LAUNCH + k * UI, 1 if bit else -1, channel_step))
        previous = bit
    runs = {}
    for name, steps, x, kicked in (
            ("base", [], t, True),
            ("victim", [(LAUNCH, 1, channel_step)], t, True),
            ("aggressor", [(LAUNCH, 1, crosstalk_step)], t, True),
            ("pattern", edges, t[t <= LAUNCH + 0.625e-9], True),
            ("light_base", [], tl, False),
            ("light_step", [(LAUNCH, 1, channel_step)], tl, False),
            ("light_aggressor", [(LAUNCH, 1, crosstalk_step)], tl, False)):
        pad = level(x, steps, kicked)
        runs[name] = write_run(tmp_path / name, x, {"pad": pad, "ref": np.full_like(x, ref),
                                                   "xslice.xs0.xsummer.gin": pad,
                                                   "xslice.xs0.xsummer.gref": np.full_like(x, ref),
                                                   "xslice.xs2.xsummer.gin": pad,
                                                   "xslice.xs2.xsummer.gref": np.full_like(x, ref)})
    return runs


def test_pulses_of_a_known_channel(tmp_path):
    runs = pulse_runs(tmp_path)
    block, figures = blocks.pulse_figures(runs, UI, 8, "1101")
    dt = block["dt_ps"] * 1e-12
    times = np.arange(len(block["victim_mv"])) * dt
    expected = (channel_step(times) - channel_step(times - UI)) * 1e3
    assert len(block["victim_mv"]) * dt >= 40 * UI
    assert np.max(np.abs(np.array(block["victim_mv"]) - expected)) < 0.3
    peak = int(np.argmax(block["victim_mv"]))
    assert peak * dt == pytest.approx(DELAY + UI, abs=6e-12)
    agg = (crosstalk_step(times) - crosstalk_step(times - UI)) * 1e3
    assert np.max(np.abs(np.array(block["aggressor_mv"]) - agg)) < 0.3
    # the levels carry the kickback's mean (sin^8 averages 35/128)
    kick_mean = 0.005 * 35 / 128
    assert block["zero_level_mv"] == pytest.approx((ZERO + kick_mean) * 1e3, abs=0.1)
    assert block["one_level_mv"] == pytest.approx((ZERO + kick_mean + FAST + SLOW) * 1e3, abs=0.1)
    assert block["warmup_ns"] == pytest.approx((DELAY + TAU_SLOW * math.log(SLOW / 1e-3)) * 1e9, abs=0.02)
    assert block["superposition"]["max_error_mv"] < 0.3
    assert block["superposition"]["peak_mv"] == pytest.approx(1e3 * FAST, rel=0.15)


def test_pulse_against_a_wrong_pattern_shows_the_error(tmp_path):
    runs = pulse_runs(tmp_path, pattern="1011")
    block, _ = blocks.pulse_figures(runs, UI, 8, "1101")
    assert block["superposition"]["max_error_mv"] > 100


def test_pulse_without_its_light_run_fails(tmp_path):
    runs = pulse_runs(tmp_path)
    os.remove(os.path.join(runs["light_step"], "wave.txt"))
    with pytest.raises(blocks.BlocksError):
        blocks.pulse_figures(runs, UI, 8, "1101")


def test_codes_only_pulses_skip_the_pattern(tmp_path):
    runs = pulse_runs(tmp_path)
    full, _ = blocks.pulse_figures(runs, UI, 8, "1101")
    del runs["pattern"]
    codes, figures = blocks.pulse_figures(runs, UI, 8, "")
    assert "superposition" not in codes and "superposition_error_mv" not in figures
    assert codes["victim_mv"] == full["victim_mv"]


SCOPE_SCRIPT = """
source {root}/benches/sieslice.tcl
set ::dir {dir}
set ::behav {{}}; set ::mm_sigma 0.01; set ::ui 62.5e-12; set ::gbps 16; set ::vdd 0.7; set ::workers 1
set ::header /dev/null; set ::netlist /dev/null; set ::tx_rail vdd; set ::vdd_tx 0.7
foreach {{k v}} {{CORNER tt TEMP 25 CWIRE 1.5e-16 CFAC 1}} {{ set env(SIGNOFF_$k) $v }}
proc run_all {{runs}} {{ foreach r $runs {{ puts "RUN [file tail $r]" }} }}
proc run_cpu {{run}} {{ return 0 }}
proc python {{args}} {{ return "" }}
characterise {scope}
"""


def scope_runs(tmp_path, scope):
    script = SCOPE_SCRIPT.format(root=ROOT, dir=tmp_path, scope=scope)
    out = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    return out, {line.split()[1] for line in out.stdout.splitlines() if line.startswith("RUN ")}


def test_characterisation_scopes(tmp_path):
    print("blocks: seeds and pattern for the margins; lane: the transfers at trim 32 for its codes; cases: both and the other trims")
    seeds = {f"seed_{k}" for k in (1, 2, 3, 4)} | {"pulse_pattern"}
    transfers = {"summer_prev_mid", "summer_prev_high"} | {
        f"summer_{kind}_t{trim}" for kind in ("gain", "prev_mid", "prev_high") for trim in (16, 48)}
    other = {name for name in transfers if "_t" in name}
    _, full = scope_runs(tmp_path, "full")
    _, codes = scope_runs(tmp_path, "codes")
    _, both = scope_runs(tmp_path, "all")
    assert seeds <= full and not transfers & full
    assert transfers - other <= codes and not seeds & codes and not other & codes
    assert both == full | codes | other
    bad, runs = scope_runs(tmp_path, "nokit")
    assert bad.returncode != 0 and not runs


# ---------------------------------------------------------------- tap reach

def reach_char(tap15_mv=37.5, window_ps=0.0):
    """The committed tt characterisation with a triangular pulse: main cursor
    200 mV at 100 ps, first post-cursor 50 mV one UI later, and a tap table
    of tap15_mv / 15 a code."""
    with open(os.path.join(ROOT, "tests", "cases", "char_tt.json")) as f:
        char = json.load(f)
    pulse = char["pulse"]
    ui = char["ui_ps"]
    times = np.arange(len(pulse["victim_mv"])) * pulse["dt_ps"] + pulse["t0_ps"]
    victim = np.interp(times, [0, 100, 100 + ui, 100 + 2 * ui], [0, 200, 50, 0], right=0.0)
    pulse["victim_mv"] = [round(float(v), 4) for v in victim]
    area = float(victim.sum()) * pulse["dt_ps"] / ui
    pulse["one_level_mv"] = pulse["zero_level_mv"] + area
    char["summer"]["tap_mv"] = [round(tap15_mv * code / 15, 4) for code in range(16)]
    char["summer"]["window_ps"] = window_ps
    return char


def test_tap_reach_of_a_known_pulse():
    # 2 x 37.5 mV against 200 mV; 50 mV of post-cursor needs 25 %
    figures = blocks.tap_reach(reach_char())
    assert figures["tap_reach_pct"] == pytest.approx(37.5)
    assert figures["tap_reach_pct_needed"] == pytest.approx(25.0)
    assert figures["tap_reach_cursor_mv"] == pytest.approx(200.0)
    assert figures["tap_reach_post_mv"] == pytest.approx(50.0)
    # J7 at tt: 34 mV at code 15 against a 253.8 mV cursor is short of 30 %
    assert blocks.tap_reach(reach_char(tap15_mv=34.0 * 200 / 253.8))["tap_reach_pct"] == pytest.approx(26.79, abs=0.01)


def test_tap_reach_counts_as_the_model_does():
    # through the aperture, at the model's main cursor
    sys.path.insert(0, ROOT)
    from model.lane import Lane
    for corner in ("tt", "ss", "ff"):
        with open(os.path.join(ROOT, "tests", "cases", f"char_{corner}.json")) as f:
            char = json.load(f)
        lane = Lane(char)
        cursor = float(lane.h(lane.t_cursor))
        figures = blocks.tap_reach(char)
        assert figures["tap_reach_pct"] == pytest.approx(200 * char["summer"]["tap_mv"][15] / cursor)
        assert figures["tap_reach_pct_needed"] == pytest.approx(100 * float(lane.h(lane.t_cursor + lane.UI)) / cursor)
    # a window lowers the sharp triangle's cursor and so raises the reach
    assert blocks.tap_reach(reach_char(window_ps=10.0))["tap_reach_pct"] > 37.6


@pytest.mark.parametrize("spoil", ["tap_mv", "victim_mv", "short_table", "negative"])
def test_tap_reach_without_its_inputs_fails(spoil):
    char = reach_char()
    if spoil == "tap_mv":
        del char["summer"]["tap_mv"]
    elif spoil == "victim_mv":
        del char["pulse"]["victim_mv"]
    elif spoil == "short_table":
        char["summer"]["tap_mv"] = char["summer"]["tap_mv"][:15]
    else:
        char["pulse"]["victim_mv"] = [-v for v in char["pulse"]["victim_mv"]]
    with pytest.raises(blocks.BlocksError):
        blocks.tap_reach(char)


def test_main_prints_the_tap_reach(tmp_path, monkeypatch, capsys):
    char = reach_char()
    monkeypatch.setattr(blocks, "pulse_figures", lambda *a: (char["pulse"], {"pulse_cursor_mv": 200.0}))
    monkeypatch.setattr(blocks, "summer_figures", lambda *a: (char["summer"], {"gain_small": 5.0}))
    monkeypatch.setattr(blocks, "clock_figures", lambda *a: (char["clock"], {}))
    blocks.main(["--out", str(tmp_path / "c.json"), "--corner", "tt", "--vdd", "0.7",
                 "--temp", "25", "--gbps", "16", "--cwire", "1.5e-16", "--cfac", "1",
                 "--pulse-bit", "8", "--pattern", "", "--seeds", "", "--generator", "test"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tap_reach_pct"]) == pytest.approx(37.5)
    assert float(printed["tap_reach_pct_needed"]) == pytest.approx(25.0)
    # a characterisation without a tap table writes no char.json
    del char["summer"]["tap_mv"]
    with pytest.raises(SystemExit, match="tap_mv"):
        blocks.main(["--out", str(tmp_path / "d.json"), "--corner", "tt", "--vdd", "0.7",
                     "--temp", "25", "--gbps", "16", "--cwire", "1.5e-16", "--cfac", "1",
                     "--pulse-bit", "8", "--pattern", "", "--seeds", "", "--generator", "test"])
    assert not (tmp_path / "d.json").exists()
