"""Training trace at tt"""

import argparse
import csv
import datetime
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

OUT = os.path.join(ROOT, "build", "bench", "trace")
PNG = os.path.join(ROOT, "doc", "training_trace.png")
CASE = "train_tt"
WINDOW_WORDS = 14         # a loop window on the defaults: update_words and the five-word update
STEPS = (("ST_CAL", 1, "calibration"), ("ST_CDR", 2, "clock recovery lock"), ("ST_TAP", 3, "tap search"),
         ("ST_CENTRE", 4, "centring"), ("ST_PRBS", 5, "settle and PRBS7 lock"))
STATES = ("idle", "cal", "cdr", "tap", "centre", "prbs", "done", "failed")
DONE = 6
SAMPLER_NAMES = ("D0", "E0", "D1", "E1", "D2", "E2", "D3", "E3")
WORD_US = 0.002


def say(text):
    print(text, flush=True)


def run_case(out):
    """The logic bench's tt training alone, into its own folder; the trace's path."""
    os.makedirs(out, exist_ok=True)
    for stale in ("trace_tt.csv", "steps.csv"):
        if os.path.exists(os.path.join(out, stale)):
            os.remove(os.path.join(out, stale))
    library = logic.build_firmware(out)
    outcome = logic.results(logic.run_cocotb(out, library, [CASE]))
    if not outcome.get(CASE, {}).get("passed"):
        raise SystemExit(f"trace: {CASE} failed (see {out}/results.xml)")
    say(f"trace: {CASE} passed, {outcome[CASE]['sim_us']:.2f} us simulated")
    return os.path.join(out, "trace_tt.csv")


def load(path):
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise SystemExit(f"trace: {path} holds no words")
    columns = {}
    for name in rows[0]:
        if name == "state_name":
            continue
        columns[name] = np.array([float(row[name]) for row in rows])
    return columns


def step_spans(trace):
    """(first word, word count) of each training step in the trace."""
    state = trace["state"].astype(int)
    spans = {}
    for name, value, _ in STEPS:
        words = np.flatnonzero(state == value)
        if len(words) == 0:
            raise SystemExit(f"trace: no word in {name}")
        if words[-1] - words[0] + 1 != len(words):
            raise SystemExit(f"trace: {name} is entered more than once")
        spans[name] = (int(words[0]), len(words))
    return spans


def took_words(path):
    """Each step's took register of the case, from the bench's steps.csv."""
    if not os.path.exists(path):
        return None
    with open(path) as f:
        rows = [row for row in csv.DictReader(f) if row["case"] == CASE]
    return [int(row["took_words"]) for row in rows] or None


def provenance():
    """Command, commit and date of this run, for the figure's foot."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown commit", ""
    tree = f"working tree on {commit}" if dirty else f"commit {commit}"
    return f"make trace ({CASE}, lane model of tests/cases/char_tt.json, seed 1), {tree}, {datetime.date.today()}"


def window_balance(trace):
    """Phase detector's early - late summed over consecutive loop-length windows."""
    balance = trace["early"] - trace["late"]
    whole = len(balance) // WINDOW_WORDS * WINDOW_WORDS
    sums = balance[:whole].reshape(-1, WINDOW_WORDS).sum(axis=1)
    starts = trace["time_us"][:whole:WINDOW_WORDS]
    return starts, sums


