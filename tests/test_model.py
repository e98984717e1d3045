"""Peak-distortion model on pulses with a known answer"""

import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import synthetic  # noqa: E402
from model import budget, char, pda  # noqa: E402
from model.__main__ import main  # noqa: E402
from model.cdr import Trainer, tap_search  # noqa: E402
from model.lane import Lane, ModelError, prbs7  # noqa: E402
from model.pulse import Pulse  # noqa: E402
from model.report import evaluate, pda_eyes, worst_phase  # noqa: E402

UI = synthetic.UI
CENTRE = 400.0          # main cursor of the test pulses
APERTURE = 7.0
STEP = 125 / 64
# code 0 puts D0 at CENTRE - 6 UI; code 32 puts it one UI later
START = CENTRE - APERTURE - 6 * UI
QUIET = dict(window=0.0, aperture=APERTURE, noise=0.9)


def lane_of(data):
    return Lane(char.parse(json.loads(json.dumps(data))))


def cursors_lane(cursors, tap_per_code=2.5, linear=False):
    h = synthetic.triangles(cursors, centre=CENTRE)
    data = synthetic.char(h=h, summer_options=dict(QUIET, tap_per_code=tap_per_code, compression=0.0,
                                                   linear=linear),
                          clock_options=dict(start=START, step=STEP, inl=0.0))
    return lane_of(data)


def cosine_data(h=None, g=None, code_ps=None, noise=0.9):
    h = synthetic.raised_cosine(CENTRE) if h is None else h
    swing = h.sum() * synthetic.DT / UI
    return synthetic.char(h=h, g=g, levels=(-swing / 2, swing / 2),
                          summer_options=dict(QUIET, noise=noise),
                          clock_options=dict(start=START, step=STEP, inl=0.0, code_ps=code_ps))


# peak distortion
def test_eye_without_tap_is_h0_less_both_cursors():
    print("cursors h0 200, h1 30, h-1 -20, tap 0")
    lane = cursors_lane({0: 200.0, 1: 30.0, -1: -20.0})
    peak = pda.PeakDistortion(lane, tap=0, skew_ui=0.0, s=[0.0])
    assert lane.t_cursor == CENTRE
    assert peak.eye_input()[0] == pytest.approx(200 - 30 - 20, abs=1e-9)


def test_tap_cancelling_h1_leaves_h0_less_the_precursor():
    print("h1 30 mV, tap 2.5 mV a code: code 6 cancels it, code 3 half of it")
    lane = cursors_lane({0: 200.0, 1: 30.0, -1: -20.0})
    assert pda.PeakDistortion(lane, 6, 0.0, s=[0.0]).eye_input()[0] == pytest.approx(180, abs=1e-9)
    assert pda.PeakDistortion(lane, 3, 0.0, s=[0.0]).eye_input()[0] == pytest.approx(165, abs=1e-9)
    assert pda.PeakDistortion(lane, 12, 0.0, s=[0.0]).eye_input()[0] == pytest.approx(150, abs=1e-9)


def test_output_eye_through_a_linear_summer():
    lane = cursors_lane({0: 200.0, 1: 30.0, -1: -20.0}, linear=True)
    peak = pda.PeakDistortion(lane, 6, 0.0, s=[0.0])
    assert peak.eye_output()[0] == pytest.approx(4.4 * 180, abs=1e-6)


def test_inverted_pulse_closes_the_eye():
    print("the same cursors with the sign flipped, past the file check")
    lane = cursors_lane({0: 200.0, 1: 30.0, -1: -20.0})
    lane.h = Pulse(lane.h.t0, lane.h.dt, -lane.h.values)
    lane.t_cursor = lane.h.peak
    s = np.linspace(-UI / 2, UI / 2, 101)
    eye = pda.PeakDistortion(lane, 0, 0.0, s=s).eye_input()
    assert eye.max() <= 0
    assert eye[50] == pytest.approx(20 - 200 - 30, abs=1e-9)


def test_inverted_pulse_or_summer_fails_the_file_check():
    data = cosine_data()
    data["pulse"]["victim_mv"] = [-x for x in data["pulse"]["victim_mv"]]
    with pytest.raises(char.CharError, match="peaks negative"):
        char.parse(data)
    data = cosine_data()
    data["summer"]["out_mv"] = [-x for x in data["summer"]["out_mv"]]
    with pytest.raises(char.CharError, match="does not rise"):
        char.parse(data)
    data = cosine_data()
    data["pulse"]["zero_level_mv"], data["pulse"]["one_level_mv"] = 100.0, -100.0
    with pytest.raises(char.CharError, match="not above"):
        char.parse(data)


