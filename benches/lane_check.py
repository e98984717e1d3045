"""Lane checker: PRBS7 errors, eyes and edge votes"""

import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.lane import prbs7  # noqa: E402

PRBS7_PERIOD = 127
DATA_SAMPLERS = (0, 2, 4, 6)
# rx_retime's bit map (see lane/rx_retime.sp): output 8*h + j carries sampler
# j's decision of cycle c - 2 + h, where c is the cycle whose p5 edge made
# the ck2 edge; even j are data, odd j edges
HALVES = 2
# the retimer's outputs are read this many UI after their ck2 edge
READ_UI = 2.0


def load(run):
    """Time and named columns of a run's wave.txt (names from waves.txt)."""
    wave = os.path.join(run, "wave.txt")
    names_path = os.path.join(run, "waves.txt")
    if not os.path.exists(wave) or not os.path.exists(names_path):
        raise SystemExit(f"lane_check: {run} has no waveforms")
    with open(names_path) as f:
        names = [line.strip() for line in f if line.strip()]
    try:
        data = np.loadtxt(wave, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"lane_check: {wave} is unreadable: {error}")
    if data.shape[1] != len(names) + 1 or data.shape[0] < 10:
        raise SystemExit(f"lane_check: {wave} has {data.shape} values for {len(names)} nets")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise SystemExit(f"lane_check: {wave} has non-finite values or time going back")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def net(nets, name):
    if name not in nets:
        raise SystemExit(f"lane_check: no waveform of {name}")
    return nets[name]


def rising(t, v, level):
    """Times where v rises through level, linearly interpolated."""
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def sample(t, v, times):
    return np.interp(times, t, v)


class Lane:
    """Decisions of a run, indexed by stream bit b = 4 n + k.

    n counts the 4 GHz cycles by p0's rising edges in the file; k is the data
    sampler Dk (on p(2k)).  Edge sampler Ek of the same cycle sits between
    bits b and b + 1.
    """

    def __init__(self, t, nets, vdd, ui):
        self.t, self.nets, self.vdd, self.ui = t, nets, vdd, ui
        self.edges = {j: rising(t, net(nets, f"p{j}"), vdd / 2) for j in range(8)}
        self.starts = self.edges[0]
        if len(self.starts) < 3:
            raise SystemExit("lane_check: fewer than three cycles of p0")

    def cycle(self, times):
        """Cycle of each instant: the last p0 edge at or before it (a quarter UI early allowed)."""
        return np.searchsorted(self.starts, times + self.ui / 4, side="right") - 1

    def sampling(self, j):
        """Cycle and time of each of sampler j's rising clock crossings."""
        times = self.edges[j]
        cycles = self.cycle(times)
        keep = cycles >= 0
        return cycles[keep], times[keep]

    def words(self):
        """Decisions out of the retimer: {(cycle, j): bit}, one per sampler and cycle."""
        t, vdd = self.t, self.vdd
        ck2 = rising(t, net(self.nets, "ck2"), vdd / 2)
        p5 = self.edges[5]
        outputs = [net(self.nets, f"o{m}") for m in range(8 * HALVES)]
        decisions = {}
        for edge in ck2:
            read = edge + READ_UI * self.ui
            before = p5[p5 <= edge]
            if read > t[-1] or not len(before):
                continue
            c = self.cycle(before[-1:])[0]
            for h in range(HALVES):
                for j in range(8):
                    value = sample(t, outputs[8 * h + j], read)
                    decisions[(c - HALVES + h, j)] = int(value > vdd / 2)
        return decisions


def line_index(bits, d, times, ui):
    """The driver's bit (launched at i UI) for stream bits b under alignment d:
    the latest i = b + d (mod 127) launched by the sampling time, and never
    before the first bit."""
    line = bits + d + PRBS7_PERIOD * np.floor((times / ui - bits - d) / PRBS7_PERIOD).astype(int)
    return np.where(line < 0, line + PRBS7_PERIOD, line)


def align(bits, received, sent):
    """Alignment d (mod 127) with the fewest errors of received[i] against sent[(bits[i] + d) % 127]."""
    best = None
    for d in range(PRBS7_PERIOD):
        wrong = int(np.sum(received != sent[(bits + d) % PRBS7_PERIOD]))
        if best is None or wrong < best[0]:
            best = (wrong, d)
    return best


def eye(values, expected):
    """Worst one minus worst zero."""
    if expected.min() == expected.max():
        raise SystemExit("lane_check: the checked bits hold one level only")
    return values[expected == 1].min() - values[expected == 0].max()


