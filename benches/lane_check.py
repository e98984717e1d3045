"""Lane waveforms to figures: PRBS7 errors, summer eye, phase and tap estimate"""

import argparse
import os
import sys

import numpy as np

PRBS7_PERIOD = 127
# rx_retime's bit map: the even outputs carry the data bits, oldest first
SERIAL_MAP = "0,2,4,6,8,10,12,14"


def prbs7(count, seed):
    """PRBS7 (x^7 + x^6 + 1), the same generator as the bench's stimulus."""
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=int)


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
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def rising(t, v, level):
    """Times where v rises through level, linearly interpolated."""
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def sample(t, v, times):
    return np.interp(times, t, v)


def best_offset(received, stride, sent):
    """Offset d (mod 127) and polarity that best match received[k] to sent[stride*k + d]."""
    k = np.arange(len(received))
    best = None
    for d in range(PRBS7_PERIOD):
        expected = sent[(stride * k + d) % PRBS7_PERIOD]
        for polarity in (0, 1):
            wrong = int(np.sum((received ^ polarity) != expected))
            if best is None or wrong < best[0]:
                best = (wrong, d, polarity)
    return best


def fixed_word(outputs, order, sent):
    """Errors of the outputs in a fixed bit order, at the best base offset."""
    words = outputs.shape[1]
    k = np.arange(words)
    best = None
    for r in range(PRBS7_PERIOD):
        total = 0
        for p, m in enumerate(order):
            total += int(np.sum(outputs[m] != sent[(8 * k + r + p) % PRBS7_PERIOD]))
        if best is None or total < best[0]:
            best = (total, r, list(order))
    return best


def assign_word(outputs, sent):
    """Eight outputs carrying the eight bits of one word, and their errors.

    For every base offset r (mod 127), output m at word position p is compared
    with sent[8k + r + p]; the assignment of distinct outputs to the eight
    positions with the fewest mismatches is found, and the best base kept.
    Returns (errors, r, outputs in bit order).
    """
    from scipy.optimize import linear_sum_assignment

    words = outputs.shape[1]
    k = np.arange(words)
    best = None
    for r in range(PRBS7_PERIOD):
        cost = np.empty((outputs.shape[0], 8), dtype=int)
        for p in range(8):
            expected = sent[(8 * k + r + p) % PRBS7_PERIOD]
            cost[:, p] = np.sum(outputs != expected, axis=1)
        rows, cols = linear_sum_assignment(cost)
        total = int(cost[rows, cols].sum())
        if best is None or total < best[0]:
            order = [int(m) for m, _ in sorted(zip(rows, cols), key=lambda x: x[1])]
            best = (total, r, order)
    return best


def check(args):
    t, nets = load(args.run)
    vdd = args.vdd
    sent = prbs7(PRBS7_PERIOD, 0x7F)
    word = 8 * args.ui

    # sixteen outputs sampled mid-word, after each ck2 rising edge
    edges = rising(t, nets["ck2"], vdd / 2)
    first = args.start if args.outputs_from is None else args.outputs_from
    edges = edges[(edges >= first) & (edges + word <= t[-1])]
    if len(edges) < args.min_words:
        raise SystemExit(f"lane_check: fewer than {args.min_words} words in the window")
    outputs = []
    for m in range(16):
        values = sample(t, nets[f"o{m}"], edges + word / 2)
        outputs.append((values > vdd / 2).astype(int))
    if args.map == "any":
        errors, base, chosen = assign_word(np.array(outputs), sent)
    else:
        order = [int(m) for m in args.map.split(",")]
        errors, base, chosen = fixed_word(np.array(outputs), order, sent)
    bits_checked = 8 * len(edges)
    print(f"errors = {errors}")
    print(f"bits_checked = {bits_checked}")
    print("data_outputs = " + ",".join(f"o{m}" for m in chosen))
    print(f"latency_bits = {base}")

    # summer eye at the regeneration instant, and the pad level there
    eyes = []
    pad_one, pad_zero = [], []
    probes = [n for n in nets if n.startswith("xslice.xs")]
    samplers = sorted({p.split(".")[1] for p in probes}, key=lambda name: int(name[2:]))
    for name in samplers:
        j = int(name[2:])
        clock = rising(t, nets[f"p{j}"], vdd / 2)
        clock = clock[(clock >= args.start) & (clock + 50e-12 < t[-1])]
        # the regeneration instant: the regeneration pair's own clock where it
        # is written, else a fixed delay after the sampling clock
        ckd = f"xslice.{name}.xregen.ckd"
        if ckd in nets:
            fired = rising(t, nets[ckd], vdd / 2)
            at = np.array([fired[fired > c][0] for c in clock if np.any(fired > c)])
            clock = clock[:len(at)]
        else:
            at = clock + args.regen
        pair = [p for p in probes if p.split(".")[1] == name and p.split(".")[-1] in ("op", "on", "x")]
        if len(pair) == 2:
            ends = sorted(pair)  # ...on before ...op
            value = sample(t, nets[ends[1]], at) - sample(t, nets[ends[0]], at)
        else:
            value = sample(t, nets[pair[0]], at)
        wrong, d, polarity = best_offset((value > 0).astype(int), 4, sent)
        # the line's bit, and the summer output signed so that a one is positive
        bits = sent[(4 * np.arange(len(value)) + d) % PRBS7_PERIOD]
        signed = value if polarity == 0 else -value
        if bits.min() == bits.max():
            raise SystemExit(f"lane_check: sampler {j} saw one level only")
        eyes.append(signed[bits == 1].min() - signed[bits == 0].max())
        pad = sample(t, nets["pad"], clock)
        pad_one.append(pad[bits == 1].mean())
        pad_zero.append(pad[bits == 0].mean())
    if eyes:
        print(f"eye_mv = {1000 * min(eyes):.2f}")
        print("eye_each_mv = " + ",".join(f"{1000 * e:.1f}" for e in eyes))
        mid = (np.mean(pad_one) + np.mean(pad_zero)) / 2
        print(f"pad_mid_mv = {1000 * mid:.2f}")
        print(f"pad_mid_vs_vref_mv = {1000 * (mid - 0.75 * vdd):.2f}")
    if args.png:
        plot_eye(t, nets, args, samplers)


