"""Interpolator figures on synthetic tables and runs with a known answer"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pi  # noqa: E402

PERIOD = 125e-12
STEP = PERIOD / 64
VDD = 0.7


def line(offset=10e-12):
    return offset + STEP * np.arange(65)


def test_straight_line_has_no_inl():
    out = pi.figures(line(), PERIOD)
    assert out["inl_deg"] == pytest.approx(0, abs=1e-9)
    assert out["dnl_deg"] == pytest.approx(0, abs=1e-9)
    assert out["monotonic"] == 1
    assert out["step_mean_deg"] == pytest.approx(5.625)


def test_known_bow():
    # a parabola of height 10 deg over codes 0..63: the best-fit line is
    # level at its mean, 10 (1 - m) with m the mean of u^2 = 341.25 / 31.5^2,
    # so the ends, at 0, sit 10 (1 - m) below it (6.5608 deg)
    u = (np.arange(65) - 31.5) / 31.5
    bow = 10.0 * (1 - u ** 2) / 360 * PERIOD
    out = pi.figures(line() + bow, PERIOD)
    m = 341.25 / 31.5 ** 2
    assert out["inl_deg"] == pytest.approx(10 * (1 - m), rel=1e-6)
    assert out["inl_ps"] == pytest.approx(10 * (1 - m) / 360 * 125, rel=1e-6)
    assert out["monotonic"] == 1


@pytest.mark.parametrize("first,second", [(3.0, -5.0), (-5.0, 3.0), (5.0, -3.0), (-3.0, 5.0)])
def test_worst_code_in_both_orders(first, second):
    # two single-code bumps (degrees), at codes 10 and 40: the INL and the
    # DNL are those of the larger one, whichever comes first or has which sign
    table = line()
    table[10] += first / 360 * PERIOD
    table[40] += second / 360 * PERIOD
    out = pi.figures(table, PERIOD)
    codes = np.arange(64)
    rest = table[:64] - np.polyval(np.polyfit(codes, table[:64], 1), codes)
    assert out["inl_deg"] == pytest.approx(np.max(np.abs(rest)) / PERIOD * 360, rel=1e-9)
    assert out["inl_worst_code"] == (10 if abs(first) > abs(second) else 40)
    # a bump of b moves the steps into and out of its code by +-b
    assert out["dnl_deg"] == pytest.approx(max(abs(first), abs(second)), abs=0.01)


def test_non_monotonic_table_is_flagged():
    table = line()
    table[20] = table[19] - 0.2e-12
    out = pi.figures(table, PERIOD)
    assert out["monotonic"] == 0
    assert out["step_min_deg"] < 0


def test_wrapped_phase_is_unwrapped():
    # start at 300 deg: the raw phases wrap through 360 near code 11
    raw = (line(300 / 360 * PERIOD) % PERIOD)
    assert np.min(np.diff(raw)) < 0
    table = pi.unwrap(raw, PERIOD)
    out = pi.figures(table, PERIOD)
    assert out["inl_deg"] == pytest.approx(0, abs=1e-6)
    assert out["monotonic"] == 1
    assert table[-1] - table[0] == pytest.approx(PERIOD)


def test_sweeps_take_settled_ends_and_mean_elsewhere():
    lag = 0.5e-12
    up = {c: (line()[c] - lag * (c != 0)) % PERIOD for c in range(65)}
    down = {c: (line()[c] + lag * (c != 64)) % PERIOD for c in range(65)}
    table, apart = pi.combine([(up, 0), (down, 64)], PERIOD)
    assert np.allclose(table, line(), atol=1e-18)
    assert apart == pytest.approx(2 * lag)


def test_missing_code_fails():
    phases = {c: line()[c] % PERIOD for c in range(64)}
    with pytest.raises(pi.PiError):
        pi.combine([(phases, 0)], PERIOD)


def test_short_table_fails():
    with pytest.raises(pi.PiError):
        pi.figures(line()[:40], PERIOD)


def test_nan_fails():
    table = line()
    table[5] = np.nan
    with pytest.raises(pi.PiError):
        pi.figures(table, PERIOD)


# ---------------------------------------------------------------- the command

def clock(t, delays, period):
    """0 to VDD square wave rising at each delay (mod period), 8 ps edges."""
    out = np.zeros_like(t)
    for d in delays:
        x = t - d
        out += VDD * (np.clip(x / 8e-12, 0, 1) - np.clip((x - period / 2) / 8e-12, 0, 1))
    return out


def write_run(folder, codes, phase_of, warm=1.5e-9):
    """A sweep run as pi.tcl plans it: the converter edge of dwell i at
    warm + i periods + phase_of(code), the first code also through the
    warm-up, and p0 and p4 in turn 25 ps after each converter edge."""
    os.makedirs(folder, exist_ok=True)
    way = 1 if codes[-1] >= codes[0] else -1
    dwell = PERIOD * (1 + way / 64)
    switch0 = warm - PERIOD / 2 + 30e-12 + codes[0] * PERIOD / 64
    stop = switch0 + len(codes) * dwell
    warm_periods = int(round(warm / PERIOD))
    edges = [k * PERIOD + phase_of(codes[0]) for k in range(warm_periods)]
    edges += [warm + i * PERIOD + phase_of(c) for i, c in enumerate(codes)]
    edges = np.array(edges)
    t = np.arange(0, stop, 0.25e-12)
    ci = clock(t, edges, PERIOD)
    p0 = clock(t, edges[0::2] + 25e-12, 2 * PERIOD)
    p4 = clock(t, edges[1::2] + 25e-12, 2 * PERIOD)
    with open(os.path.join(folder, "waves.txt"), "w") as f:
        f.write("xclk.ci\np0\np4\n")
    np.savetxt(os.path.join(folder, "wave.txt"), np.column_stack([t, ci, p0, p4]),
               header="time v(xclk.ci) v(p0) v(p4)", comments="")
    with open(os.path.join(folder, "plan.txt"), "w") as f:
        f.write(f"codes = {','.join(str(c) for c in codes)}\n")
        f.write(f"switch0_s = {switch0}\ndwell_s = {dwell}\nperiod_s = {PERIOD}\nperiods = 1\nwarm_s = {warm}\n")
    return folder


def run_cli(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "pi.py"), *args],
                          capture_output=True, text=True)


def figures(text):
    out = {}
    for row in text.splitlines():
        name, value = row.split(" = ")
        out[name] = float(value)
    return out


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    base = tmp_path_factory.mktemp("pi")
    # a 2 ps bow on the ideal steps, the same in both sweeps
    def phase_of(code):
        return 5e-12 + code * STEP + 2e-12 * np.sin(np.pi * code / 64) ** 2
    up = write_run(str(base / "up"), list(range(0, 65)), phase_of)
    down = write_run(str(base / "down"), list(range(64, -1, -1)), phase_of)
    return up, down


def test_command_on_synthetic_runs(sweeps):
    up, down = sweeps
    result = run_cli("--vdd", str(VDD), "--run", up, "--run", down)
    assert result.returncode == 0, result.stderr
    out = figures(result.stdout)
    # sin^2 bow of 2 ps less its best-fit line, computed here
    codes = np.arange(64)
    bow = 2e-12 * np.sin(np.pi * codes / 64) ** 2
    inl = np.max(np.abs(bow - np.polyval(np.polyfit(codes, bow, 1), codes)))
    assert out["inl_ps"] == pytest.approx(inl * 1e12, abs=0.01)
    assert out["monotonic"] == 1
    assert out["p4_skew_ps"] == pytest.approx(0, abs=0.01)


def test_command_missing_run_fails(tmp_path, sweeps):
    result = run_cli("--vdd", str(VDD), "--run", sweeps[0], "--run", str(tmp_path / "none"))
    assert result.returncode != 0


def test_command_garbled_wave_fails(tmp_path, sweeps):
    folder = tmp_path / "garbled"
    folder.mkdir()
    for name in ("waves.txt", "plan.txt"):
        (folder / name).write_text(open(os.path.join(sweeps[1], name)).read())
    (folder / "wave.txt").write_text("time v(xclk.ci) v(p0) v(p4)\n1 2 x 4\n" * 20)
    result = run_cli("--vdd", str(VDD), "--run", sweeps[0], "--run", str(folder))
    assert result.returncode != 0


def test_command_garbled_plan_fails(tmp_path, sweeps):
    folder = tmp_path / "plan"
    folder.mkdir()
    for name in ("waves.txt", "wave.txt"):
        (folder / name).write_text(open(os.path.join(sweeps[1], name)).read())
    (folder / "plan.txt").write_text("codes = 64,63,x\nswitch0_s = 1e-9\n")
    result = run_cli("--vdd", str(VDD), "--run", sweeps[0], "--run", str(folder))
    assert result.returncode != 0


def test_command_short_run_fails(tmp_path, sweeps):
    folder = tmp_path / "short"
    folder.mkdir()
    for name in ("waves.txt", "plan.txt"):
        (folder / name).write_text(open(os.path.join(sweeps[1], name)).read())
    lines = open(os.path.join(sweeps[1], "wave.txt")).read().splitlines()
    (folder / "wave.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    result = run_cli("--vdd", str(VDD), "--run", sweeps[0], "--run", str(folder))
    assert result.returncode != 0


# ---------------------------------------------------------------- the deck

def test_sweep_deck(tmp_path):
    script = f"""