def check(args):
    t, nets = load(args.run)
    lane = Lane(t, nets, args.vdd, args.ui)
    sent = prbs7(PRBS7_PERIOD, 0x7F)
    words = lane.words()

    # data decisions at or after the window's start, in stream order
    rows = []
    for k, j in enumerate(DATA_SAMPLERS):
        for n, at in zip(*lane.sampling(j)):
            if at >= args.start and (n, j) in words:
                rows.append((4 * n + k, k, at, words[(n, j)]))
    rows.sort()
    if not rows or len(rows) < args.min_bits:
        raise SystemExit(f"lane_check: {len(rows)} data bits in the window, fewer than {args.min_bits}")
    bits = np.array([r[0] for r in rows])
    samplers = np.array([r[1] for r in rows])
    times = np.array([r[2] for r in rows])
    received = np.array([r[3] for r in rows])
    errors, d = align(bits, received, sent)
    expected = sent[(bits + d) % PRBS7_PERIOD]
    print(f"errors = {errors}")
    print(f"bits_checked = {len(bits)}")
    print("errors_each = " + ",".join(
        str(int(np.sum((received != expected)[samplers == k]))) for k in range(4)))
    # the line's bit index: bit i left the driver at i UI, before it was sampled
    line = line_index(bits, d, times, args.ui)
    print(f"latency_ui = {np.mean(times / args.ui - line):.3f}")
    print(f"first_checked_bit_ns = {1e9 * times.min():.3f}")
    if args.char:
        warmup = read_char(args.char)["pulse"]["warmup_ns"]
        print(f"warmup_ns = {warmup}")
        print(f"warmup_met = {int(1e9 * times.min() >= warmup)}")

    # eyes at the regeneration instant of each data bit, same alignment
    summer, pair = np.empty(len(bits)), np.empty(len(bits))
    for k, j in enumerate(DATA_SAMPLERS):
        mine = samplers == k
        name = f"xslice.xs{j}"
        fired = rising(t, net(nets, f"{name}.{args.regen_clock}"), args.vdd / 2)
        after = np.searchsorted(fired, times[mine])
        if np.any(after >= len(fired)) or np.any(fired[np.minimum(after, len(fired) - 1)] - times[mine] > 2 * args.ui):
            raise SystemExit(f"lane_check: {name}'s regeneration clock does not fire after each sample")
        at = fired[after] + args.regen
        summer[mine] = sample(t, net(nets, f"{name}.op"), at) - sample(t, net(nets, f"{name}.on"), at)
        pair[mine] = sample(t, net(nets, f"{name}.sp"), at) - sample(t, net(nets, f"{name}.sn"), at)
    print(f"eye_mv = {1000 * eye(summer, expected):.2f}")
    print(f"eye_sp_mv = {1000 * eye(pair, expected):.2f}")
    each = []
    for k in range(4):
        mine = samplers == k
        both = len(set(expected[mine])) == 2
        each.append(f"{1000 * eye(summer[mine], expected[mine]):.1f}" if both else "nan")
    print("eye_each_mv = " + ",".join(each))

    # the pad at the sampling instants, its mid-level against the reference
    pad = sample(t, net(nets, "pad"), times)
    mid = (pad[expected == 1].mean() + pad[expected == 0].mean()) / 2
    print(f"pad_mid_mv = {1000 * mid:.2f}")
    print(f"pad_mid_vs_vref_mv = {1000 * (mid - 0.75 * args.vdd):.2f}")

    if args.votes:
        write_votes(args, lane, words, sent, d)
    if args.png:
        plot_eye(t, nets, args)


def write_votes(args, lane, words, sent, d):
    """Qualified edge votes: line bit index, previous bit, next bit, edge decision."""
    lines = []
    for k, j in enumerate(DATA_SAMPLERS):
        for n, at in zip(*lane.sampling(j + 1)):
            if at < args.start or (n, j + 1) not in words:
                continue
            b = 4 * n + k
            before, after = sent[(b + d) % PRBS7_PERIOD], sent[(b + 1 + d) % PRBS7_PERIOD]
            if before == after:
                continue
            line = int(line_index(b, d, at, args.ui))
            lines.append((line, before, after, words[(n, j + 1)]))
    lines.sort()
    if not lines:
        raise SystemExit("lane_check: no qualified edge votes")
    with open(args.votes, "w") as f:
        f.write("".join(f"{i} {p} {q} {e}\n" for i, p, q, e in lines))
    votes = np.array([vote(p, e) for _, p, _, e in lines])
    print(f"edge_votes = {len(votes)}")
    print(f"edge_vote_mean = {votes.mean():.4f}")


def vote(before, decision):
    """+1 early (the edge sample still holds the bit before), -1 late."""
    return 1 if decision == before else -1


def read_char(path):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError) as error:
        raise SystemExit(f"lane_check: {path}: {error}")


