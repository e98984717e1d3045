"""Lane checker on synthetic lanes with a known answer"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane_check  # noqa: E402

UI = 62.5e-12
CYCLE = 4 * UI
VDD = 0.7
STEP = 1e-12
STOP = 12e-9
START = 2e-9
FIRST = 20e-12        # p0's first rising crossing
RISE = 4e-12          # clock edges, linear through mid-swing
LINE = 3              # data bit b carries the driver's bit b - LINE
DIVIDER = 30e-12      # p5 to ck2
REGEN = 25e-12        # sampling clock to the regeneration clock
WINDOW = 4e-12        # the summer holds its decision this long each side of the instant
SENT = lane_check.prbs7(127, 0x7F)


def clock(t, first, period):
    """Mid-swing rising crossings at first + n period, falling half a period later."""
    y = (t - first + period / 4) % period - period / 4
    return VDD * np.minimum(np.clip(0.5 + y / RISE, 0, 1), np.clip(0.5 - (y - period / 2) / RISE, 0, 1))


def driver_bits(count):
    """The driver's PRBS7, indexed by the line's bit."""
    return SENT[np.arange(count) % 127]


class Synthetic:
    """A lane whose decisions, summer and regeneration pair are known.

    Data bit b = 4 n + k (cycle n, data sampler Dk on p(2k)) carries the
    line's bit b - LINE.  Edge Ek of cycle n decides `edge(b)`: the bit
    before, the bit after, or a function of b.  With edge_slip the retimer
    carries each edge decision that many cycles late.
    """

    def __init__(self, amplitude=None, instant=REGEN, regen_delay=REGEN, edge="before", stop=STOP):
        self.stop = stop
        self.t = np.arange(0, stop, STEP)
        count = int(stop / UI) + 16
        line = driver_bits(count + LINE)
        self.data = {}
        for b in range(count):
            self.data[b] = int(line[b - LINE]) if b >= LINE else 0
        self.amplitude = amplitude or (lambda b, k: 0.05)
        self.instant = instant          # regeneration instant after the sampling clock
        self.regen_delay = regen_delay  # regeneration clock after the sampling clock
        self.edge = edge
        self.invert = set()             # data samplers whose summer is inverted
        self.swap = None                # two data samplers whose summers carry each other's bits
        self.retimer = {}               # output renames
        self.noise = None
        self.edge_slip = 0

    def edge_decision(self, b):
        if callable(self.edge):
            return int(self.edge(b))
        return self.data[b] if self.edge == "before" else self.data[b + 1]

    def nets(self):
        t = self.t
        nets = {}
        for j in range(8):
            nets[f"p{j}"] = clock(t, FIRST + j * UI / 2, CYCLE)
        cycles = int(self.stop / CYCLE) + 2
        decision = {}
        for n in range(cycles):
            for k in range(4):
                b = 4 * n + k
                decision[(n, 2 * k)] = self.data[b]
                late = b - 4 * self.edge_slip
                decision[(n, 2 * k + 1)] = self.edge_decision(late) if late >= 0 else 0
        if self.noise is not None:
            rng = np.random.default_rng(self.noise)
            decision = {key: int(rng.integers(0, 2)) for key in decision}

        # retimer: ck2 on every second p5, outputs of cycles c - 2 and c - 1
        p5 = FIRST + 5 * UI / 2 + CYCLE * np.arange(cycles)
        outputs = np.zeros((16, len(t)))
        for c in range(1, cycles, 2):
            begin = p5[c] + DIVIDER + 10e-12
            end = begin + 2 * CYCLE
            span = (t >= begin) & (t < end)
            for h in range(2):
                for j in range(8):
                    outputs[8 * h + j, span] = VDD * decision.get((c - 2 + h, j), 0)
        nets["ck2"] = clock(t, p5[1] + DIVIDER, 2 * CYCLE)
        for m in range(16):
            nets[f"o{self.retimer.get(m, m)}"] = outputs[m]

        # summer and pair: the decision's sign held around the regeneration
        # instant, the opposite sign everywhere else in the cycle
        rng = np.random.default_rng(11)
        for k in range(4):
            j = 2 * k
            diff = np.zeros(len(t))
            for n in range(cycles):
                b = 4 * n + k
                source = k
                if self.swap and k in self.swap:
                    source = self.swap[1 - self.swap.index(k)]
                bit = self.data[4 * n + source]
                if self.noise is not None:
                    bit = int(rng.integers(0, 2))
                level = self.amplitude(b, k) * (2 * bit - 1)
                if k in self.invert:
                    level = -level
                at = FIRST + n * CYCLE + j * UI / 2
                cycle = (t >= at) & (t < at + CYCLE)
                diff[cycle] = -level
                diff[cycle & (np.abs(t - at - self.instant) <= WINDOW)] = level
            nets[f"xslice.xs{j}.op"] = 0.45 + diff / 2
            nets[f"xslice.xs{j}.on"] = 0.45 - diff / 2
            nets[f"xslice.xs{j}.sp"] = 0.45 + 0.8 * diff / 2
            nets[f"xslice.xs{j}.sn"] = 0.45 - 0.8 * diff / 2
            nets[f"xslice.xs{j}.xregen.ckd"] = clock(t, FIRST + j * UI / 2 + self.regen_delay, CYCLE)
        # pad: the line's bit, 100 mV each side of a mid-level 5 mV above vref
        bit = np.floor((t - FIRST) / UI + 0.5).astype(int)
        pad = np.array([self.data.get(b, 0) for b in range(bit.max() + 1)])[np.maximum(bit, 0)]
        nets["pad"] = 0.75 * VDD + 0.005 + 0.1 * (2 * pad - 1)
        return nets


def save_run(folder, t, nets):
    """A run folder as the bench leaves it: waves.txt names, wave.txt columns."""
    os.makedirs(folder, exist_ok=True)
    names = list(nets)
    with open(os.path.join(folder, "waves.txt"), "w") as f:
        f.write("\n".join(names) + "\n")
    table = np.column_stack([t] + [nets[n] for n in names])
    np.savetxt(os.path.join(folder, "wave.txt"), table, header="time " + " ".join(names),
               comments="", fmt="%.7e")
    return folder


def write(folder, lane):
    return save_run(str(folder), lane.t, lane.nets())


def check(folder, *extra, regen=0.0):
    out = subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", "lane_check.py"), "check", str(folder),
         "--ui", str(UI), f"--from={START}", "--vdd", str(VDD), f"--regen={regen}", *extra],
        capture_output=True, text=True)
    if out.returncode:
        raise SystemExit(out.stderr)
    return {k: v for k, v in (line.split(" = ") for line in out.stdout.splitlines() if " = " in line)}


def test_clean_lane(tmp_path):
    result = check(write(tmp_path, Synthetic()), "--min-bits", "128")
    assert int(result["errors"]) == 0
    assert int(result["bits_checked"]) >= 128
    assert float(result["eye_mv"]) == pytest.approx(100.0, abs=0.5)
    assert float(result["eye_sp_mv"]) == pytest.approx(80.0, abs=0.5)
    # bit b is sampled at FIRST + b UI and is the line's bit b - LINE
    assert float(result["latency_ui"]) == pytest.approx(LINE + FIRST / UI, abs=1e-3)
    assert float(result["pad_mid_vs_vref_mv"]) == pytest.approx(5.0, abs=0.1)


def test_eye_instant_follows_the_regeneration_clock(tmp_path):
    # the regeneration clock 40 ps after the sampling clock: an instant taken
    # from the sampling clock sees the opposite sign
    lane = Synthetic(instant=40e-12, regen_delay=40e-12)
    result = check(write(tmp_path, lane))
    assert float(result["eye_mv"]) == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("offset", [8e-12, -8e-12])
def test_regeneration_offset_and_its_sign(tmp_path, offset):
    lane = Synthetic(instant=REGEN + offset)
    folder = write(tmp_path, lane)
    assert float(check(folder, regen=offset)["eye_mv"]) == pytest.approx(100.0, abs=0.5)
    assert float(check(folder, regen=-offset)["eye_mv"]) == pytest.approx(-100.0, abs=0.5)


def test_eye_is_the_worst_bit_not_the_mean(tmp_path):
    # one bit in seven at 10 mV, the rest at 50 mV
    lane = Synthetic(amplitude=lambda b, k: 0.01 if b % 7 == 3 else 0.05)
    result = check(write(tmp_path, lane))
    assert float(result["eye_mv"]) == pytest.approx(20.0, abs=0.5)
    assert int(result["errors"]) == 0


def test_inverted_summer_closes_the_eye(tmp_path):
    lane = Synthetic()
    lane.invert = {2}
    result = check(write(tmp_path, lane))
    assert float(result["eye_mv"]) == pytest.approx(-100.0, abs=0.5)
    assert float(result["eye_each_mv"].split(",")[2]) == pytest.approx(-100.0, abs=0.5)


def test_swapped_summers_close_the_eye(tmp_path):
    lane = Synthetic()
    lane.swap = (1, 2)
    result = check(write(tmp_path, lane))
    assert float(result["eye_mv"]) == pytest.approx(-100.0, abs=0.5)


def test_swapped_retimer_outputs_are_errors(tmp_path):
    lane = Synthetic()
    # D1 and D2 of the older cycle change places
    lane.retimer = {2: 4, 4: 2}
    result = check(write(tmp_path, lane))
    assert int(result["errors"]) > 20
    assert float(result["eye_mv"]) == pytest.approx(100.0, abs=0.5)


def test_inverted_retimer_output_is_errors(tmp_path):
    folder = write(tmp_path, Synthetic())
    t, nets = lane_check.load(folder)
    nets["o6"] = VDD - nets["o6"]
    save_run(folder, t, nets)
    result = check(folder)
    assert int(result["errors"]) > 10


def test_noise_shows_a_closed_eye_and_errors(tmp_path):
    lane = Synthetic()
    lane.noise = 5
    folder = write(tmp_path, lane)
    result = check(folder)
    assert int(result["errors"]) > 20
    assert float(result["eye_mv"]) < 0
    assert float(result["eye_sp_mv"]) < 0
    # seven bits a sampler: every 7-bit pattern occurs in PRBS7 with either
    # sign, so only the shared alignment and sign keep the noise visible
    short = check(folder, "--from=9.3e-9")
    assert 24 <= int(short["bits_checked"]) <= 40
    assert int(short["errors"]) > 3
    assert float(short["eye_mv"]) < 0


def test_qualified_edge_votes(tmp_path):
    votes = tmp_path / "votes.txt"
    folder = write(tmp_path / "early", Synthetic(edge="before"))
    result = check(folder, "--votes", str(votes))
    rows = np.loadtxt(votes, dtype=int, ndmin=2)
    line = driver_bits(rows[:, 0].max() + 2)
    assert np.all(rows[:, 1] != rows[:, 2])
    assert np.all(line[rows[:, 0]] == rows[:, 1])
    assert np.all(line[rows[:, 0] + 1] == rows[:, 2])
    # edge samples still holding the bit before: every vote early
    assert np.all(rows[:, 3] == rows[:, 1])
    assert float(result["edge_vote_mean"]) == 1.0
    # about half of the edges of a PRBS are transitions
    assert 0.35 < int(result["edge_votes"]) / float(result["bits_checked"]) < 0.65
    late = check(write(tmp_path / "late", Synthetic(edge="after")), "--votes", str(votes))
    assert float(late["edge_vote_mean"]) == -1.0


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(SystemExit):
        lane_check.load(str(tmp_path))


@pytest.mark.parametrize("garble", ["value", "short line", "table"])
def test_garbled_waveforms_fail(tmp_path, garble):
    folder = write(tmp_path, Synthetic())
    path = os.path.join(folder, "wave.txt")
    with open(path) as f:
        lines = f.readlines()
    if garble == "value":
        fields = lines[500].split()
        fields[7] = "nan"
        lines[500] = " ".join(fields) + "\n"
    elif garble == "short line":
        lines[500] = " ".join(lines[500].split()[:-3]) + "\n"
    else:
        lines = ["time a b\n", "1 2 3\n", "x y z\n"]
    with open(path, "w") as f:
        f.writelines(lines)
    with pytest.raises(SystemExit):
        lane_check.load(folder)


def test_missing_regeneration_clock_fails(tmp_path):
    folder = write(tmp_path, Synthetic())
    t, nets = lane_check.load(folder)
    del nets["xslice.xs4.xregen.ckd"]
    save_run(folder, t, nets)
    with pytest.raises(SystemExit, match="xregen.ckd"):
        check(folder)


def test_too_few_bits_fail(tmp_path):
    with pytest.raises(SystemExit, match="fewer than"):
        check(write(tmp_path, Synthetic()), "--min-bits", "1000")


# ---------------------------------------------------------------- sieslice.tcl

def tcl(script):
    """Run Tcl lines after sourcing benches/sieslice.tcl for its procs."""
    source = f"source {ROOT}/benches/sieslice.tcl\n{script}\n"
    return subprocess.run(["tclsh"], input=source, capture_output=True, text=True)


def log_check(tmp_path, log, status="ok"):
    run = tmp_path / "run"
    run.mkdir()
    if log is not None:
        (run / "run.log").write_text(log)
    return tcl(f"set ::status({run}) {status}\ncheck_log {run}\nputs passed")


GOOD_LOG = "Doing analysis at TEMP = 25\nq_vtx = -1e-12\nsieslice run complete\n"


def test_log_check_passes_a_complete_run(tmp_path):
    out = log_check(tmp_path, GOOD_LOG)
    assert out.returncode == 0 and "passed" in out.stdout


@pytest.mark.parametrize("log, status", [
    (GOOD_LOG.replace("q_vtx", "Error: q_vtx"), "ok"),
    (GOOD_LOG.replace("sieslice run complete", ""), "ok"),
    (GOOD_LOG, "exit"),
    (None, "ok"),
])
def test_log_check_fails_a_bad_run(tmp_path, log, status):
    out = log_check(tmp_path, log, status)
    assert out.returncode != 0 and "passed" not in out.stdout


ABORT = ('doAnalyses: TRAN:  Timestep too small; time = {at}, timestep = {step}: trouble with node "ven#branch"\n'
         "\n\ntran simulation(s) aborted\n")
EMPTY = ('Error: incomplete or empty netlist\n       or no ".plot", ".print", or ".fourier" lines in batch mode;\n'
         "no simulations run!\n")


def abort_check(tmp_path, at, step, tstop="1.20000e-08", empty=True):
    run = tmp_path / "run"
    run.mkdir()
    (run / "deck.sp").write_text(f"* deck\n.control\ntran 1.0000e-12 {tstop} 0 1.0000e-12 uic\n.endc\n.end\n")
    log = "Doing analysis at TEMP = 25\n" + ABORT.format(at=at, step=step) + "sieslice run complete\n"
    if empty:
        log += EMPTY
    (run / "run.log").write_text(log)
    return tcl(f"set ::status({run}) exit\ncheck_log {run}\nputs passed")


def test_log_check_passes_an_abort_one_rounding_step_short_of_tstop(tmp_path):
    out = abort_check(tmp_path, "1.2e-08", "1.25e-24")
    assert out.returncode == 0 and "passed" in out.stdout, out.stderr
    assert "short of tstop" in out.stderr


@pytest.mark.parametrize("at, step, tstop", [
    ("1.1e-08", "1.25e-24", "1.20000e-08"),    # before the end
    ("1.2e-08", "1.25e-18", "1.20000e-08"),    # a real collapse at the end
    ("1.2e-08", "1.25e-24", "12n"),            # tstop the check cannot read
])
def test_log_check_fails_any_other_abort(tmp_path, at, step, tstop):
    out = abort_check(tmp_path, at, step, tstop)
    assert out.returncode != 0 and "passed" not in out.stdout


def test_log_check_fails_an_exit_without_the_last_point_abort(tmp_path):
    out = log_check(tmp_path, GOOD_LOG + EMPTY, "exit")
    assert out.returncode != 0 and "passed" not in out.stdout


def repeat_check(tmp_path, tran, at="5.32e-10"):
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    (run / "deck.sp").write_text(f"* deck\n.control\n{tran}\nresume\n.endc\n.end\n")
    (run / "run.log").write_text("Doing analysis at TEMP = 0\n" + ABORT.format(at=at, step="2.5e-24"))
    out = tcl(f"set ::status({run}) exit\nputs \"repeat = [repeat_finer {run}]\"\nputs [llength $::repeated]")
    return out, run


@pytest.mark.parametrize("tran, expected, kept", [
    ("tran 2e-12 1.525e-08 0 2e-12 uic", "tran 1.5e-12 1.525e-08 0 1.5e-12 uic", "run_2ps.log"),
    ("tran 2.0000e-12 9.59e-09 0 2.0000e-12 uic", "tran 1.5e-12 9.59e-09 0 1.5e-12 uic", "run_2ps.log"),
    ("tran 0.25p 2.6e-9 0 2p uic", "tran 2.5e-13 2.6e-9 0 1.5e-12 uic", "run_2ps.log"),
    ("tran 1.5e-12 1.525e-08 0 1.5e-12 uic", "tran 1e-12 1.525e-08 0 1e-12 uic", "run_1.5ps.log"),
])
def test_small_step_abort_is_repeated_at_a_finer_step(tmp_path, tran, expected, kept):
    out, run = repeat_check(tmp_path, tran)
    assert out.returncode == 0, out.stderr
    assert out.stdout.split() == ["repeat", "=", "1", "1"]
    assert expected in (run / "deck.sp").read_text()
    assert (run / kept).exists() and not (run / "run.log").exists()
    assert "repeated at" in out.stderr


def test_abort_at_1_5ps_goes_on_to_1ps(tmp_path):
    out, run = repeat_check(tmp_path, "tran 2e-12 1.525e-08 0 2e-12 uic")
    assert out.returncode == 0
    out, run = repeat_check(tmp_path, (run / "deck.sp").read_text().splitlines()[2])
    assert "tran 1e-12 1.525e-08 0 1e-12 uic" in (run / "deck.sp").read_text()
    out, run = repeat_check(tmp_path, "tran 1e-12 1.525e-08 0 1e-12 uic")
    assert out.stdout.split() == ["repeat", "=", "0", "0"]


@pytest.mark.parametrize("tran, at", [
    ("tran 1e-12 1.525e-08 0 1e-12 uic", "5.32e-10"),     # already at 1 ps
    ("tran 2e-12 1.2e-08 0 2e-12 uic", "1.2e-08"),        # the last-point stop, not an abort
])
def test_no_repeat_at_1ps_or_at_the_last_point(tmp_path, tran, at):
    out, run = repeat_check(tmp_path, tran, at)
    assert out.returncode == 0, out.stderr
    assert out.stdout.split() == ["repeat", "=", "0", "0"]
    assert (run / "deck.sp").read_text().count(tran) == 1


def test_spice_seconds_reads_scale_letters():
    out = tcl("puts [spice_seconds 2p]\nputs [spice_seconds 2.0000e-12]\nputs [spice_seconds 0.25ps]")
    assert out.returncode == 0, out.stderr
    assert [float(x) for x in out.stdout.split()] == pytest.approx([2e-12, 2e-12, 0.25e-12])
    assert tcl("spice_seconds 2x").returncode != 0


def test_energy_per_bit_from_charge():
    # 1 pC from 0.7 V over 1 ns is 0.7 mW; at 16 Gb/s 0.04375 pJ a bit
    out = tcl("puts [energy_figures {driver -1e-12 samplers -2e-12} 0.7 1e-9 16]")
    assert out.returncode == 0, out.stderr
    figures = {k: float(v) for k, v in (line.split(" = ") for line in out.stdout.splitlines())}
    assert figures["energy_driver_pj_bit"] == pytest.approx(0.04375, abs=1e-4)
    assert figures["energy_samplers_pj_bit"] == pytest.approx(0.0875, abs=1e-4)
    assert figures["energy_pj_bit"] == pytest.approx(0.13125, abs=1e-4)


# ---------------------------------------------------------------- lock point

class Model:
    """A model lane whose edge samples hold the bit before on even edges only."""

    class Lane:
        def __init__(self, char):
            self.char = char

        def run(self, code, data_bits, tap=0, edge_tap=0, agg_bits=None, skew_ui=0.0):
            class Out:
                pass
            out = Out()
            bits = np.asarray(data_bits)
            out.edges = np.where(np.arange(len(bits)) % 2 == 0, bits, np.roll(bits, -1))
            return out


def lock(tmp_path, monkeypatch, capsys, votes, slope=-0.1):
    import types
    package = types.ModuleType("model")
    package.lane = Model
    monkeypatch.setitem(sys.modules, "model", package)
    monkeypatch.setitem(sys.modules, "model.lane", Model)
    (tmp_path / "char.json").write_text('{"pulse": {"warmup_ns": 1.0}}')
    (tmp_path / "votes.txt").write_text(votes)
    lane_check.main(["lock", str(tmp_path / "votes.txt"), "--char", str(tmp_path / "char.json"),
                     "--code", "27", "--tap", "9", "--edge-tap", "0", "--skew=0.75", f"--slope={slope}"])
    out = capsys.readouterr().out
    return {k: float(v) for k, v in (line.split(" = ") for line in out.splitlines())}


def qualified(count=300):
    line = driver_bits(count + 1)
    return [i for i in range(count) if line[i] != line[i + 1]], line


def test_lock_offset_from_the_mean_vote_difference(tmp_path, monkeypatch, capsys):
    # every lane vote early, the model's half early: 1 - 0 over -0.1 a ps
    indices, line = qualified()
    votes = "".join(f"{i} {line[i]} {line[i + 1]} {line[i]}\n" for i in indices)
    result = lock(tmp_path, monkeypatch, capsys, votes)
    assert result["lane_vote_mean"] == 1.0
    even = np.mean([1 if i % 2 == 0 else -1 for i in indices])
    assert result["model_vote_mean"] == pytest.approx(even, abs=1e-4)
    assert result["lock_offset_ps"] == pytest.approx((1.0 - even) / -0.1, abs=1e-2)
    assert result["lock_offset_abs_ps"] == pytest.approx(abs((1.0 - even) / -0.1), abs=1e-2)


@pytest.mark.parametrize("votes", [
    "",                              # no votes
    "5 0 1\n",                       # a field missing
    "5 1 1 0\n",                     # not a transition
    "x 0 1 1\n",                     # not a number
])
def test_lock_fails_on_bad_votes(tmp_path, monkeypatch, capsys, votes):
    with pytest.raises(SystemExit):
        lock(tmp_path, monkeypatch, capsys, votes)


def test_lock_fails_on_votes_of_another_pattern(tmp_path, monkeypatch, capsys):
    indices, line = qualified()
    # the bits of the next index: not the bench's PRBS7 at that index
    votes = "".join(f"{i} {line[i + 1]} {line[i]} 0\n" for i in indices)
    with pytest.raises(SystemExit, match="PRBS7"):
        lock(tmp_path, monkeypatch, capsys, votes)


@pytest.mark.parametrize("gbps", [16, 20])
def test_lane_run_fits_15_ns(gbps):
    out = tcl(f"set ::ui [expr {{1e-9 / {gbps}}}]\nputs [lane_window]")
    assert out.returncode == 0, out.stderr
    switch, start, stop = (float(x) for x in out.stdout.split())
    assert stop <= 15e-9
    # 128 data bits after the first checked decision, each word out of the retimer
    ui = 1e-9 / gbps
    assert stop - start >= (128 + 12.5) * ui + 40e-12


# ---------------------------------------------------------------- vote replay (R2)

CHAR = os.path.join(ROOT, "tests", "cases", "char_tt.json")
TAP, EDGE_TAP, SKEW = 15, 0, 0.0      # the model's codes for char_tt.json (python -m model report --codes-only)
OFFSET = 8
REPLAY_STOP = 24e-9
BELOW_UNTIL, LOCK_UNTIL = 8e-9, 16e-9      # the lane's code steps at these instants
WINDOWS = ((2.5e-9, 7.5e-9), (10e-9, 15.5e-9), (18e-9, 23e-9))


@pytest.fixture(scope="module")
def stepped(tmp_path_factory):
    """A lane sampling early (every edge the bit before) until BELOW_UNTIL, on
    the model's edges at its lock code until LOCK_UNTIL, then late (every edge
    the bit after): the lock code, that lane's folder, and the lane to write
    again with an edge slip."""
    import json
    import model.lane

    with open(CHAR) as f:
        char = json.load(f)
    _, found = model.lane.Lane(char).vote_slope(TAP, EDGE_TAP, SKEW)
    count = int(REPLAY_STOP / UI) + 16 + 127
    at_lock = model.lane.Lane(char).run(found.code, driver_bits(count), TAP, EDGE_TAP,
                                        agg_bits=lane_check.prbs7(count, 0x35), skew_ui=SKEW).edges

    def edge(b):
        at = FIRST + (b + 0.5) * UI
        if b < LINE:
            return 0
        if at < BELOW_UNTIL:
            return SENT[(b - LINE) % 127]
        if at < LOCK_UNTIL:
            return at_lock[b - LINE]
        return SENT[(b + 1 - LINE) % 127]

    def lane(slip=0):
        synthetic = Synthetic(edge=edge, stop=REPLAY_STOP)
        synthetic.edge_slip = slip
        return synthetic

    folder = write(tmp_path_factory.mktemp("stepped"), lane())
    return found.code, folder, lane


def segments(lock):
    codes = (lock - OFFSET, lock, lock + OFFSET)
    return [(code, start, stop) for code, (start, stop) in zip(codes, WINDOWS)]


def replay_args(folder, out, lock, chosen):
    return ["replay", str(folder), "--ui", str(UI), "--vdd", str(VDD), "--char", CHAR, "--tap", str(TAP),
            "--edge-tap", str(EDGE_TAP), f"--skew={SKEW}", "--lock-code", str(lock),
            *[f"--segment={code}:{start}:{stop}" for code, start, stop in chosen], "--out", str(out)]


def figures(text):
    return {k: float(v) for k, v in (line.split(" = ") for line in text.splitlines()
                                     if " = " in line and not line.startswith("#"))}


def replay(capsys, folder, out, lock, chosen=None):
    lane_check.main(replay_args(folder, out, lock, segments(lock) if chosen is None else chosen))
    return figures(capsys.readouterr().out)


def rtl_copy(tmp_path, old=None, new=None):
    """The replay's sources in a folder of their own, one line of them changed."""
    root = tmp_path / "root"
    for path in lane_check.REPLAY_SOURCES:
        os.makedirs(root / os.path.dirname(path), exist_ok=True)
        with open(os.path.join(ROOT, path)) as f:
            text = f.read()
        if old is not None and old in text:
            text = text.replace(old, new)
        (root / path).write_text(text)
    return root