def plot_eye(t, nets, args, samplers):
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
    for name in samplers:
        j = int(name[2:])
        probes = sorted(p for p in nets if p.startswith(f"xslice.{name}.") and p[-3:] in (".op", ".on"))
        if len(probes) != 2:
            continue
        diff = nets[probes[1]] - nets[probes[0]]
        clk = rising(t, nets[f"p{j}"], args.vdd / 2)
        clk = clk[clk >= args.start]
        for edge in clk[:-1]:
            window = (t >= edge - 10e-12) & (t <= edge + 120e-12)
            axes[1].plot(1e12 * (t[window] - edge), 1e3 * diff[window], lw=0.4, color="tab:red")
    axes[1].axvline(1e12 * args.regen, color="gray", lw=0.5)
    axes[1].set_xlabel("time from the sampling clock (ps)")
    axes[1].set_ylabel("summer op - on (mV)")
    axes[1].set_title("summer output, data samplers")
    fig.tight_layout()
    fig.savefig(args.png)


def estimate(args):
    """First interpolator step and DFE tap from one run's pad and clocks.

    The data samplers run on p0, p2, p4 and p6.  The pad's crossings of its
    mean level, taken after the previous sampling instant and averaged round
    the UI, give the step that puts the samples half a UI from the crossings.
    The pad sampled at the shifted instants and fitted to its own decisions
    gives the main cursor and the post-cursors.
    """
    t, nets = load(args.run)
    ui = args.ui
    samples = np.sort(np.concatenate([rising(t, nets[f"p{j}"], args.vdd / 2) for j in (0, 2, 4, 6)]))
    samples = samples[samples >= args.start] + args.aperture
    pad = nets["pad"]
    keep = t >= args.start
    level = pad[keep].mean()
    above = pad >= level
    idx = np.nonzero((above[:-1] != above[1:]) & keep[:-1])[0]
    crossings = t[idx] + (level - pad[idx]) / (pad[idx + 1] - pad[idx]) * (t[idx + 1] - t[idx])
    crossings = crossings[(crossings > samples[0]) & (crossings < samples[-1])]
    if len(samples) < 16 or len(crossings) < 8:
        raise SystemExit("lane_check: too few samples or crossings to estimate the phase")
    before = samples[np.searchsorted(samples, crossings) - 1]
    angle = 2 * np.pi * (crossings - before) / ui
    mean = np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)
    lag = mean / (2 * np.pi) * ui
    step = lag - ui / 2
    codes = int(round(step / (args.ps_per_code * 1e-12)))

    # cursors at the shifted instants, labelled by their own decisions
    value = sample(t, pad, samples + step)
    bit = np.where(value > level, 1.0, -1.0)
    rows = np.column_stack([np.ones(len(bit) - 2), bit[2:], bit[1:-1], bit[:-2]])
    fit, *_ = np.linalg.lstsq(rows, value[2:], rcond=None)
    h0, h1, h2 = 1000 * fit[1], 1000 * fit[2], 1000 * fit[3]
    tap = int(min(15, max(0, round(h1 / args.tap_mv_per_code))))
    print(f"crossing_lag_ps = {1e12 * lag:.2f}")
    print(f"phase_step_ps = {1e12 * step:.2f}")
    print(f"phase_shift_codes = {codes}")
    print(f"h0_mv = {h0:.2f}")
    print(f"h1_mv = {h1:.2f}")
    print(f"h2_mv = {h2:.2f}")
    print(f"tap_code = {tap}")


def main(argv):
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("check")
    one.add_argument("run")
    one.add_argument("--ui", type=float, required=True)
    one.add_argument("--from", dest="start", type=float, required=True)
    one.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0")))
    one.add_argument("--regen", type=float, default=0.0)
    one.add_argument("--min-words", type=int, default=3)
    one.add_argument("--outputs-from", type=float,
                     help="first ck2 edge whose word is checked (default: --from)")
    one.add_argument("--png")
    one.add_argument("--map", default=SERIAL_MAP,
                     help="data outputs in bit order, or 'any' to fit the assignment")
    four = sub.add_parser("estimate")
    four.add_argument("run")
    four.add_argument("--ui", type=float, required=True)
    four.add_argument("--from", dest="start", type=float, required=True)
    four.add_argument("--ps-per-code", type=float, required=True)
    four.add_argument("--tap-mv-per-code", type=float, required=True)
    four.add_argument("--aperture", type=float, default=0.0,
                      help="the summer's sampling instant after its clock's mid-swing crossing (s)")
    four.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0")))
    args = parser.parse_args(argv)
    if args.vdd <= 0:
        raise SystemExit("lane_check: no supply voltage (SIGNOFF_VDD or --vdd)")
    commands = {"check": check, "estimate": estimate}
    commands[args.command](args)


if __name__ == "__main__":
    main(sys.argv[1:])