def test_aperture_window_keeps_a_ramp_and_the_area():
    t = np.arange(200.0)
    ramp = Pulse(0.0, 1.0, t, window_ps=10.0)
    assert np.allclose(ramp.values[30:170], t[30:170])
    spike = Pulse(0.0, 1.0, np.where(t == 100, 1.0, 0.0), window_ps=10.0)
    assert spike.area() == pytest.approx(1.0)
    assert spike.values.max() < 0.2


# lane
def test_lane_samples_the_cursor_at_the_aperture():
    print("D0 at code 0 sits on the main cursor only if the aperture is added, not taken off")
    lane = cursors_lane({0: 200.0, 1: 30.0, -1: -20.0}, linear=True)
    bits = np.array([0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 0])
    out = lane.run(0, bits, tap=0)
    zero = lane.char.zero_level
    for m in range(1, len(bits) - 1):
        expected = zero + 200 * bits[m] + 30 * bits[m - 1] - 20 * bits[m + 1]
        assert out.input_mv[m] == pytest.approx(expected, abs=1e-9)
    assert np.array_equal(out.data, bits)


def test_aggressor_arrives_skew_ui_after_its_bit():
    print("aggressor pulse -40 mV a quarter UI before the victim's cursor: seen at skew 0.25, not at 0")
    h = synthetic.triangles({0: 200.0}, centre=CENTRE)
    g = synthetic.triangles({0: -40.0}, centre=CENTRE - UI / 4, half_width=10.0)
    lane = lane_of(synthetic.char(h=h, g=g, summer_options=dict(QUIET, linear=True),
                                  clock_options=dict(start=START, step=STEP, inl=0.0)))
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    agg = np.array([1, 1, 0, 0, 1, 0, 1, 1])
    zero = lane.char.zero_level
    quarter = lane.run(0, bits, agg_bits=agg, skew_ui=0.25)
    assert np.allclose(quarter.input_mv, zero + 200 * bits - 40 * agg)
    aligned = lane.run(0, bits, agg_bits=agg, skew_ui=0.0)
    assert np.allclose(aligned.input_mv, zero + 200 * bits)


def test_tap_moves_the_threshold_up_after_a_one():
    lane = cursors_lane({0: 200.0, 1: 30.0, -1: -20.0}, linear=True)
    bits = np.array([0, 1, 1, 0, 0, 1, 0, 0])
    out = lane.run(0, bits, tap=6)
    tau = 15.0
    theta = np.where(np.concatenate([[0], out.data[:-1]]) == 1, tau, -tau)
    assert np.allclose(out.summer_mv, 4.4 * (out.input_mv - theta))


def test_edge_sampler_sits_one_spacing_after_its_data_sampler():
    spacing = [35.0, 27.5, 31.25, 31.25, 30.0, 32.5, 31.25, 31.25]
    data = cosine_data()
    data["clock"] = synthetic.clock(start=START, step=STEP, inl=0.0, spacing=spacing)
    lane = lane_of(data)
    t_D, t_E, k = lane.instants(np.array([lane.char.code_time(0)]), 8)
    assert np.allclose(t_E - t_D, np.array(spacing)[0::2][k])
    assert sorted(set(k[0])) == [0, 1, 2, 3]


def test_vote_sign_early_and_late():
    print("edge samplers before the crossing vote +1 (early), after it -1 (late)")
    lane = lane_of(cosine_data())
    bits = prbs7(127, 0x7F)
    early = lane.char.code_time(32) - 5.0
    trainer = Trainer(lane, 0.0)
    assert trainer.votes_at_times([early], 0)[0] == 1.0
    assert trainer.votes_at_times([early + 10.0], 0)[0] == -1.0
    assert lane.votes(30, bits, first=20) == 1.0
    assert lane.votes(34, bits, first=20) == -1.0


def test_periodic_table_matches_the_direct_sum():
    lane = lane_of(synthetic.char())
    b, a = prbs7(127, 0x7F), prbs7(127, 0x35)
    grid, table = lane.periodic_table(b, a, 0.25)
    t = np.linspace(0, 127 * UI, 3001)[:-1]
    direct = lane.summer_input(t, b, a, 0.25, periodic=True)
    assert np.max(np.abs(np.interp(t, grid, table) - direct)) < 0.01