def rx_transitions(path):
    """Data transitions of the replayed words after the lead-in word, by tb/lane_model's decode."""
    if os.path.join(ROOT, "tb") not in sys.path:
        sys.path.insert(0, os.path.join(ROOT, "tb"))
    from lane_model import from_rx, prbs_alignment
    values = [int(line, 16) for line in path.read_text().split()]
    data = np.concatenate([from_rx(values[4 * w:4 * w + 4])[0] for w in range(len(values) // 4)])
    assert len(prbs_alignment(data[32:])) == 1, "the replayed words are not the PRBS7"
    return int(np.count_nonzero(data[31:-1] != data[32:]))


def test_replay_in_order_matches_the_decode_and_the_model(stepped, tmp_path):
    lock, folder, _ = stepped
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lane_check.py"),
                          *replay_args(folder, tmp_path, lock, segments(lock))], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    result = figures(out.stdout)
    assert result["r2_votes_ok"] == 1
    for tag in ("below_8", "at_lock", "above_8"):
        assert result[f"r2_{tag}_ok"] == 1
        assert result[f"r2_{tag}_words"] >= 2
        assert result[f"r2_{tag}_data_errors"] == 0
        assert result[f"r2_{tag}_decode_mismatch_words"] == 0
        assert result[f"r2_{tag}_sign_mismatch_words"] == 0
        # the lane's edges are the model's: its counts, word by word
        assert result[f"r2_{tag}_rtl_early"] == result[f"r2_{tag}_model_early"]
        assert result[f"r2_{tag}_rtl_late"] == result[f"r2_{tag}_model_late"]
    # every transition votes early below the lock code, late above it
    below = rx_transitions(tmp_path / "below_8_rx.hex")
    above = rx_transitions(tmp_path / "above_8_rx.hex")
    assert (result["r2_below_8_rtl_early"], result["r2_below_8_rtl_late"]) == (below, 0)
    assert (result["r2_above_8_rtl_early"], result["r2_above_8_rtl_late"]) == (0, above)
    assert result["r2_below_8_rtl_balance"] > 0 > result["r2_above_8_rtl_balance"]
    # at lock the model's votes are mixed, not one-sided
    assert result["r2_at_lock_rtl_early"] > 0 and result["r2_at_lock_rtl_late"] > 0
    assert "r2_at_lock_balance_floor" not in result


def test_replay_at_the_lock_code_alone_gives_no_figure(stepped, tmp_path, capsys):
    lock, folder, _ = stepped
    lane_check.main(replay_args(folder, tmp_path, lock, segments(lock)[1:2]))
    text = capsys.readouterr().out
    assert figures(text)["r2_at_lock_ok"] == 1
    assert "r2_votes_ok" not in figures(text) and "no segment off the lock code" in text


@pytest.mark.parametrize("slip", [1, -1])
def test_replay_fails_an_edge_slip_of_one_cycle(stepped, tmp_path, capsys, slip):
    # the retimer carries each edge decision a 4 GHz cycle late (or early):
    # the RTL still equals the decode, but the votes are random
    lock, _, lane = stepped
    folder = write(tmp_path / "run", lane(slip))
    result = replay(capsys, folder, tmp_path / "out", lock)
    assert result["r2_votes_ok"] == 0
    for tag in ("below_8", "above_8"):
        assert result[f"r2_{tag}_decode_mismatch_words"] == 0
        assert result[f"r2_{tag}_ok"] == 0
        assert abs(result[f"r2_{tag}_rtl_balance"]) < result[f"r2_{tag}_balance_floor"]
    assert result["r2_below_8_data_errors"] == 0 and result["r2_above_8_data_errors"] == 0


def test_replay_fails_an_edge_slip_whose_signs_come_out_right(stepped, tmp_path, capsys):
    # one word a segment, where the slipped votes lean the right way by chance:
    # the balance floor, not the signs, fails them
    lock, folder, lane = stepped
    chosen = [(lock - OFFSET, 2.5e-9, 4.5e-9), (lock + OFFSET, 17.5e-9, 19.5e-9)]
    assert replay(capsys, folder, tmp_path / "order", lock, chosen)["r2_votes_ok"] == 1
    result = replay(capsys, write(tmp_path / "run", lane(1)), tmp_path / "out", lock, chosen)
    assert result["r2_below_8_words"] == 1 and result["r2_above_8_words"] == 1
    assert result["r2_below_8_rtl_balance"] > 0 > result["r2_above_8_rtl_balance"]
    assert result["r2_below_8_model_balance"] > 0 > result["r2_above_8_model_balance"]
    assert result["r2_votes_ok"] == 0
    for tag in ("below_8", "above_8"):
        assert 0 < abs(result[f"r2_{tag}_rtl_balance"]) < result[f"r2_{tag}_balance_floor"]


def test_replay_fails_a_deserialiser_slip(stepped, tmp_path, capsys, monkeypatch):
    # edge bits of the word from four bits earlier in the RTL: its counts leave the decode's
    lock, folder, _ = stepped
    root = rtl_copy(tmp_path, "edge_word[i] <= held[2*i+1];", "edge_word[i] <= held[(2*i+57) % 64];")
    assert "2*i+57" in (root / "rtl" / "deser.sv").read_text()
    monkeypatch.setattr(lane_check, "ROOT", str(root))
    result = replay(capsys, folder, tmp_path / "out", lock)
    assert result["r2_votes_ok"] == 0
    assert result["r2_below_8_decode_mismatch_words"] > 0 and result["r2_above_8_decode_mismatch_words"] > 0


def test_replay_fails_inverted_edge_samples(stepped, tmp_path, capsys):
    # every edge output inverted: early and late swap, the RTL with the decode
    lock, folder, _ = stepped
    t, nets = lane_check.load(folder)
    for m in range(1, 16, 2):
        nets[f"o{m}"] = VDD - nets[f"o{m}"]
    result = replay(capsys, save_run(str(tmp_path / "run"), t, nets), tmp_path / "out", lock)
    assert result["r2_votes_ok"] == 0
    assert result["r2_below_8_decode_mismatch_words"] == 0
    assert result["r2_below_8_rtl_balance"] < 0 < result["r2_above_8_rtl_balance"]
    assert result["r2_below_8_sign_mismatch_words"] == result["r2_below_8_signed_words"]


def test_replay_fails_swapped_phase_detector_outputs(stepped, tmp_path, capsys, monkeypatch):
    lock, folder, _ = stepped
    root = rtl_copy(tmp_path, ".early     (early),\n        .late      (late)",
                    ".early     (late),\n        .late      (early)")
    assert ".early     (late)" in (root / "tb" / "vote_replay.sv").read_text()
    monkeypatch.setattr(lane_check, "ROOT", str(root))
    result = replay(capsys, folder, tmp_path / "out", lock)
    assert result["r2_votes_ok"] == 0
    assert result["r2_below_8_decode_mismatch_words"] == result["r2_below_8_words"]
    assert result["r2_below_8_rtl_balance"] < 0


def compiled_bench(tmp_path):
    image = str(tmp_path / "vote_replay.vvp")
    sources = [os.path.join(ROOT, path) for path in lane_check.REPLAY_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "vote_replay", *sources], check=True)
    return image


@pytest.mark.parametrize("content, count", [
    ("".join(f"{v:04x}\n" for v in range(8)), 8),          # good
    ("".join(f"{v:04x}\n" for v in range(7)), 8),          # short
    ("".join(f"{v:04x}\n" for v in range(9)), 8),          # long
    ("0001\n0002\nzz03\n0004\n", 4),                        # garbled
    ("0001\n0002\n12345\n0004\n", 4),                       # more than 16 bits
    ("".join(f"{v:04x}\n" for v in range(6)), 6),          # not whole words
    (None, 8),                                               # no file
])
def test_replay_bench_takes_exact_whole_words_only(tmp_path, content, count):
    image = compiled_bench(tmp_path)
    rx = tmp_path / "rx.hex"
    if content is not None:
        rx.write_text(content)
    out = subprocess.run(["vvp", "-n", image, f"+rx={rx}", f"+count={count}", f"+out={tmp_path / 'votes.txt'}"],
                         capture_output=True, text=True)
    if content is not None and count == 8 and len(content.split()) == 8:
        assert out.returncode == 0, out.stdout + out.stderr
        assert lane_check.read_replay(str(tmp_path / "votes.txt"), 2).shape == (2, 2)
    else:
        assert out.returncode != 0 and "FATAL" in out.stdout + out.stderr


@pytest.mark.parametrize("text", ["", "0 3 4\n", "0 3 4\n1 2\n", "0 3 4\n2 1 1\n", "0 3 4\n1 x 1\n",
                                  "0 3 4\n1 20 20\n"])
def test_replay_output_is_read_strictly(tmp_path, text):
    path = tmp_path / "votes.txt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        lane_check.read_replay(str(path), 2)


def test_replay_fails_on_a_missing_output_net(stepped, tmp_path, capsys):
    lock, folder, _ = stepped
    t, nets = lane_check.load(folder)
    del nets["o5"]
    with pytest.raises(SystemExit, match="o5"):
        replay(capsys, save_run(str(tmp_path / "run"), t, nets), tmp_path / "out", lock)


def test_replay_fails_without_vvp(stepped, tmp_path, capsys, monkeypatch):
    import shutil
    lock, folder, _ = stepped
    tools = tmp_path / "bin"
    tools.mkdir()
    os.symlink(shutil.which("iverilog"), tools / "iverilog")
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(SystemExit, match="vvp not found"):
        replay(capsys, folder, tmp_path / "out", lock)


@pytest.mark.parametrize("chosen, message", [
    (lambda lock: [(lock - 8, 2.5e-9, 3.9e-9), (lock + 8, 18e-9, 23e-9)], "whole word"),
    (lambda lock: [(lock - 8, 0.0, 7.5e-9), (lock + 8, 18e-9, 23e-9)], "lead in"),
    (lambda lock: [(lock - 8, 2.5e-9, 7.5e-9), (lock - 4, 18e-9, 23e-9)], "one side"),
    (lambda lock: [(lock - 8, 2.5e-9, 7.5e-9), (lock + 8, 18e-9, 24e-9)], "waveforms end"),
    (lambda lock: [(lock - 8, 7.5e-9, 2.5e-9), (lock + 8, 18e-9, 23e-9)], "does not end"),
])
def test_replay_fails_on_segments_it_cannot_judge(stepped, tmp_path, capsys, chosen, message):
    lock, folder, _ = stepped
    with pytest.raises(SystemExit, match=message):
        replay(capsys, folder, tmp_path / "out", lock, chosen(lock))


def test_replay_lead_in_filled_before_the_first_output(stepped, tmp_path, capsys):
    print("a first window a ck2 edge after the retimer's first output gives the same votes as one four edges later "
          "less its first word")
    lock, folder, _ = stepped
    early = replay(capsys, folder, tmp_path / "early", lock, [(lock - 8, 0.6e-9, 7.5e-9), (lock + 8, 18e-9, 23e-9)])
    late = replay(capsys, folder, tmp_path / "late", lock, [(lock - 8, 2.6e-9, 7.5e-9), (lock + 8, 18e-9, 23e-9)])
    tag = "below_8"
    assert early[f"r2_{tag}_decode_mismatch_words"] == 0 and early["r2_votes_ok"] == 1
    assert early[f"r2_{tag}_words"] == late[f"r2_{tag}_words"] + 1
    assert early[f"r2_{tag}_rtl_early"] >= late[f"r2_{tag}_rtl_early"]


def test_replay_fails_without_votes(tmp_path, capsys):
    # data and edges stuck: no transition to vote on
    lane = Synthetic(stop=10e-9)
    lane.data = {b: 1 for b in lane.data}
    folder = write(tmp_path / "run", lane)
    with pytest.raises(SystemExit, match="no qualified votes"):
        replay(capsys, folder, tmp_path / "out", 28, [(20, 2.5e-9, 7.5e-9), (36, 2.5e-9, 7.5e-9)])


# ---------------------------------------------------------------- sampler checks

def sampler_run(folder, lane, q_peak=VDD):
    """The lane with its eight latch outputs: q0 reaches q_peak once in the window."""
    nets = lane.nets()
    for j in range(8):
        q = nets[f"p{j}"].copy()
        nets[f"xslice.q{j}"] = q
        nets[f"xslice.qb{j}"] = VDD - q
    nets["xslice.q0"][(lane.t > 5e-9) & (lane.t < 5.01e-9)] = q_peak
    return save_run(str(folder), lane.t, nets)


LATCH = ",".join(f"xslice.q{j},xslice.qb{j}" for j in range(8))


def test_sampler_checks_on_a_clean_lane(tmp_path):
    result = check(sampler_run(tmp_path, Synthetic()), "--sampler-checks", "--latch-nets", LATCH)
    # linear edges of RISE through mid-swing: 20-80 % in 0.6 RISE
    assert float(result["clock_rise_ps"]) == pytest.approx(0.6 * RISE * 1e12, abs=0.01)
    assert float(result["clock_fall_ps_p7"]) == pytest.approx(0.6 * RISE * 1e12, abs=0.01)
    # p(j+4) falls as pj rises
    assert float(result["clock_overlap_ps"]) == pytest.approx(0.0, abs=0.1)
    # the summer holds its sign WINDOW each side of the instant, the opposite
    # sign beyond: at +-5 ps both ends read the opposite sign alike
    assert float(result["summer_hold_one_pct"]) == pytest.approx(0.0, abs=0.01)
    assert float(result["summer_hold_zero_pct"]) == pytest.approx(0.0, abs=0.01)
    assert float(result["summer_low_full_v"]) == pytest.approx(0.425, abs=1e-4)
    assert float(result["summer_cm_v"]) == pytest.approx(0.45, abs=1e-4)
    assert float(result["latch_over_vdd_mv"]) == pytest.approx(0.0, abs=0.05)
    assert float(result["latch_under_gnd_mv"]) == pytest.approx(0.0, abs=0.05)


def test_summer_that_turns_inside_the_window_fails_the_hold(tmp_path):
    # the held sign 3 ps after the regeneration clock: t0 - 5 ps reads the
    # opposite sign, t0 + 5 ps the decision's
    lane = Synthetic(instant=REGEN + 3e-12)
    result = check(sampler_run(tmp_path, lane), "--sampler-checks")
    assert float(result["summer_hold_one_pct"]) == pytest.approx(200.0, abs=0.5)
    assert float(result["summer_hold_zero_pct"]) == pytest.approx(200.0, abs=0.5)


def test_latch_above_the_supply_is_reported_in_the_lane(tmp_path):
    folder = sampler_run(tmp_path, Synthetic(), q_peak=VDD + 0.06)
    result = check(folder, "--sampler-checks", "--latch-nets", LATCH)
    assert float(result["latch_over_vdd_mv"]) == pytest.approx(60.0, abs=0.05)


def test_missing_latch_probe_fails_the_lane(tmp_path):
    folder = sampler_run(tmp_path, Synthetic())
    with pytest.raises(SystemExit, match="xslice.xs0.xlatch.lq"):
        check(folder, "--sampler-checks", "--latch-nets", LATCH + ",xslice.xs0.xlatch.lq")
    with pytest.raises(SystemExit, match="needs --sampler-checks"):
        check(folder, "--latch-nets", LATCH)
