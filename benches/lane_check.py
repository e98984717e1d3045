"""Lane checker: PRBS7 errors, eyes and edge votes"""

import argparse
import json
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model.char import PI_CODES  # noqa: E402
from model.lane import prbs7, qualified_votes  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sampler_check  # noqa: E402

PRBS7_PERIOD = 127
DATA_SAMPLERS = (0, 2, 4, 6)
# rx_retime's bit map (see lane/rx_retime.sp): output 8*h + j carries sampler
# j's decision of cycle c - 2 + h, where c is the cycle whose p5 edge made
# the ck2 edge; even j are data, odd j edges
HALVES = 2
# the retimer's outputs are read this many UI after their ck2 edge
READ_UI = 2.0
# the logic's words: four ck2 cycles of eight data and eight edge bits
RX_BITS = 16
WORD_VALUES = 4
WORD_BITS = 32
# vote replay: the bench and the two blocks it drives, unchanged
REPLAY_TOP = "vote_replay"
REPLAY_SOURCES = ("tb/vote_replay.sv", "rtl/deser.sv", "rtl/bbpd.sv")
# off the lock code the RTL's balance must reach this many standard
# deviations of as many random votes
ONE_SIDED_SIGMAS = 3.0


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

    def ck2_edges(self):
        """ck2's rising crossings, each read READ_UI later, with a p5 edge before it
        and its read inside the waveforms: the edges the retimer's outputs are read at."""
        ck2 = rising(self.t, net(self.nets, "ck2"), self.vdd / 2)
        p5 = self.edges[5]
        first = p5[0] if len(p5) else np.inf
        return ck2, (ck2 >= first) & (ck2 + READ_UI * self.ui <= self.t[-1])

    def outputs_at(self, ck2):
        """The retimer's bit map at ck2 edges: the cycle c whose p5 edge made each
        edge, and the sixteen outputs read READ_UI after it (output 8 h + j is
        sampler j's decision of cycle c - 2 + h), one row an output."""
        p5 = self.edges[5]
        cycles = np.array([self.cycle(p5[p5 <= edge][-1:])[0] for edge in ck2], dtype=int)
        read = ck2 + READ_UI * self.ui
        bits = np.array([sample(self.t, net(self.nets, f"o{m}"), read) > self.vdd / 2
                         for m in range(8 * HALVES)], dtype=int)
        return cycles, bits

    def words(self):
        """Decisions out of the retimer: {(cycle, j): bit}, one per sampler and cycle."""
        ck2, keep = self.ck2_edges()
        cycles, bits = self.outputs_at(ck2[keep])
        decisions = {}
        for n, c in enumerate(cycles):
            for h in range(HALVES):
                for j in range(8):
                    decisions[(c - HALVES + h, j)] = int(bits[8 * h + j, n])
        return decisions

    def rx_values(self, start, stop):
        """rx as the logic receives it at each ck2 rising edge from start to stop:
        bit m is output o_m read READ_UI after the edge.  Also the cycle c of
        each edge (its data bit i is stream bit 4 (c - 2) + i)."""
        ck2, keep = self.ck2_edges()
        inside = (ck2 >= start) & (ck2 <= stop)
        if not np.any(inside):
            raise SystemExit(f"lane_check: no ck2 edge from {start:.4e} to {stop:.4e} s")
        if not np.all(keep[inside]):
            edge = ck2[inside & ~keep][0]
            raise SystemExit(f"lane_check: the ck2 edge at {edge:.4e} s has no p5 edge before it "
                             "or is read after the waveforms end")
        cycles, bits = self.outputs_at(ck2[inside])
        if np.any(np.diff(cycles) != HALVES):
            raise SystemExit(f"lane_check: the ck2 edges from {start:.4e} to {stop:.4e} s are not "
                             f"one every {HALVES} cycles")
        values = (bits << np.arange(RX_BITS)[:, None]).sum(axis=0)
        return values, cycles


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
    summer, pair, instants = np.empty(len(bits)), np.empty(len(bits)), np.empty(len(bits))
    for k, j in enumerate(DATA_SAMPLERS):
        mine = samplers == k
        name = f"xslice.xs{j}"
        fired = rising(t, net(nets, f"{name}.{args.regen_clock}"), args.vdd / 2)
        after = np.searchsorted(fired, times[mine])
        if np.any(after >= len(fired)) or np.any(fired[np.minimum(after, len(fired) - 1)] - times[mine] > 2 * args.ui):
            raise SystemExit(f"lane_check: {name}'s regeneration clock does not fire after each sample")
        instants[mine] = fired[after]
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

    if args.sampler_checks:
        try:
            for line in sampler_lines(t, nets, args, samplers, instants, expected, received):
                print(line)
        except sampler_check.CheckError as error:
            raise SystemExit(f"lane_check: sampler checks: {error}")

    if args.votes:
        write_votes(args, lane, words, sent, d)
    if args.png:
        plot_eye(t, nets, args)


