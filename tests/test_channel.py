"""Package channel: loss, crosstalk, pulse against FFT, and the measurement code itself."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import channel as ch  # noqa: E402

F = np.arange(1, 41) * 0.5e9  # 0.5 .. 20 GHz, 8 GHz on the grid


def s_from_y(Y, z0=50.0):
    """S of an N-port from its nodal admittance matrix: (I - z0 Y)(I + z0 Y)^-1."""
    n = Y.shape[-1]
    eye = np.eye(n)
    return (eye - z0 * Y) @ np.linalg.inv(eye + z0 * Y)


# Trace alone at tt: the specification's 5 dB and -25 dB at 8 GHz
def test_trace_loss_and_fext():
    S = ch.s_params("pkg_trace", 4, F, drive=[1, 3])
    loss = -ch.db(ch.at(F, S[:, 1, 0], 8e9))
    fext = ch.db(ch.at(F, S[:, 1, 2], 8e9))
    Sc = ch.s_params("pkg_channel", 4, F, drive=[1])
    closs = -ch.db(ch.at(F, Sc[:, 1, 0], 8e9))
    print(f"\ntrace_loss_db_8g = {loss:.3f}\nchannel_loss_db_8g = {closs:.3f}\nfext_db_8g = {fext:.3f}")
    assert abs(loss - 5.0) <= 0.2
    assert abs(fext + 25.0) <= 1.0
    # the aggressor's own loss is the victim's, and the pair is reciprocal
    Sb = ch.s_params("pkg_trace", 4, F, drive=[3])
    assert np.allclose(Sb[:, 3, 2], S[:, 1, 0], atol=1e-6)
    assert np.allclose(S[:, 2, 0], S[:, 0, 2], atol=1e-6)


# Transient pulse against the FFT of the same netlist's S21
@pytest.mark.parametrize("subckt", ["pkg_trace", "pkg_channel"])
def test_pulse_matches_fft(subckt):
    r = ch.pulse_check(subckt, 4)
    print(f"\n{subckt}: pulse_fft_error_pct = {r['error_pct']:.3f}, "
          f"peak shift {r['peak_shift_ps']:.2f} ps, peak {r['v_tran'].max():.4f} V")
    assert r["error_pct"] < 2.0
    assert abs(r["peak_shift_ps"]) < 2.0
    assert r["v_tran"].max() > 0.2


# FFT scaling on a known answer: a matched through line (S21 = 1) halves the source
def test_fft_of_through_is_half_the_source():
    f = ch.fft_grid()
    t = np.arange(0, 1e-9, 0.25e-12)
    v = ch.pulse_from_s21(f, np.ones(len(f)), t)
    ref = 0.5 * ch.pulse_source(t)
    # the spectrum stops at 200 GHz: a little ringing at the corners, no more
    assert np.max(np.abs(v - ref)) < 0.03 * 0.5
    area = np.sum(v) * (t[1] - t[0])
    assert abs(area / (0.5 * ch.UI) - 1) < 1e-3
    centre = np.sum(t * v) / np.sum(v)
    assert abs(centre - (ch.PULSE_T0 + ch.UI / 2)) < 0.1e-12


RC = ".subckt rclp p1 p2 vss\nR1 p1 p2 {25*rfac}\nC1 p2 vss {1p*cfac}\n.ends\n"


# Known answer: series R into shunt C, closed form, at tt and ss (rfac = cfac = 1.15)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_rc_lowpass_closed_form(corner):
    f = np.array([0.0, 1e9, 2e9, 3e9, 4e9])
    S = ch.s_params("rclp", 2, f, corner=corner, netlist=RC)
    k = ch.CORNERS[corner]
    r, c = 25.0 * k["rfac"], 1e-12 * k["cfac"]
    w = 2 * np.pi * np.where(f == 0, 1e3, f)
    zl = 50.0 / (1 + 1j * w * 50.0 * c)
    s21 = 2 * zl / (50.0 + r + zl)
    s11 = ((r + zl) - 50.0) / ((r + zl) + 50.0)
    zin2 = 1.0 / (1j * w * c + 1.0 / (r + 50.0))
    s22 = (zin2 - 50.0) / (zin2 + 50.0)
    assert np.allclose(S[:, 1, 0], s21, atol=1e-6)
    assert np.allclose(S[:, 0, 1], s21, atol=1e-6)
    assert np.allclose(S[:, 0, 0], s11, atol=1e-6)
    assert np.allclose(S[:, 1, 1], s22, atol=1e-6)
    # DC: 2 * 50 / (100 + R)
    assert abs(S[0, 1, 0] - 100.0 / (100.0 + r)) < 1e-6


XNET = (".subckt xnet p1 p2 p3 p4 vss\nR1 p1 p2 150\nR2 p3 p4 30\nR3 p2 p4 100\n"
        "R4 p1 vss 500\n.ends\n")


# Known answer: a lopsided 4-port, so that a swapped port or column shows
def test_four_port_port_order():
    f = np.array([1e9])
    S = ch.s_params("xnet", 4, f, netlist=XNET)[0]
    Y = np.zeros((4, 4))
    for a, b, r in ((0, 1, 150.0), (2, 3, 30.0), (1, 3, 100.0)):
        Y[a, a] += 1 / r
        Y[b, b] += 1 / r
        Y[a, b] -= 1 / r
        Y[b, a] -= 1 / r
    Y[0, 0] += 1 / 500.0
    ref = s_from_y(Y)
    assert np.allclose(S, ref, atol=1e-6)
    # the FEXT entry used by the report: victim far end (2) from aggressor near end (3)
    assert abs(S[1, 2] - ref[1, 2]) < 1e-6 and abs(ref[1, 2] - ref[0, 2]) > 0.05


def test_touchstone(tmp_path):
    f = np.array([1e9, 8e9])
    path = tmp_path / "pkg_channel.s4p"
    ch.write_touchstone(path, f=f)
    lines = [ln for ln in path.read_text().splitlines() if not ln.startswith("!")]
    assert lines[0] == "# GHZ S RI R 50"
    v = np.array(" ".join(lines[1:]).split(), dtype=float).reshape(len(f), 33)
    assert np.allclose(v[:, 0], f / 1e9)
    S = (v[:, 1::2] + 1j * v[:, 2::2]).reshape(len(f), 4, 4)
    assert np.allclose(S, S.transpose(0, 2, 1), atol=1e-6)
    assert np.linalg.svd(S, compute_uv=False).max() <= 1.0 + 1e-6


# A check that cannot run must fail
def test_bad_netlist_raises():
    with pytest.raises(ch.SpiceError):
        ch.s_params("nosuch", 2, [1e9], netlist=RC)


def test_no_data_raises():
    deck = ch.deck_header() + "R1 a 0 1\nV1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(ch.SpiceError):
        ch.run_ngspice(deck, ["ac1.txt"])


def test_garbled_data_raises(tmp_path):
    p = tmp_path / "ac1.txt"
    p.write_text(" frequency v(a) v(a)\n 1e9 0.5 nan\n")
    with pytest.raises(ch.SpiceError):
        ch.read_wrdata(p)
    p.write_text(" frequency v(a) v(a)\n 1e9 0.5 x1\n")
    with pytest.raises(ch.SpiceError):
        ch.read_wrdata(p)
    p.write_text(" frequency v(a) v(a)\n 1e9 0.5\n")
    with pytest.raises(ch.SpiceError):
        ch.read_wrdata(p)
    p.write_text("")
    with pytest.raises(ch.SpiceError):
        ch.read_wrdata(p)


def test_no_ngspice_raises(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(ch.SpiceError):
        ch.s_params("rclp", 2, [1e9], netlist=RC)