def plot(trace, spans, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.transforms import blended_transform_factory

    time = trace["time_us"]
    done = np.flatnonzero(trace["state"] == DONE)
    end = time[done[0]] + 0.15 if len(done) else time[-1]
    shown = time <= end
    boundaries = [time[first] for first, _ in spans.values()] + ([time[done[0]]] if len(done) else [])

    figure, axes = plt.subplots(6, 1, figsize=(8, 8), sharex=True,
                                gridspec_kw={"height_ratios": [1.2, 1.2, 0.8, 1.6, 1.0, 0.6]})
    code, votes, taps, trims, states, locks = axes

    # interpolator code
    code.step(time[shown], trace["pi_code"][shown], where="post", color="C0", lw=1)
    code.set_ylabel("interpolator\ncode")
    code.set_ylim(-2, 66)
    code.set_yticks([0, 16, 32, 48, 63])

    # vote balance
    starts, sums = window_balance(trace)
    keep = starts <= end
    votes.step(starts[keep], sums[keep], where="post", color="0.6", lw=0.8,
               label=f"phase detector, {WINDOW_WORDS} words")
    update = (trace["loop_update"] == 1) & shown
    votes.plot(time[update], trace["loop_balance"][update], ".", color="C3", ms=3,
               label="loop window, votes counted")
    votes.axhline(0, color="k", lw=0.5)
    votes.set_ylabel("early − late")
    votes.set_ylim(-170, 240)
    votes.legend(loc="upper left", fontsize=7, frameon=False, ncol=2)

    # tap codes
    taps.step(time[shown], trace["dtap"][shown], where="post", color="C2", lw=1, label="data")
    taps.step(time[shown], trace["etap"][shown], where="post", color="C1", lw=1, ls="--", label="edge")
    taps.set_ylabel("tap code")
    taps.set_ylim(-1, 16)
    taps.legend(loc="upper left", fontsize=7, frameon=False, ncol=2)

    # trims
    for j, name in enumerate(SAMPLER_NAMES):
        trims.step(time[shown], trace[f"trim{j}"][shown], where="post", lw=0.8,
                   ls="-" if name[0] == "D" else "--", label=name)
    trims.set_ylabel("trim code")
    trims.set_ylim(-2, 66)
    trims.set_yticks([0, 16, 32, 48, 63])
    trims.legend(loc="lower left", fontsize=6, frameon=False, ncol=8)

    # sequencer state
    states.step(time[shown], trace["state"][shown], where="post", color="k", lw=1)
    states.set_yticks(range(DONE + 1))
    states.set_yticklabels(STATES[:DONE + 1], fontsize=7)
    states.set_ylim(-0.5, DONE + 0.5)
    states.set_ylabel("state")

    # lock flags
    locks.step(time[shown], trace["cdr_locked"][shown] * 0.8, where="post", color="C0", lw=1.2)
    locks.step(time[shown], 1.2 + trace["prbs_locked"][shown] * 0.8, where="post", color="C3", lw=1.2)
    locks.set_yticks([0.4, 1.6])
    locks.set_yticklabels(["loop", "PRBS7"], fontsize=7)
    locks.set_ylim(-0.2, 2.2)
    locks.set_ylabel("locked")
    locks.set_xlabel("time from reset release (µs)")
    locks.set_xlim(0, end)

    # step boundaries
    for axis in axes:
        for edge in boundaries:
            axis.axvline(edge, color="0.75", lw=0.6, ls=":")
        axis.tick_params(labelsize=7)
        axis.yaxis.label.set_size(8)
    above = blended_transform_factory(code.transData, code.transAxes)
    for (_, value, _), (first, count) in zip(STEPS, spans.values()):
        code.text(time[first] + count * WORD_US / 2, 1.03, STATES[value], transform=above,
                  ha="center", va="bottom", fontsize=7)

    figure.suptitle("sieslice training at tt against the lane model", fontsize=10)
    figure.text(0.01, 0.005, provenance(), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.015, 1, 0.97))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="the tt training traced from the RTL's own signals, and its plot")
    parser.add_argument("--csv", help="plot this trace instead of running the case (e.g. build/bench/logic/trace_tt.csv)")
    parser.add_argument("--png", default=PNG)
    args = parser.parse_args()
    path = args.csv or run_case(OUT)
    trace = load(path)
    spans = step_spans(trace)
    say(f"# trace: {path}, {len(trace['time_us'])} word clocks from reset release")

    # step lengths
    took = took_words(os.path.join(os.path.dirname(os.path.abspath(path)), "steps.csv"))
    for n, ((name, value, label), (first, count)) in enumerate(zip(STEPS, spans.values())):
        say(f"step_{name[3:].lower()}_words = {count}")
        say(f"# {label}: {name} ({value}) from {trace['time_us'][first]:.3f} us, {count} word clocks "
            f"({count * WORD_US:.3f} us)" + ("" if took is None else f"; step[{n}].took = {took[n]}"))
    if took is not None and took != [count for _, count in spans.values()]:
        say("# the trace's step lengths differ from the took registers")
        return 1
    done = np.flatnonzero(trace["state"] == DONE)
    if len(done):
        say(f"done_us = {trace['time_us'][done[0]]:.3f}")

    plot(trace, spans, args.png)
    say(f"trace: {args.png}, {os.path.getsize(args.png) / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