def sampler_lines(t, nets, args, samplers, instants, expected, received):
    """The sampler checks over the window (benches/sampler_check.py): the
    phases' edges, each sampler's clock overlap (ck on pj, ckb on p(j+4)), the
    data samplers' summer hold on the mean of their correct ones and zeros,
    their levels at every data bit, and the latch rails of the nets given."""
    check = sampler_check
    # edges whose whole swing lies in the file
    stop = t[-1] - args.ui
    phases = {f"p{j}": f"p{j}" for j in range(8)}
    lines = check.clock_figures(t, nets, phases, args.vdd, args.start, stop)
    lines.append(check.overlap_figure(t, nets, [(f"p{j}", f"p{(j + 4) % 8}") for j in range(8)],
                                      args.vdd, args.start, stop))
    holds = {"one": [], "zero": []}
    for k, j in enumerate(DATA_SAMPLERS):
        name = f"xslice.xs{j}"
        dif = net(nets, f"{name}.op") - net(nets, f"{name}.on")
        for bit, key in ((1, "one"), (0, "zero")):
            right = (samplers == k) & (expected == bit) & (received == bit)
            if not np.any(right):
                raise check.CheckError(f"D{k} decided no {key} right in the window")
            holds[key].append(check.hold_of_mean_pct(t, dif, instants[right]))
    for key in ("one", "zero"):
        lines.append(f"summer_hold_{key}_pct = {max(holds[key]):.2f}")
        lines.append(f"summer_hold_{key}_each_pct = " + ",".join(f"{h:.2f}" for h in holds[key]))
    low, cm = np.empty(len(instants)), np.empty(len(instants))
    for k, j in enumerate(DATA_SAMPLERS):
        mine = samplers == k
        name = f"xslice.xs{j}"
        low[mine], cm[mine] = check.levels_v(t, net(nets, f"{name}.op"), net(nets, f"{name}.on"), instants[mine])
    lines.append(f"summer_low_full_v = {low.min():.4f}")
    lines.append(f"summer_cm_v = {cm.mean():.4f}")
    if args.latch_nets:
        lines += check.rail_figures(t, nets, args.latch_nets.split(","), args.vdd, args.start)
    return lines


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


# ---------------------------------------------------------------- vote replay

def parse_segment(text):
    """CODE:FROM:TO, a code and a window in seconds."""
    try:
        code, start, stop = text.split(":")
        code, start, stop = int(code), float(start), float(stop)
    except ValueError:
        raise SystemExit(f"lane_check: segment {text!r} is not CODE:FROM:TO")
    if not np.isfinite(start) or not np.isfinite(stop) or not start < stop:
        raise SystemExit(f"lane_check: segment {text!r} does not end after it starts")
    return code, start, stop