def read_votes(path):
    rows = []
    try:
        with open(path) as f:
            for line in f:
                fields = [int(x) for x in line.split()]
                if len(fields) != 4 or fields[1] == fields[2] or min(fields[1:]) < 0 or max(fields[1:]) > 1:
                    raise ValueError(f"bad vote line: {line.strip()}")
                rows.append(fields)
    except (OSError, ValueError) as error:
        raise SystemExit(f"lane_check: {path}: {error}")
    if not rows:
        raise SystemExit(f"lane_check: {path} holds no votes")
    return np.array(rows)


def lock(args):
    """The lane's qualified edge votes against the model's at the same code and bits.

    Votes are +1 early, -1 late, so the mean vote falls as the sampling
    instant moves later and the model's slope is negative.  The offset is
    the lane's sampling instant after the model's.
    """
    import model.lane

    rows = read_votes(args.votes)
    count = int(rows[:, 0].max()) + 2
    data = prbs7(count, 0x7F)
    if np.any(data[rows[:, 0]] != rows[:, 1]) or np.any(data[rows[:, 0] + 1] != rows[:, 2]):
        raise SystemExit("lane_check: the votes' bits are not the bench's PRBS7")
    lane = model.lane.Lane(read_char(args.char))
    out = lane.run(args.code, data, tap=args.tap, edge_tap=args.edge_tap,
                   agg_bits=prbs7(count, 0x35), skew_ui=args.skew)
    ours = np.array([vote(p, e) for _, p, _, e in rows])
    theirs = np.array([vote(p, int(out.edges[i])) for i, p, _, _ in rows])
    if not args.slope < 0:
        raise SystemExit(f"lane_check: the model's vote slope {args.slope} is not negative (+1 early)")
    print(f"lock_votes = {len(rows)}")
    print(f"lane_vote_mean = {ours.mean():.4f}")
    print(f"model_vote_mean = {theirs.mean():.4f}")
    offset = (ours.mean() - theirs.mean()) / args.slope
    print(f"lock_offset_ps = {offset:.3f}")
    print(f"lock_offset_abs_ps = {abs(offset):.3f}")


def plot_eye(t, nets, args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    ui = args.ui
    keep = t >= args.start
    clock = rising(t, nets["p0"], args.vdd / 2)
    clock = clock[clock >= args.start]
    phase = (t[keep] - clock[0]) % (2 * ui)
    order = np.argsort(phase)
    axes[0].plot(1e12 * phase[order], 1e3 * nets["pad"][keep][order], ",", color="tab:blue")
    axes[0].axhline(750 * args.vdd, color="gray", lw=0.5)
    axes[0].set_xlabel("time in 2 UI from phase 0 (ps)")
    axes[0].set_ylabel("pad (mV)")
    axes[0].set_title("receiver pad")
    for j in DATA_SAMPLERS:
        diff = nets[f"xslice.xs{j}.op"] - nets[f"xslice.xs{j}.on"]
        clk = rising(t, nets[f"p{j}"], args.vdd / 2)
        clk = clk[clk >= args.start]
        for edge in clk[:-1]:
            window = (t >= edge - 10e-12) & (t <= edge + 120e-12)
            axes[1].plot(1e12 * (t[window] - edge), 1e3 * diff[window], lw=0.4, color="tab:red")
    axes[1].set_xlabel("time from the sampling clock (ps)")
    axes[1].set_ylabel("summer op - on (mV)")
    axes[1].set_title("summer output, data samplers")
    fig.tight_layout()
    fig.savefig(args.png)


def main(argv):
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("check")
    one.add_argument("run")
    one.add_argument("--ui", type=float, required=True)
    one.add_argument("--from", dest="start", type=float, required=True,
                     help="first data decision checked (s)")
    one.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0")))
    one.add_argument("--regen-clock", default="xregen.ckd",
                     help="the regeneration pair's clock, a net inside each sampler")
    one.add_argument("--regen", type=float, default=0.0,
                     help="regeneration instant after that clock's mid-swing rise (s)")
    one.add_argument("--min-bits", type=int, default=8)
    one.add_argument("--char", help="char.json, for the step response's warm-up")
    one.add_argument("--votes", help="file for the qualified edge votes")
    one.add_argument("--png")
    two = sub.add_parser("lock")
    two.add_argument("votes")
    two.add_argument("--char", required=True)
    two.add_argument("--code", type=int, required=True)
    two.add_argument("--tap", type=int, required=True)
    two.add_argument("--edge-tap", type=int, required=True)
    two.add_argument("--skew", type=float, required=True)
    two.add_argument("--slope", type=float, required=True,
                     help="the model's d(mean qualified vote)/d(time) per ps")
    args = parser.parse_args(argv)
    if args.command == "check":
        if args.vdd <= 0:
            raise SystemExit("lane_check: no supply voltage (SIGNOFF_VDD or --vdd)")
        check(args)
    else:
        lock(args)


if __name__ == "__main__":
    main(sys.argv[1:])