def test_lane_run_and_training_agree_on_votes():
    print("the lane bench's bit-level run and the report's periodic training, same code and bits")
    lane = lane_of(synthetic.char())
    b, a = prbs7(127, 0x7F), prbs7(127, 0x35)
    trainer = Trainer(lane, 0.5)
    for code in (30, 37, 44):
        periodic = trainer.votes_at_times([lane.char.code_time(code)], 12)[0]
        run = lane.votes(code, np.tile(b, 5), tap=12, agg_bits=np.tile(a, 5), skew_ui=0.5, first=127)
        assert run == pytest.approx(periodic, abs=1e-12)


def test_model_eye_of_an_isi_free_pulse():
    lane = lane_of(cosine_data())
    eye, _ = lane.eye(32, 0)
    expected = lane.char.summer(100.0) - lane.char.summer(-100.0)
    assert eye == pytest.approx(expected, abs=0.1)
    assert pda_eyes(lane, 0, 0.0, 32)[0] == pytest.approx(expected, abs=0.1)


# summer output after a one and a zero, at the data samplers' trims
def previous_data(shifts=(0.0,), trims=(32,)):
    """A linear summer (4.4 x) whose tap adds -40 / +20 mV at code 8 and
    -100 / +60 mV at code 15 after a one / a zero; each trim adds its shift."""
    data = cosine_data()
    data["summer"] = synthetic.summer(**dict(QUIET, linear=True))
    out = np.array(data["summer"]["out_mv"])
    data["summer"]["previous"] = {
        "codes": [8, 15], "trims": list(trims), "offset_mv": [2.0 * (t - 32) for t in trims],
        "out_mv": [list(out + m) for m in shifts],
        "out_one_mv": [[list(out - 40 + m), list(out - 100 + m)] for m in shifts],
        "out_zero_mv": [[list(out + 20 + m), list(out + 60 + m)] for m in shifts],
    }
    return data


def test_tap_share_from_the_transfers_after_a_one_and_a_zero():
    lane = lane_of(previous_data())
    v = np.array([[100.0, 100.0, -100.0, -100.0]])
    before = np.array([[1, 0, 1, 0]])
    theta = (2 * before - 1) * 1000.0   # not used with the tables
    base = 4.4 * v[0]
    assert lane.summer_output(v, theta, 0, before)[0] == pytest.approx(base)
    assert lane.summer_output(v, theta, 8, before)[0] == pytest.approx(base + [-40, 20, -40, 20])
    assert lane.summer_output(v, theta, 15, before)[0] == pytest.approx(base + [-100, 60, -100, 60])
    tap = lane.char.tap_mv
    share = (tap(12) - tap(8)) / (tap(15) - tap(8))
    expected = base + np.array([-40 - 60 * share, 20 + 40 * share] * 2)
    assert lane.summer_output(v, theta, 12, before)[0] == pytest.approx(expected)
    share = (tap(4) - tap(0)) / (tap(8) - tap(0))
    assert lane.summer_output(v, theta, 4, before)[0] == pytest.approx(base + np.array([-40, 20] * 2) * share)


def test_without_tables_the_tap_is_a_threshold_shift():
    lane = lane_of(cosine_data())
    v = np.array([[10.0, 10.0]])
    before = np.array([[1, 0]])
    theta = (2 * before - 1) * float(lane.char.tap_mv(15))
    assert lane.summer_output(v, theta, 15, before)[0] == pytest.approx(lane.char.summer(v[0] - theta[0]))


def test_each_data_sampler_reads_the_transfer_at_its_trim():
    lane = lane_of(previous_data(shifts=(30.0, 0.0, -30.0), trims=(16, 32, 48)))
    v = np.full((1, 4), 100.0)
    before = np.ones((1, 4), dtype=int)
    samplers = np.array([[0, 1, 2, 3]])
    y = lane.summer_output(v, None, 15, before, samplers, trims=[16, 24, 32, 48])
    assert y[0] == pytest.approx(440 - 100 + np.array([30, 15, 0, -30]))
    y = lane.summer_output(v, None, 15, before, samplers)
    assert y[0] == pytest.approx(np.full(4, 340.0))
    with pytest.raises(ModelError):
        lane.summer_output(v, None, 15, before, samplers, trims=[16, 32])


def test_eye_is_the_lowest_one_less_the_highest_zero_over_the_samplers():
    print("no ISI, tap 0: each sampler's eye is 4.4 x 200 mV; trims 16 and 48 move two of them 30 mV apart")
    lane = lane_of(previous_data(shifts=(30.0, 0.0, -30.0), trims=(16, 32, 48)))
    eye, each = lane.eye(32, 0, trims=[16, 32, 32, 48])
    assert each == pytest.approx([880.0] * 4, abs=0.5)
    assert eye == pytest.approx(min(each) - 60.0, abs=0.1)