def code_offset(code, lock):
    """The code's signed distance from the lock code, across the interpolator's wrap."""
    return (code - lock + PI_CODES // 2) % PI_CODES - PI_CODES // 2


def segment_tag(offset):
    if offset == 0:
        return "at_lock"
    return f"below_{-offset}" if offset < 0 else f"above_{offset}"


def decode_rx(values):
    """Data and edge bits of rx values in order: rx[2i] data bit i, rx[2i + 1]
    edge bit i of each ck2 cycle, oldest in the low bits."""
    i = np.arange(RX_BITS // 2)
    values = np.asarray(values, dtype=int)[:, None]
    return ((values >> (2 * i)) & 1).reshape(-1), ((values >> (2 * i + 1)) & 1).reshape(-1)


def bit_votes(data, edge):
    """Vote at each data bit after the first, by the model's definition
    (model.lane.qualified_votes): +1 early, -1 late, 0 where the bit equals
    the one before; 0 at the first bit."""
    return np.concatenate([[0], qualified_votes(np.asarray(data), np.asarray(edge))])


def word_counts(votes):
    """Early and late counts a word of per-bit votes, a word 32 bits."""
    words = np.asarray(votes).reshape(-1, WORD_BITS)
    return np.stack([np.sum(words == 1, axis=1), np.sum(words == -1, axis=1)], axis=1)


def compile_replay(out):
    """The vote replay bench and rtl/deser.sv, rtl/bbpd.sv into one image in out."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"lane_check: {tool} not found: the vote replay cannot run")
    image = os.path.join(out, "vote_replay.vvp")
    sources = [os.path.join(ROOT, path) for path in REPLAY_SOURCES]
    progress(f"replay: compile {' '.join(REPLAY_SOURCES)} (iverilog -g2012)")
    done = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", REPLAY_TOP, *sources],
                          capture_output=True, text=True)
    if done.returncode or not os.path.exists(image):
        raise SystemExit(f"lane_check: iverilog exited {done.returncode}: {done.stdout}{done.stderr}")
    return image


def run_replay(image, values, out, tag):
    """Early and late counts of each word of rx values through the RTL, one row a word."""
    rx = os.path.join(out, f"{tag}_rx.hex")
    votes = os.path.join(out, f"{tag}_votes.txt")
    with open(rx, "w") as f:
        f.write("".join(f"{int(v):04x}\n" for v in values))
    if os.path.exists(votes):
        os.remove(votes)
    done = subprocess.run(["vvp", "-n", image, f"+rx={rx}", f"+count={len(values)}", f"+out={votes}"],
                          capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"lane_check: vvp exited {done.returncode}: {done.stdout}{done.stderr}")
    for line in done.stdout.splitlines():
        if line.startswith("vote replay:"):
            progress(f"replay: {line[len('vote replay: '):]}")
    return read_replay(votes, len(values) // WORD_VALUES)


def read_replay(path, words):
    """The replay's lines 'word early late', words 0..words-1 in order."""
    rows = []
    try:
        with open(path) as f:
            for line in f:
                fields = [int(x) for x in line.split()]
                if (len(fields) != 3 or fields[0] != len(rows) or min(fields[1:]) < 0
                        or fields[1] + fields[2] > WORD_BITS):
                    raise ValueError(f"bad replay line {len(rows) + 1}: {line.strip()!r}")
                rows.append(fields[1:])
    except (OSError, ValueError) as error:
        raise SystemExit(f"lane_check: {path}: {error}")
    if len(rows) != words:
        raise SystemExit(f"lane_check: {path} holds {len(rows)} words, not {words}")
    return np.array(rows, dtype=int).reshape(-1, 2)


def replay_segment(args, lane, model_lane, image, code, start, stop, tag):
    """One segment: the rx values through the RTL, the Python decode and the model, word by word.

    The phase detector's first vote of a word takes the last data and edge
    bits of the word before, so the word of the four ck2 edges before the
    window leads in; its own counts are not compared.
    """
    values, cycles = lane.rx_values(start, stop)
    words = len(values) // WORD_VALUES
    if words < 1:
        raise SystemExit(f"lane_check: segment {tag}: {len(values)} ck2 edges, fewer than one whole word")
    values, cycles = values[:WORD_VALUES * words], cycles[:WORD_VALUES * words]
    ck2 = rising(lane.t, net(lane.nets, "ck2"), lane.vdd / 2)
    earlier = ck2[ck2 < start]
    if not len(earlier):
        raise SystemExit(f"lane_check: segment {tag}: no ck2 edge before it to lead in")
    lead, lead_cycles = lane.rx_values(earlier[-min(WORD_VALUES, len(earlier))], earlier[-1])
    if lead_cycles[-1] != cycles[0] - HALVES:
        raise SystemExit(f"lane_check: segment {tag}: the lead-in word does not end at the window")
    # Only the lead-in's last value reaches a compared vote: a lead-in that
    # would start before the retimer's first output is filled with zeros.
    missing = WORD_VALUES - len(lead)
    lead = np.concatenate([np.zeros(missing, dtype=int), lead])
    lead_cycles = np.concatenate([lead_cycles[0] - HALVES * np.arange(missing, 0, -1), lead_cycles])
    values = np.concatenate([lead, values])
    cycles = np.concatenate([lead_cycles, cycles])
    progress(f"replay: segment {tag}, code {code}, {1e9 * start:.3f} to {1e9 * stop:.3f} ns: "
             f"{words} words and a lead-in word")

    # the RTL, and the Python decode of the same values
    rtl = run_replay(image, values, args.out, tag)[1:]
    data, edge = decode_rx(values)
    votes = bit_votes(data, edge)
    decoded = word_counts(votes)[1:]
    if not np.sum(decoded):
        raise SystemExit(f"lane_check: segment {tag}: no qualified votes")

    # stream bit of each data bit, and the decision time of the window's
    # bits and the lead-in's last (a lead-in may start before the clocks do)
    stream = (4 * (cycles[:, None] - HALVES) + np.arange(RX_BITS // 2)).reshape(-1)
    first = WORD_BITS - 1
    times = np.full(len(stream), np.nan)
    for k, j in enumerate(DATA_SAMPLERS):
        at = dict(zip(*lane.sampling(j)))
        mine = np.nonzero(stream % 4 == k)[0]
        mine = mine[mine >= first]
        try:
            times[mine] = [at[n] for n in stream[mine] // 4]
        except KeyError as missing:
            raise SystemExit(f"lane_check: segment {tag}: no p{j} edge in cycle {missing}")

    # the window's bits against the sent PRBS7, one alignment; line bits
    window = slice(WORD_BITS, None)
    sent = prbs7(PRBS7_PERIOD, 0x7F)
    errors, d = align(stream[window], data[window], sent)
    line = np.full(len(stream), -1)
    line[first:] = line_index(stream[first:], d, times[first:], args.ui)
    if np.any(np.diff(line[first:]) != 1):
        raise SystemExit(f"lane_check: segment {tag}: the line bits of the window are not consecutive")

    # The model at the segment's code on the same line bits, a period of
    # bits after them so that their precursors are there
    count = int(line.max()) + 2 + PRBS7_PERIOD
    out = model_lane.run(code, prbs7(count, 0x7F), tap=args.tap, edge_tap=args.edge_tap,
                         agg_bits=prbs7(count, 0x35), skew_ui=args.skew)
    model_votes = np.zeros(len(votes), dtype=int)
    model_votes[first + 1:] = out.votes[line[first:-1]]
    model = word_counts(model_votes)[1:]
    if not np.sum(model):
        raise SystemExit(f"lane_check: segment {tag}: no qualified votes in the model")

    rtl_balance = rtl[:, 0] - rtl[:, 1]
    model_balance = model[:, 0] - model[:, 1]
    signed = model_balance != 0
    return {
        "code": code,
        "words": words,
        "data_bits": len(stream) - WORD_BITS,
        "data_errors": errors,
        "rtl_early": int(rtl[:, 0].sum()),
        "rtl_late": int(rtl[:, 1].sum()),
        "rtl_balance": int(rtl_balance.sum()),
        "model_early": int(model[:, 0].sum()),
        "model_late": int(model[:, 1].sum()),
        "model_balance": int(model_balance.sum()),
        "decode_mismatch_words": int(np.sum(np.any(rtl != decoded, axis=1))),
        "signed_words": int(np.sum(signed)),
        "sign_mismatch_words": int(np.sum(np.sign(rtl_balance[signed]) != np.sign(model_balance[signed]))),
    }


def one_sided(result, offset):
    """Off the lock code: the RTL's and the model's balances of the sign the
    offset asks for (early, positive, below the lock code) and the RTL's
    beyond what random votes give."""
    sign = 1 if offset < 0 else -1
    votes = result["rtl_early"] + result["rtl_late"]
    return (np.sign(result["rtl_balance"]) == sign and np.sign(result["model_balance"]) == sign
            and abs(result["rtl_balance"]) >= ONE_SIDED_SIGMAS * np.sqrt(votes))


def replay(args):
    """The lane's words through the RTL's deserialiser and phase detector (design review R2).

    An edge sample one 4 GHz cycle late against its data makes the phase
    detector's votes random, while the data check and a balanced vote at
    lock still pass; off the lock code the votes must be one-sided.

    r2_votes_ok is 1 only when
      - in every segment the RTL's early and late counts equal the Python
        decode's in every word;
      - in every segment off the lock code the RTL's balance (early - late)
        and the model's are both non-zero and of the sign the offset asks
        for: early (positive) below the lock code, late (negative) above;
      - there the RTL's balance is at least ONE_SIDED_SIGMAS times the square
        root of its votes (random votes, as a one-period edge slip leaves
        them, seldom reach it);
      - there is at least one segment below and one above the lock code.
    With segments at the lock code alone the replay checks the decode and
    gives no r2_votes_ok.
    """
    import model.lane

    segments = [parse_segment(text) for text in args.segment]
    offsets = [code_offset(code, args.lock_code) for code, _, _ in segments]
    tags = [segment_tag(offset) for offset in offsets]
    if len(set(tags)) != len(tags):
        raise SystemExit(f"lane_check: two segments at one code: {', '.join(tags)}")
    off_lock = [offset for offset in offsets if offset]
    judged = bool(off_lock)
    if judged and not (min(off_lock) < 0 < max(off_lock)):
        raise SystemExit("lane_check: the segments off the lock code are all on one side of it")

    t, nets = load(args.run)
    lane = Lane(t, nets, args.vdd, args.ui)
    model_lane = model.lane.Lane(read_char(args.char))
    os.makedirs(args.out, exist_ok=True)
    image = compile_replay(args.out)

    print(f"# R2 vote replay: lock code {args.lock_code}; a segment's words through rtl/deser.sv and rtl/bbpd.sv")
    print("# r2_votes_ok = 1: RTL counts equal the Python decode in every word of every segment; off the lock")
    print("# code the RTL and model balances (early - late) are non-zero, positive below the lock code and")
    print(f"# negative above it, and |RTL balance| >= {ONE_SIDED_SIGMAS:g} sqrt(RTL votes); a segment each side")
    ok = True
    for (code, start, stop), offset, tag in zip(segments, offsets, tags):
        result = replay_segment(args, lane, model_lane, image, code, start, stop, tag)
        passed = result["decode_mismatch_words"] == 0 and (offset == 0 or one_sided(result, offset))
        ok = ok and passed
        for key, value in result.items():
            print(f"r2_{tag}_{key} = {value}")
        if offset:
            votes = result["rtl_early"] + result["rtl_late"]
            print(f"r2_{tag}_balance_floor = {ONE_SIDED_SIGMAS * np.sqrt(votes):.2f}")
        print(f"r2_{tag}_ok = {int(passed)}")
    if judged:
        print(f"r2_votes_ok = {int(ok)}")
    else:
        print("# no segment off the lock code: the decode alone is checked, no r2_votes_ok")


def progress(message):
    print(f"lane_check: {message}", file=sys.stderr, flush=True)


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
    one.add_argument("--sampler-checks", action="store_true",
                     help="the phases' edges and overlap, the summer's hold and levels (sampler_check)")
    one.add_argument("--latch-nets", help="comma-separated nets of the latch rail check (with --sampler-checks)")
    two = sub.add_parser("lock")
    two.add_argument("votes")
    two.add_argument("--char", required=True)
    two.add_argument("--code", type=int, required=True)
    two.add_argument("--tap", type=int, required=True)
    two.add_argument("--edge-tap", type=int, required=True)
    two.add_argument("--skew", type=float, required=True)
    two.add_argument("--slope", type=float, required=True,
                     help="the model's d(mean qualified vote)/d(time) per ps")
    three = sub.add_parser("replay")
    three.add_argument("run")
    three.add_argument("--ui", type=float, required=True)
    three.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0")))
    three.add_argument("--char", required=True)
    three.add_argument("--tap", type=int, required=True)
    three.add_argument("--edge-tap", type=int, required=True)
    three.add_argument("--skew", type=float, required=True)
    three.add_argument("--lock-code", type=int, required=True, help="the trained interpolator code")
    three.add_argument("--segment", action="append", required=True,
                       help="CODE:FROM:TO, the code of the ck2 edges from FROM to TO (s)")
    three.add_argument("--out", required=True, help="folder for the replay's image, inputs and outputs")
    args = parser.parse_args(argv)
    if args.command in ("check", "replay") and args.vdd <= 0:
        raise SystemExit("lane_check: no supply voltage (SIGNOFF_VDD or --vdd)")
    if args.command == "check" and args.latch_nets and not args.sampler_checks:
        raise SystemExit("lane_check: --latch-nets needs --sampler-checks")
    if args.command == "check":
        check(args)
    elif args.command == "lock":
        lock(args)
    else:
        replay(args)


if __name__ == "__main__":
    main(sys.argv[1:])
