"""Clock path over mismatch seeds"""

import argparse
import sys

import numpy as np

from blocks import BlocksError, duties, edge_offsets, load, phase_times, spacings


def seed_figures(run, vdd, ui):
    """Duty of both converters (last period), the eight spacings and the
    four edge offsets of one seed run, the mean of its last whole cycles."""
    period = 4 * ui
    period8 = 2 * ui
    t, col = load(run)
    rows = phase_times(t, col, vdd, t[-1] - 1.99 * period)
    spacing = spacings(rows, period)
    offsets = edge_offsets(rows)
    start = t[-1] - 3.2 * period8
    both = [duties(t, col[net], vdd / 2, start) for net in ("xclk.ci", "xclk.cq")]
    if min(len(values) for values in both) < 2:
        raise BlocksError(f"{run}: fewer than two converter periods")
    duty = [float(values[-1]) for values in both]
    settling = max(abs(values[-1] - values[-2]) for values in both)
    return duty, settling, spacing, offsets


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--gbps", type=float, required=True)
    parser.add_argument("--run", action="append", default=[], help="SEED=FOLDER")
    args = parser.parse_args(argv)
    if not args.run:
        raise SystemExit("seeds: no runs")
    ui = 1e-9 / args.gbps
    duty_all, spacing_all, offset_all = [], [], []
    settling_all = 0.0
    try:
        for item in args.run:
            seed, run = item.split("=", 1)
            duty, settling, spacing, offsets = seed_figures(run, args.vdd, ui)
            print(f"seed{seed}_duty_i_pct = {duty[0] * 100:.3f}")
            print(f"seed{seed}_duty_q_pct = {duty[1] * 100:.3f}")
            print(f"seed{seed}_spacing_ps = " + " ".join(f"{v * 1e12:.2f}" for v in spacing))
            print(f"seed{seed}_edge_offset_ps = " + " ".join(f"{v * 1e12:+.2f}" for v in offsets))
            duty_all += duty
            spacing_all.append(spacing)
            offset_all.append(offsets)
            settling_all = max(settling_all, settling)
    except (BlocksError, ValueError) as error:
        raise SystemExit(f"seeds: {error}")
    spacing_all = np.array(spacing_all)
    if len(args.run) > 1 and np.max(np.ptp(spacing_all, axis=0)) < 1e-15:
        raise SystemExit("seeds: every seed gives the same spacings: the seeds draw no mismatch")
    print(f"seed_duty_min_pct = {min(duty_all) * 100:.4f}")
    print(f"seed_duty_max_pct = {max(duty_all) * 100:.4f}")
    print(f"seed_duty_settling_pct = {settling_all * 100:.4f}")
    print(f"seed_spacing_min_ps = {np.min(spacing_all) * 1e12:.4f}")
    print(f"seed_spacing_max_ps = {np.max(spacing_all) * 1e12:.4f}")
    print(f"seed_edge_offset_max_ps = {np.max(np.abs(offset_all)) * 1e12:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