def test_threshold_shifts_move_each_sampler_and_the_pooled_eye():
    print("linear 4.4 x summer, no ISI: shifts of +10 and -10 mV leave each eye at 880 mV "
          "and pool to 880 - 4.4 x 20 mV; the decisions follow the shifted thresholds")
    lane = lane_of(previous_data(shifts=(0.0, 0.0, 0.0), trims=(16, 32, 48)))
    eye, each = lane.eye(32, 0, trims=[32] * 4, shifts=[10.0, 0.0, 0.0, -10.0])
    assert each == pytest.approx([880.0] * 4, abs=0.5)
    assert eye == pytest.approx(880.0 - 88.0, abs=0.5)
    still, _ = lane.eye(32, 0, trims=[32] * 4)
    assert still == pytest.approx(880.0, abs=0.5)
    v = np.array([[5.0, 5.0, -5.0, -5.0]])
    samplers = np.array([[0, 1, 2, 3]])
    d, _, _, _ = lane.decide(v, v, 0, 0, 0, samplers, [32] * 4, shifts=[10.0, 0.0, -10.0, 0.0])
    assert list(d[0]) == [0, 1, 1, 0]
    with pytest.raises(ModelError):
        lane.decide(v, v, 0, 0, 0, None, None, shifts=[1.0] * 4)


def test_trim_thresholds_between_and_beyond_the_measured_trims():
    data = previous_data(shifts=(0.0, 0.0, 0.0), trims=(16, 32, 48))
    data["summer"]["previous"]["offset_mv"] = [-30.0, 2.0, 30.0]
    c = char.parse(data)
    assert c.trim_offset_mv([24, 40, 0, 63]) == pytest.approx([-14.0, 16.0, -62.0, 56.25])
    assert c.trim_step_mv() == pytest.approx(60.0 / 32)
    data["summer"]["previous"]["offset_mv"] = [-30.0, 2.0, 2.0]
    with pytest.raises(char.CharError, match="does not rise"):
        char.parse(data)
    single = char.parse(previous_data())
    with pytest.raises(char.CharError, match="two trims"):
        single.trim_step_mv()


def test_eye_at_centred_trims_from_the_command_line(tmp_path):
    print("trims 40 and 24 against calibrated 32 at 2 mV a code: shifts +16 and -16 mV, "
          "the pooled eye 880 - 4.4 x 32 mV")
    path = write(tmp_path, previous_data(shifts=(0.0, 0.0, 0.0), trims=(16, 32, 48)))

    def eye(*extra):
        return subprocess.run([sys.executable, "-m", "model", "eye", path, "--code", "32", "--tap", "0",
                               "--skew", "0", *extra], cwd=ROOT, capture_output=True, text=True)

    run = eye("--trims", "40,32,32,24", "--calibrated-trims", "32,32,32,32")
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    assert [values[f"model_threshold_shift_d{k}_mv"] for k in range(4)] == pytest.approx([16.0, 0.0, 0.0, -16.0])
    assert values["model_eye_mv"] == pytest.approx(880.0 - 140.8, abs=0.5)
    assert eye("--calibrated-trims", "32,32,32,32").returncode != 0
    single = write(tmp_path, previous_data(), name="single.json")
    refused = subprocess.run([sys.executable, "-m", "model", "eye", single, "--code", "32", "--tap", "0", "--skew", "0",
                              "--trims", "40,32,32,24", "--calibrated-trims", "32,32,32,32"],
                             cwd=ROOT, capture_output=True, text=True)
    assert refused.returncode != 0 and "two trims" in refused.stderr


def test_broken_tables_fail_the_file_check():
    data = previous_data()
    data["summer"]["previous"]["out_one_mv"][0][1] = data["summer"]["previous"]["out_one_mv"][0][1][::-1]
    with pytest.raises(char.CharError, match="does not rise"):
        char.parse(data)
    data = previous_data()
    data["summer"]["previous"]["codes"] = [0, 15]
    with pytest.raises(char.CharError, match="code 0"):
        char.parse(data)
    data = previous_data()
    del data["summer"]["previous"]["out_zero_mv"]
    with pytest.raises(char.CharError, match="out_zero_mv"):
        char.parse(data)


# lock and margins
def test_lock_of_a_symmetric_pulse_is_the_eye_centre():
    lane = lane_of(cosine_data())
    lock = Trainer(lane, 0.0).lock(0)
    s = (lock.lock_ps + APERTURE - CENTRE) % UI
    assert min(s, UI - s) < 0.05
    assert lock.code == 32


