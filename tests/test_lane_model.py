"""Lane model of the logic testbench"""

import json
import os
import sys
import time

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import synthetic  # noqa: E402
from lane_model import (CK2_CYCLES, WORD_BITS, Codes, LaneModel, LaneModelError, from_rx,  # noqa: E402
                        errors_at_best_alignment, normal_tail, prbs_alignment, to_rx, word_votes)
from model.cdr import Trainer  # noqa: E402
from model.lane import DATA_SEED, prbs7  # noqa: E402

UI = synthetic.UI
CENTRE = 400.0
APERTURE = 7.0
HEIGHT = 200.0
# code 0 puts every sampler on a main cursor (samplers UI / 2 apart)
START = CENTRE - APERTURE - 6 * UI
CASES = os.path.join(ROOT, "tests", "cases")


def toy(noise=0.0, tap_per_code=2.5):
    """Raised-cosine pulse: a data instant on a cursor reads zero_level + HEIGHT * bit."""
    h = synthetic.raised_cosine(CENTRE, HEIGHT)
    data = synthetic.char(h=h, levels=(-HEIGHT / 2, HEIGHT / 2),
                          summer_options=dict(window=0.0, aperture=APERTURE, noise=max(noise, 0.1),
                                              tap_per_code=tap_per_code, compression=0.0),
                          clock_options=dict(start=START, inl=0.0))
    return json.loads(json.dumps(data))


def codes(pi_code=0, dtap=0, etap=0, trims=(32,) * 8, cal=0):
    return Codes(pi_code, dtap, etap, tuple(trims), cal)


def run(model, c, words):
    data, edge = zip(*(model.step(c) for _ in range(words)))
    return np.concatenate(data), np.concatenate(edge)