set argv0 none
source {ROOT}/benches/sieslice.tcl
set ::dir {tmp_path}
set ::header {tmp_path}/header.spice
set ::netlist {tmp_path}/cells.spice
set ::gbps 16
set ::ui 62.5e-12
set ::vdd 0.7
set ::behav {{}}
set ::env(PDK_ROOT) nokit
puts [pi_run down 64 0]
"""
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    run = result.stdout.strip()
    deck = open(os.path.join(run, "deck.sp")).read()
    plan = open(os.path.join(run, "plan.txt")).read()
    # the seed ahead of the header, mismatch on, the timed phases' real loads
    assert deck.index(".option seed=1") < deck.index(".include")
    assert ".param mm_sigma=0.01" in deck
    for load in ("xs0 pad ref cal p0 p4 ", "xs4 pad ref cal p4 p0 ", "xbuf0 p0 ", "xbuf4 p4 "):
        assert load in deck
    codes = [int(c) for c in plan.split("codes = ")[1].splitlines()[0].split(",")]
    assert codes == list(range(64, -1, -1))
    # the quadrant bit s1 rises at code 63 (into quadrant 3) and falls at code 31 (into 1)
    s1 = [row for row in deck.splitlines() if row.startswith("vs1 ")][0]
    assert s1.count("{vdd}") == 2
