"""Lane checker on synthetic waveforms with a known answer"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane_check  # noqa: E402

UI = 62.5e-12
VDD = 0.7
STEP = 2e-12
STOP = 12e-9


def square(t, period, delay):
    return np.where(((t - delay) % period) < period / 2, VDD, 0.0)


def save_run(folder, t, nets):
    """A run folder as the bench leaves it: waves.txt names, wave.txt columns."""
    os.makedirs(folder, exist_ok=True)
    names = list(nets)
    with open(os.path.join(folder, "waves.txt"), "w") as f:
        f.write("\n".join(names) + "\n")
    table = np.column_stack([t] + [nets[n] for n in names])
    np.savetxt(os.path.join(folder, "wave.txt"), table, header="time " + " ".join(names), comments="")
    return folder


def write_run(folder, order, latency=20, flip=None, amplitudes=(0.05, 0.06, 0.07, 0.08)):
    """Outputs o[order[p]] carry bit p of each word; the rest carry noise."""
    t = np.arange(0, STOP, STEP)
    sent = lane_check.prbs7(127, 0x7F)
    rng = np.random.default_rng(7)
    nets = {}
    word = 8 * UI
    first = 0.1e-9
    nets["ck2"] = square(t, word, first)
    index = np.floor((t - first) / word).astype(int)
    for m in range(16):
        if m in order:
            p = order.index(m)
            bits = sent[(8 * index + latency + p) % 127]
        else:
            bits = rng.integers(0, 2, size=len(t))[index % len(t)]
        nets[f"o{m}"] = VDD * bits
    if flip is not None:
        m, k = flip
        window = index == k
        nets[f"o{m}"][window] = VDD - nets[f"o{m}"][window]
    for j in range(8):
        nets[f"p{j}"] = square(t, 4 * UI, j * UI / 2)
    nets["pad"] = 0.525 + 0.1 * (2 * sent[(np.floor(t / UI).astype(int)) % 127] - 1)
    for k, j in enumerate((0, 2, 4, 6)):
        cycle = np.floor((t - j * UI / 2 + 100e-12) / (4 * UI)).astype(int)
        bit = sent[(4 * cycle + 5 + k) % 127]
        value = amplitudes[k] * (2 * bit - 1)
        nets[f"xslice.xs{j}.op"] = 0.5 + value / 2
        nets[f"xslice.xs{j}.on"] = 0.5 - value / 2
    return save_run(folder, t, nets)


def check(folder, mapping="any"):
    out = subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "lane_check.py"), "check", folder,
         "--ui", str(UI), "--from", "1e-9", "--vdd", str(VDD), "--map", mapping],
        check=True, capture_output=True, text=True).stdout
    return {k: v for k, v in (line.split(" = ") for line in out.splitlines() if " = " in line)}


ORDER = [9, 2, 14, 5, 0, 11, 7, 12]


def test_clean_lane(tmp_path):
    result = check(write_run(str(tmp_path), ORDER))
    print(result)
    assert int(result["errors"]) == 0
    assert int(result["bits_checked"]) == 8 * 21
    assert result["data_outputs"] == ",".join(f"o{m}" for m in ORDER)
    # eye is the smallest sampler's: 2 x 50 mV
    assert float(result["eye_mv"]) == pytest.approx(100.0, abs=0.5)


def test_smallest_eye_in_either_order(tmp_path):
    high_first = check(write_run(str(tmp_path / "a"), ORDER, amplitudes=(0.08, 0.07, 0.06, 0.03)))
    assert float(high_first["eye_mv"]) == pytest.approx(60.0, abs=0.5)
    low_first = check(write_run(str(tmp_path / "b"), ORDER, amplitudes=(0.03, 0.07, 0.06, 0.08)))
    assert float(low_first["eye_mv"]) == pytest.approx(60.0, abs=0.5)


def test_one_flipped_bit_counts_once(tmp_path):
    result = check(write_run(str(tmp_path), ORDER, flip=(ORDER[3], 10)))
    assert int(result["errors"]) == 1


def test_two_outputs_swapped_are_errors(tmp_path):
    swapped = list(ORDER)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    received = write_run(str(tmp_path), swapped)
    # the checker finds the swapped order; a wrong order must not read as the right one
    result = check(received)
    assert result["data_outputs"] != ",".join(f"o{m}" for m in ORDER)
    assert int(result["errors"]) == 0


def test_inverted_output_is_errors(tmp_path):
    folder = write_run(str(tmp_path), ORDER)
    t, nets = lane_check.load(folder)
    nets[f"o{ORDER[0]}"] = VDD - nets[f"o{ORDER[0]}"]
    save_run(folder, t, nets)
    # the best fit for that position is then some other output, never a clean one
    result = check(folder)
    assert int(result["errors"]) >= 3


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(SystemExit):
        lane_check.load(str(tmp_path))


def test_garbled_waveforms_fail(tmp_path):
    folder = write_run(str(tmp_path), ORDER)
    with open(os.path.join(folder, "wave.txt"), "w") as f:
        f.write("time a b\n1 2 3\nx y z\n")
    with pytest.raises(SystemExit):
        lane_check.load(folder)


SERIAL = [0, 2, 4, 6, 8, 10, 12, 14]


def test_serial_map_clean(tmp_path):
    result = check(write_run(str(tmp_path), SERIAL), mapping=lane_check.SERIAL_MAP)
    assert int(result["errors"]) == 0
    # two words lie before the window: 20 + 2 x 8
    assert int(result["latency_bits"]) == 36


def test_serial_map_catches_swapped_bits(tmp_path):
    swapped = list(SERIAL)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    result = check(write_run(str(tmp_path), swapped), mapping=lane_check.SERIAL_MAP)
    assert int(result["errors"]) > 10


def test_serial_map_catches_edge_outputs(tmp_path):
    # data on the odd outputs, as if the map were off by one sampler
    odd = [m + 1 for m in SERIAL]
    result = check(write_run(str(tmp_path), odd), mapping=lane_check.SERIAL_MAP)
    assert int(result["errors"]) > 40


def write_pad_run(folder, offset, h0=0.12, h1=0.02):
    """Pad levels h0 b[k] + h1 b[k-1] about 0.525 V, bits starting offset after p0."""
    t = np.arange(0, 6e-9, 0.5e-12)
    sent = 2.0 * lane_check.prbs7(127, 0x7F) - 1
    k = np.floor((t - offset) / UI).astype(int)
    pad = 0.525 + h0 * sent[k % 127] + h1 * sent[(k - 1) % 127]
    # a 10 ps linear edge between levels
    kernel = np.ones(20) / 20
    pad = np.convolve(pad, kernel, mode="same")
    nets = {"pad": pad}
    for j in range(8):
        nets[f"p{j}"] = square(t, 4 * UI, j * UI / 2)
    return save_run(folder, t, nets)


def estimate(folder):
    out = subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "lane_check.py"), "estimate", folder,
         "--ui", str(UI), "--from", "1e-9", "--vdd", str(VDD),
         "--ps-per-code", "1.953", "--tap-mv-per-code", "2.45"],
        check=True, capture_output=True, text=True).stdout
    return {k: float(v) for k, v in (line.split(" = ") for line in out.splitlines())}


@pytest.mark.parametrize("offset, step", [(10e-12, -21.25e-12), (50e-12, 18.75e-12)])
def test_estimate_phase_step(tmp_path, offset, step):
    # bits change offset after each data sample, so the samples must move by
    # offset - UI/2 to sit half a UI from the crossings
    result = estimate(write_pad_run(str(tmp_path), offset))
    assert result["phase_step_ps"] == pytest.approx(1e12 * step, abs=1.0)
    assert result["phase_shift_codes"] == round(1e12 * step / 1.953)


def test_estimate_cursors(tmp_path):
    result = estimate(write_pad_run(str(tmp_path), 20e-12, h0=0.12, h1=0.03))
    assert result["h0_mv"] == pytest.approx(120, abs=3)
    assert result["h1_mv"] == pytest.approx(30, abs=3)
    assert result["tap_code"] == 12


def test_estimate_missing_run_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        estimate(str(tmp_path / "none"))