# known answers on the toy characterisation
def test_table_holds_cursor_and_crossing_levels():
    print("toy pulse: data instants on cursors, edge instants half a UI later")
    model = LaneModel(toy(), 0.0, offsets_mv=np.zeros(8), noise_mv=0.0)
    b = prbs7(127, DATA_SEED)
    m = np.arange(127)
    for j in range(8):
        # sampler j at row m sits on bit m + j/2 - 6, an edge half a UI later
        bit = (m + j // 2 - 6) % 127
        row = model.table[0, j]
        if j % 2 == 0:
            expected = -HEIGHT / 2 + HEIGHT * b[bit]
        else:
            # cos^2(pi/4) of each neighbour
            expected = -HEIGHT / 2 + HEIGHT / 2 * (b[bit] + b[(bit + 1) % 127])
        # Allow 0.1 mV because the pulse's 1 ps grid puts every other cursor between two samples.
        assert np.allclose(row, expected, atol=0.1), f"sampler {j}"


def test_decisions_are_the_prbs_without_noise():
    print("toy pulse at code 0: 200 words decide the PRBS7 under one alignment")
    model = LaneModel(toy(), 0.0, offsets_mv=[0, 1] * 4, noise_mv=0.0)
    data, edge = run(model, codes(), 200)
    assert len(prbs_alignment(data)) == 1
    # an edge between unequal bits reads zero_level + HEIGHT / 2 = 0, below its 1 mV threshold
    b = data.astype(int)
    changes = b[:-1] != b[1:]
    assert np.all(edge[:-1][changes] == 0)
    assert np.array_equal(edge[:-1][~changes], b[:-1][~changes])


def test_one_error_is_counted():
    model = LaneModel(toy(), 0.0, offsets_mv=np.zeros(8), noise_mv=0.0)
    data, _ = run(model, codes(), 20)
    data[100] ^= 1
    assert prbs_alignment(data) == []
    assert errors_at_best_alignment(data) == 1


def test_trim_moves_the_threshold_up():
    print("offset 0, trim 63: threshold 31 codes x 2.7 mV = 83.7 mV; ones at +100 mV still decide one")
    model = LaneModel(toy(), 0.0, offsets_mv=np.zeros(8), noise_mv=0.0)
    data, _ = run(model, codes(trims=(63,) * 8), 20)
    assert len(prbs_alignment(data)) == 1
    print("offset +20 mV at trim 63: threshold 103.7 mV, above every one: all zeros")
    model = LaneModel(toy(), 0.0, offsets_mv=np.full(8, 20.0), noise_mv=0.0)
    data, _ = run(model, codes(trims=(63,) * 8), 20)
    assert not data.any()


# calibration: both inputs at vref
@pytest.mark.parametrize("offset, trim, expected", [
    (0.0, 32, 0.5),             # offset 0 at mid-scale
    (1.0, 32, normal_tail(1)),  # threshold one sigma up: fewer ones
    (-2.0, 32, normal_tail(-2)),
    (8.1, 29, 0.5),             # three codes down cancel 8.1 mV
])
def test_calibration_decides_on_offset_trim_and_noise(offset, trim, expected):
    sigma = 1.0
    print(f"cal: offset {offset} mV, trim {trim}, noise {sigma} mV: P(one) = {expected:.4f}")
    model = LaneModel(toy(noise=sigma), 0.0, offsets_mv=np.full(8, offset), noise_mv=sigma, seed=3)
    data, edge = run(model, codes(trims=(trim,) * 8, cal=1), 2000)
    for name, bits in (("data", data), ("edge", edge)):
        share = bits.mean()
        print(f"  {name}: {share:.4f} over {len(bits)} decisions")
        assert share == pytest.approx(expected, abs=0.01)


def test_calibration_ignores_the_line_and_the_split():
    model = LaneModel(toy(noise=1.0), 0.0, offsets_mv=np.full(8, -10.0), noise_mv=1.0, split_mv=40.0)
    data, edge = run(model, codes(cal=1), 50)
    assert data.all() and edge.all()


def test_taps_coupled_in_calibration_alternate_the_decisions():
    print("cal at tap code 15 (37.5 mV): a coupled tap makes each data decision follow the last one's opposite")
    coupled = LaneModel(toy(noise=1.0), 0.0, offsets_mv=np.zeros(8), noise_mv=1.0)
    data, _ = run(coupled, codes(dtap=15, cal=1), 200)
    alternate = np.mean(data[1:] != data[:-1])
    print(f"  coupled: {alternate:.3f} of neighbours differ")
    assert alternate > 0.99
    free = LaneModel(toy(noise=1.0), 0.0, offsets_mv=np.zeros(8), noise_mv=1.0, taps_coupled_in_cal=False)
    data, _ = run(free, codes(dtap=15, cal=1), 200)
    alternate = np.mean(data[1:] != data[:-1])
    print(f"  without taps: {alternate:.3f}")
    assert alternate == pytest.approx(0.5, abs=0.05)


def test_tap_pair_offset_grows_with_the_tap_code():
    model = LaneModel(toy(), 0.0, offsets_mv=np.zeros(8), tap_pair_mv=[10, 0, 20, 0, 0, 0, 0, -30])
    assert np.allclose(model.thresholds_mv(codes(dtap=15, etap=5)), [10, 0, 20, 0, 0, 0, 0, -10])
    assert np.allclose(model.thresholds_mv(codes()), 0)


def test_split_shifts_the_line_against_the_threshold():
    print("split +120 mV: every zero (-100 mV) reads +20 mV, so every bit decides one")
    model = LaneModel(toy(), 0.0, offsets_mv=np.zeros(8), noise_mv=0.0, split_mv=120.0)
    data, _ = run(model, codes(), 10)
    assert data.all()


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_data_has_no_transitions(stuck):
    model = LaneModel(toy(), 0.0, offsets_mv=np.zeros(8), noise_mv=0.0, stuck=stuck)
    data, edge = run(model, codes(), 10)
    assert np.all(data == stuck) and np.all(edge == stuck)
    assert word_votes(data[:32], edge[:32]) == (0, 0)


# timing
def test_codes_reach_the_words_two_steps_later():
    model = LaneModel(toy(), 0.0, offsets_mv=np.full(8, -10.0), noise_mv=0.0)
    normal, calibrating = codes(), codes(cal=1)
    words = [model.step(normal)[0] for _ in range(5)]
    words += [model.step(calibrating)[0] for _ in range(4)]
    assert [bool(w.all()) for w in words] == [False] * 7 + [True] * 2


def test_interpolator_wrap_keeps_the_phase():
    print("codes 60..63 then 0..3: the phase moves on, the table row steps by 2 UI at the wrap")
    model = LaneModel(toy(), 0.0, offsets_mv=np.zeros(8), noise_mv=0.0, latency_words=0)
    for code in (62, 63, 0, 1):
        model.step(codes(pi_code=code))
    assert model.unwrapped == 65
    assert model.sampling_index()[0] == (4 * model.cycle + 2) % 127
    for code in (0, 63, 62):
        model.step(codes(pi_code=code))
    assert model.unwrapped == 62


def test_prbs_decided_across_the_wrap():
    print("toy pulse: codes rotate through a whole turn; no bit lost or repeated but the two the turn slips")
    model = LaneModel(toy(), 0.0, offsets_mv=np.zeros(8), noise_mv=0.0, latency_words=0)
    before, _ = run(model, codes(pi_code=0), 10)
    for code in list(range(1, 64)) + [0]:
        model.step(codes(pi_code=code))
    after, _ = run(model, codes(pi_code=0), 10)
    [s] = prbs_alignment(before)
    [t] = prbs_alignment(after)
    slip = (t - s - WORD_BITS * (10 + 64)) % 127
    assert slip == 2


# bit map
def test_bit_map_round_trip():
    rng = np.random.default_rng(5)
    data = rng.integers(0, 2, WORD_BITS)
    edge = rng.integers(0, 2, WORD_BITS)
    values = to_rx(data, edge)
    assert len(values) == CK2_CYCLES and all(0 <= v < 1 << 16 for v in values)
    back = from_rx(values)
    assert np.array_equal(back[0], data) and np.array_equal(back[1], edge)


def test_bit_map_positions():
    data = np.zeros(WORD_BITS, dtype=int)
    edge = np.zeros(WORD_BITS, dtype=int)
    data[9] = 1        # cycle 1, D1 of its first 4 GHz cycle: o2
    edge[31] = 1       # cycle 3, E3 of its second 4 GHz cycle: o15
    edge[4] = 1        # cycle 0, E0 of its second 4 GHz cycle: o9
    assert to_rx(data, edge) == [1 << 9, 1 << 2, 0, 1 << 15]
    with pytest.raises(LaneModelError):
        from_rx([0, 0, 0])


def test_votes_of_a_word():
    data = [0, 1, 1, 0] + [0] * 28
    edge = [0, 1, 1, 1] + [0] * 28
    # 0->1 edge 0 equals the bit before: early; 1->0 edge 2 equals the bit before: early
    assert word_votes(data, edge) == (2, 0)
    edge = [1, 1, 0, 1] + [0] * 28
    assert word_votes(data, edge) == (0, 2)


# the committed characterisation
def test_typical_corner_votes_around_the_model_lock():
    path = os.path.join(CASES, "char_tt.json")
    model = LaneModel(path, 0.0, offsets_mv=np.zeros(8))
    lock = Trainer(model.lane, 0.0).lock(15)
    print(f"tt, tap 15, aggressor at 0 UI: the model locks at code {lock.code}")
    for offset, sign in ((-8, 1), (8, -1)):
        model = LaneModel(path, 0.0, offsets_mv=np.zeros(8))
        early = late = 0
        for _ in range(50):
            data, edge = model.step(codes(pi_code=lock.code + offset, dtap=15))
            e, l = word_votes(data, edge)
            early, late = early + e, late + l
        balance = (early - late) / (early + late)
        print(f"  code {lock.code + offset}: balance {balance:+.2f}")
        assert balance * sign > 0.9
    model = LaneModel(path, 0.0, offsets_mv=np.zeros(8))
    data, _ = run(model, codes(pi_code=lock.code, dtap=15), 200)
    assert errors_at_best_alignment(data) == 0


def test_garbled_characterisation_fails(tmp_path):
    path = tmp_path / "char.json"
    path.write_text("{not json")
    with pytest.raises(ValueError):
        LaneModel(str(path), 0.0)
    with pytest.raises(LaneModelError):
        LaneModel(toy(), 0.0, offsets_mv=[1, 2, 3])
    model = LaneModel(toy(), 0.0)
    with pytest.raises(LaneModelError):
        model.step(codes(pi_code=64))


def test_speed():
    model = LaneModel(os.path.join(CASES, "char_ss.json"), 0.0)
    start = time.perf_counter()
    run(model, codes(pi_code=29, dtap=14), 10000)
    took = time.perf_counter() - start
    print(f"10000 words in {took:.2f} s")
    assert took < 10