def test_symmetric_pulse_gives_equal_margins():
    lane = lane_of(cosine_data())
    peak = pda.PeakDistortion(lane, 0, 0.0)
    left, right = peak.bathtub(budget.QUIET_MV, 0.0, 0.0).edges(0.0)
    assert left == pytest.approx(-UI / 2, abs=0.02)
    assert right == pytest.approx(UI / 2, abs=0.02)
    margins = budget.margins(lane, peak, 32, lane.char.sigma_v)
    assert margins.left_ui == pytest.approx(margins.right_ui, abs=1e-3)
    assert 0.2 < margins.left_ui < 0.5


def test_budget_terms_of_the_raised_cosine():
    print("edge slope 200 pi / 2 UI = 5.03 mV/ps: offset 12 mV -> 2.39 ps, noise 7.03 x 0.9 mV -> 1.26 ps")
    lane = lane_of(cosine_data())
    peak = pda.PeakDistortion(lane, 0, 0.0)
    slope = 200 * math.pi / (2 * UI)
    q = budget.Q_TARGET
    assert q == pytest.approx(7.034, abs=1e-3)
    assert budget.term_alone(peak, 0.0, offset_mv=12.0) == pytest.approx(12 / slope, abs=0.03)
    assert budget.term_alone(peak, 0.0, sigma_v=0.9) == pytest.approx(q * 0.9 / slope, abs=0.03)
    assert budget.term_alone(peak, 0.0, sigma_t=0.3) == pytest.approx(q * 0.3, abs=0.03)


def test_noise_that_closes_the_eye_gives_negative_margins():
    lane = lane_of(cosine_data(noise=100.0))
    peak = pda.PeakDistortion(lane, 0, 0.0)
    margins = budget.margins(lane, peak, 32, lane.char.sigma_v)
    assert margins.left_ui < 0 and margins.right_ui < 0
    assert margins.width_ps < 0


def test_dither_takes_the_worse_side_in_both_orders():
    codes = np.arange(64)
    uniform = START + UI + 1.9 * (codes - 32)
    results = {}
    for side, shift in (("left", -(4.0 - 1.9)), ("right", 4.0 - 1.9)):
        code_ps = uniform.copy()
        if side == "left":
            code_ps[:32] += shift
        else:
            code_ps[33:] += shift
        lane = lane_of(cosine_data(code_ps=list(code_ps)))
        peak = pda.PeakDistortion(lane, 0, 0.0)
        results[side] = budget.margins(lane, peak, 32, lane.char.sigma_v)
        assert results[side].budget.dither_ps == pytest.approx(4.0)
    lost = (4.0 - 1.9) / UI
    assert results["left"].left_ui == pytest.approx(results["right"].right_ui, abs=1e-3)
    assert results["right"].left_ui - results["left"].left_ui == pytest.approx(lost, abs=1e-3)
    assert results["left"].right_ui - results["right"].right_ui == pytest.approx(lost, abs=1e-3)


def test_clock_spreads_worst_seed_in_both_orders():
    nominal = np.full(8, UI / 2)
    small = nominal.copy()
    small[0] += 1.0
    small[1] -= 1.0
    large = nominal.copy()
    large[1] += 2.0
    large[2] -= 2.0
    for rows in ([small, large, nominal, nominal], [large, nominal, nominal, small]):
        data = cosine_data()
        data["clock"]["spacing_seeds_ps"] = [list(r) for r in rows]
        assert budget.phase_error_ps(char.parse(data)) == pytest.approx(2.0)
    data = cosine_data()
    data["clock"]["duty_seeds_pct"] = [[50.2, 49.9], [49.0, 50.0], [50.5, 50.5], [50.0, 50.0]]
    assert budget.duty_error_ps(char.parse(data)) == pytest.approx(1.25)
    data["clock"]["duty_seeds_pct"] = [[50.0, 50.0], [50.5, 50.5], [50.2, 49.9], [50.0, 51.0]]
    assert budget.duty_error_ps(char.parse(data)) == pytest.approx(1.25)


def test_duty_error_is_deducted_once_through_the_spacings():
    print("a converter duty error moves the phases that the seed spacings hold: deducted once")

    def margins_of(duty):
        data = cosine_data()
        shifted = np.full(8, UI / 2)
        shifted[1] += 2.5
        shifted[2] -= 2.5
        data["clock"]["spacing_seeds_ps"] = [list(shifted)] * 4
        data["clock"]["duty_seeds_pct"] = [duty] * 4
        lane = lane_of(data)
        return budget.margins(lane, pda.PeakDistortion(lane, 0, 0.0), 32, lane.char.sigma_v)

    plain = margins_of([50.0, 50.0])
    skewed = margins_of([48.0, 50.0])
    assert skewed.budget.duty_ps == pytest.approx(2.5)
    assert skewed.budget.phase_ps == pytest.approx(plain.budget.phase_ps)
    assert skewed.left_ui == pytest.approx(plain.left_ui, abs=1e-9)
    assert skewed.right_ui == pytest.approx(plain.right_ui, abs=1e-9)
    quiet = margins_of([50.0, 50.0])
    data = cosine_data()
    lane = lane_of(data)
    clean = budget.margins(lane, pda.PeakDistortion(lane, 0, 0.0), 32, lane.char.sigma_v)
    lost = (quiet.budget.phase_ps - clean.budget.phase_ps) / UI
    assert lost > 0
    assert clean.left_ui - quiet.left_ui == pytest.approx(lost, abs=1e-3)


def test_tap_search_follows_h1_in_both_orders():
    print("the tap code whose 2 tap_mv is nearest h1: 3 for 15 mV, 13 for 60 mV")
    for h1, expected in ((15.0, 3), (60.0, 13)):
        h = synthetic.raised_cosine(CENTRE) + synthetic.raised_cosine(CENTRE + UI, h1)
        lane = lane_of(cosine_data(h=h))
        assert np.argmin(np.abs(2 * lane.char.tap_table - h1)) == expected
        chosen = tap_search(Trainer(lane, 0.0), lane.char.sigma_v)
        print(f"h1 {h1} mV: tap {chosen.tap}, widths {np.round(chosen.widths_ps, 2)}")
        assert chosen.tap == expected


def test_worst_aggressor_phase_in_both_orders():
    for worst in (0.25, 0.75):
        g = synthetic.triangles({0: -60.0}, centre=CENTRE + 20 - worst * UI, half_width=6.0)
        lane = lane_of(cosine_data(g=g))
        picked, results = evaluate(lane, skew_steps=4)
        print(f"spike for {worst} UI: " + ", ".join(
            f"{r.skew_ui}: {min(r.margins.left_ui, r.margins.right_ui):.3f}" for r in results))
        assert picked.skew_ui == worst


def test_worst_phase_pick_in_both_orders():
    class Result:
        def __init__(self, skew, left, right, eye):
            self.skew_ui = skew
            self.margins = budget.Margins(left, right, 0.0, None)
            self.pda_eye_mv = eye

    a = Result(0.0, 0.30, 0.20, 100.0)
    b = Result(0.5, 0.25, 0.25, 90.0)
    assert worst_phase([a, b]).skew_ui == 0.0
    assert worst_phase([b, a]).skew_ui == 0.0
    c = Result(0.5, 0.20, 0.40, 90.0)
    assert worst_phase([a, c]).skew_ui == 0.5
    assert worst_phase([c, a]).skew_ui == 0.5


# missing and garbled input
def write(tmp_path, data, name="char.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return str(path)


def broken_cases():
    def drop(data):
        del data["summer"]["aperture_ps"]

    def short(data):
        data["clock"]["code_ps"] = data["clock"]["code_ps"][:63]

    def nan(data):
        data["pulse"]["victim_mv"][10] = float("nan")

    def text(data):
        data["summer"]["in_mv"][3] = "ten"

    def seeds(data):
        data["clock"]["seeds"] = [1, 2, 3]
        data["clock"]["spacing_seeds_ps"] = data["clock"]["spacing_seeds_ps"][:3]
        data["clock"]["duty_seeds_pct"] = data["clock"]["duty_seeds_pct"][:3]

    def units(data):
        data["pulse"]["victim_mv"] = [x / 1000 for x in data["pulse"]["victim_mv"]]

    def period(data):
        data["clock"]["spacing_ps"][3] += 5.0

    return [("missing key", drop, "missing key 'summer.aperture_ps'"),
            ("wrong length", short, "clock.code_ps has 63 values, expected 64"),
            ("NaN", nan, "NaN is not a number"),
            ("text in a list", text, "summer.in_mv is not a list of numbers"),
            ("three seeds", seeds, "at least 4"),
            ("pulse in volts", units, "sums to"),
            ("spacings off the period", period, "not the 4 GHz period")]


@pytest.mark.parametrize("name,change,message", broken_cases())
def test_broken_file_fails(tmp_path, capsys, name, change, message):
    print(f"case: {name}")
    data = synthetic.char()
    change(data)
    path = write(tmp_path, data)
    with pytest.raises(char.CharError, match=message):
        char.load(path)
    assert main(["report", path]) == 1
    assert message.split("'")[0] in capsys.readouterr().err


def test_garbled_or_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "char.json"
    text = json.dumps(synthetic.char())
    path.write_text(text[: len(text) // 2])
    with pytest.raises(char.CharError, match="not valid JSON"):
        char.load(str(path))
    path.write_bytes(b"\xff\xfe garbage")
    with pytest.raises(char.CharError, match="not UTF-8"):
        char.load(str(path))
    with pytest.raises(char.CharError, match="no such file"):
        char.load(str(tmp_path / "absent.json"))
    assert main(["eye", str(tmp_path / "absent.json"), "--code", "3", "--tap", "2", "--skew", "0"]) == 1
    assert "no such file" in capsys.readouterr().err


# command line
def figures(text):
    values = {}
    for line in text.splitlines():
        if line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_report_prints_every_figure(tmp_path):
    path = write(tmp_path, synthetic.char())
    png = tmp_path / "bathtub.png"
    run = subprocess.run([sys.executable, "-m", "model", "report", path, "--skew-steps", "2",
                          "--png", str(png)], cwd=ROOT, capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert "estimate" in run.stdout
    values = figures(run.stdout)
    for name in ("pi_code", "dfe_tap", "edge_tap", "aggressor_skew_ui", "margin_left_ui", "margin_right_ui",
                 "model_eye_mv", "pda_eye_mv", "budget_rj_ps", "budget_noise_ps", "budget_offset_ps",
                 "budget_dither_ps", "budget_phase_ps", "budget_duty_ps", "vote_slope_per_ps", "lock_ps"):
        assert name in values and math.isfinite(values[name]), name
    assert 0 <= values["pi_code"] < 64 and 0 <= values["dfe_tap"] < 16
    assert values["edge_tap"] == 0
    assert values["model_eye_mv"] >= values["pda_eye_mv"]
    assert values["vote_slope_per_ps"] < 0
    assert png.stat().st_size > 1000

    eye = subprocess.run([sys.executable, "-m", "model", "eye", path, "--code", str(int(values["pi_code"])),
                          "--tap", str(int(values["dfe_tap"])), "--skew", str(values["aggressor_skew_ui"])],
                         cwd=ROOT, capture_output=True, text=True)
    assert eye.returncode == 0, eye.stderr
    assert figures(eye.stdout)["model_eye_mv"] == pytest.approx(values["model_eye_mv"], abs=0.051)


# codes only, and a lane's own phases and lock offset
def codes_only(data):
    data["clock"]["seeds"] = []
    data["clock"]["spacing_seeds_ps"] = []
    data["clock"]["duty_seeds_pct"] = []
    return data


def test_lock_allowance_comes_off_each_side():
    lane = lane_of(cosine_data())
    peak = pda.PeakDistortion(lane, 0, 0.0)
    default = budget.margins(lane, peak, 32, lane.char.sigma_v)
    measured = budget.margins(lane, peak, 32, lane.char.sigma_v, lane.char.spacing_seeds, 0.0)
    allowance = budget.LOCK_ALLOWANCE_PS / UI
    assert default.budget.lock_ps == budget.LOCK_ALLOWANCE_PS
    assert measured.left_ui - default.left_ui == pytest.approx(allowance, abs=1e-9)
    assert measured.right_ui - default.right_ui == pytest.approx(allowance, abs=1e-9)


def test_measured_lock_offset_moves_room_to_the_left():
    print("a lane that samples 1 ps later than the model has 1 ps more before its point, 1 ps less after")
    lane = lane_of(cosine_data())
    peak = pda.PeakDistortion(lane, 0, 0.0)
    still = budget.margins(lane, peak, 32, lane.char.sigma_v, lane.char.spacing, 0.0)
    late = budget.margins(lane, peak, 32, lane.char.sigma_v, lane.char.spacing, 1.0)
    assert still.budget.phase_ps == 0.0
    assert late.left_ui - still.left_ui == pytest.approx(1.0 / UI, abs=1e-9)
    assert still.right_ui - late.right_ui == pytest.approx(1.0 / UI, abs=1e-9)


def test_codes_only_file_gives_codes_and_no_margins(tmp_path):
    full = write(tmp_path, synthetic.char())
    path = write(tmp_path, codes_only(synthetic.char()), name="codes.json")
    refused = subprocess.run([sys.executable, "-m", "model", "report", path, "--skew-steps", "2"],
                             cwd=ROOT, capture_output=True, text=True)
    assert refused.returncode != 0 and "seeds" in refused.stderr
    with pytest.raises(ValueError, match="spreads"):
        lane = Lane(char.load(path, spreads=False))
        budget.margins(lane, pda.PeakDistortion(lane, 0, 0.0), 32, lane.char.sigma_v)
    runs = [subprocess.run([sys.executable, "-m", "model", "report", p, "--skew-steps", "2", *extra],
                           cwd=ROOT, capture_output=True, text=True)
            for p, extra in ((path, ["--codes-only"]), (full, []))]
    for run in runs:
        assert run.returncode == 0, run.stderr
    codes, both = figures(runs[0].stdout), figures(runs[1].stdout)
    for name in ("pi_code", "dfe_tap", "aggressor_skew_ui", "vote_slope_per_ps", "model_eye_mv"):
        assert codes[name] == both[name], name
    assert not [name for name in codes if name.startswith(("margin_", "budget_phase", "budget_lock"))]


def test_lane_margins_from_its_own_phases_and_lock(tmp_path):
    path = write(tmp_path, codes_only(synthetic.char()), name="codes.json")
    first = subprocess.run([sys.executable, "-m", "model", "report", path, "--codes-only", "--skew-steps", "2"],
                           cwd=ROOT, capture_output=True, text=True)
    skew = figures(first.stdout)["aggressor_skew_ui"]
    spacing = ",".join(str(x) for x in synthetic.char()["clock"]["spacing_ps"])
    runs = [subprocess.run([sys.executable, "-m", "model", "report", path, f"--skew={skew}",
                            "--spacing-ps", spacing, f"--lock-offset-ps={lock}"],
                           cwd=ROOT, capture_output=True, text=True) for lock in (0.0, 2.0)]
    for run in runs:
        assert run.returncode == 0, run.stderr
    still, late = figures(runs[0].stdout), figures(runs[1].stdout)
    assert still["pi_code"] == figures(first.stdout)["pi_code"]
    assert still["budget_phase_ps"] == 0.0
    assert late["margin_left_ui"] > still["margin_left_ui"] > still["margin_right_ui"] - 1
    assert late["margin_right_ui"] < still["margin_right_ui"]
    bad = subprocess.run([sys.executable, "-m", "model", "report", path, "--spacing-ps", "31,31"],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0 and "8" in bad.stderr


def test_margins_at_given_codes(tmp_path):
    print("margins at the model's own codes equal those at the same codes given; 6 codes off, one side loses")
    path = write(tmp_path, codes_only(synthetic.char()), name="codes.json")
    first = figures(subprocess.run([sys.executable, "-m", "model", "report", path, "--codes-only", "--skew-steps", "2"],
                                   cwd=ROOT, capture_output=True, text=True).stdout)
    skew, code, tap = first["aggressor_skew_ui"], int(first["pi_code"]), int(first["dfe_tap"])
    spacing = ",".join(str(x) for x in synthetic.char()["clock"]["spacing_ps"])

    def report(*extra):
        run = subprocess.run([sys.executable, "-m", "model", "report", path, f"--skew={skew}", "--spacing-ps", spacing,
                              "--lock-offset-ps=0", *extra], cwd=ROOT, capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        return figures(run.stdout)

    own, given = report(), report("--code", str(code), "--tap", str(tap))
    assert given["pi_code"] == code and given["dfe_tap"] == tap
    for name in ("margin_left_ui", "margin_right_ui", "vote_slope_per_ps"):
        assert given[name] == own[name], name
    later, earlier = report("--code", str((code + 6) % 64), "--tap", str(tap)), \
        report("--code", str((code - 6) % 64), "--tap", str(tap))
    assert later["pi_code"] == (code + 6) % 64 and earlier["pi_code"] == (code - 6) % 64
    assert later["margin_right_ui"] < own["margin_right_ui"] - 0.1
    assert later["margin_left_ui"] > own["margin_left_ui"] + 0.1
    assert earlier["margin_left_ui"] < own["margin_left_ui"] - 0.1
    for extra in (["--code", "3"], ["--tap", "3"], ["--code", "64", "--tap", "3", "--skew=0"],
                  ["--code", "3", "--tap", "3"]):
        bad = subprocess.run([sys.executable, "-m", "model", "report", path, "--codes-only", *extra],
                             cwd=ROOT, capture_output=True, text=True)
        assert bad.returncode != 0, extra
