"""Model command line"""

import argparse
import sys

from .char import CharError, load
from .lane import AGGRESSOR_SEED, PRBS7_PERIOD, Lane, ModelError, prbs7
from .report import EDGE_TAP, SKEW_STEPS, pda_eyes, report_lines


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def numbers(text, count, name):
    try:
        values = [float(x) for x in text.split(",")]
    except ValueError:
        raise ModelError(f"{name} is not a list of numbers: {text!r}") from None
    if len(values) != count:
        raise ModelError(f"{name} holds {len(values)} values, expected {count}")
    return values


def report(args):
    lane = Lane(load(args.char, spreads=not (args.codes_only or args.spacing_ps is not None)))
    skews = None if args.skew is None else [args.skew]
    spacings = None if args.spacing_ps is None else numbers(args.spacing_ps, 8, "--spacing-ps")
    codes = None if args.code is None else (args.code, args.tap)
    lines, worst, _ = report_lines(lane, args.skew_steps, progress, skews, spacings, args.lock_offset_ps, codes)
    print("\n".join(lines))
    if args.png:
        from .plot import bathtub_png
        bathtub_png(lane, worst, args.png)


def eye(args):
    lane = Lane(load(args.char, spreads=False))
    a = prbs7(PRBS7_PERIOD, AGGRESSOR_SEED)
    shifts = None
    if args.calibrated_trims is not None:
        # each data sampler's threshold off the null it was calibrated to
        shifts = lane.char.trim_offset_mv(args.trims) - lane.char.trim_offset_mv(args.calibrated_trims)
    model_eye, each = lane.eye(args.code, args.tap, args.edge_tap, args.skew, a=a, trims=args.trims,
                               shifts=shifts)
    output, inner = pda_eyes(lane, args.tap, args.skew, args.code)
    print(f"model_eye_mv = {model_eye:.1f}")
    for k, value in enumerate(each):
        print(f"model_eye_d{k}_mv = {value:.1f}")
    if shifts is not None:
        for k, value in enumerate(shifts):
            print(f"model_threshold_shift_d{k}_mv = {value:.2f}")
    print(f"pda_eye_mv = {output:.1f}")
    print(f"pda_eye_input_mv = {inner:.1f}")


def bathtub(args):
    lane = Lane(load(args.char))
    lines, worst, _ = report_lines(lane, args.skew_steps, progress)
    print("\n".join(line for line in lines if line.startswith(("#", "margin_", "pi_code", "dfe_tap",
                                                              "aggressor_skew", "timing_eye"))))
    from .plot import bathtub_png
    bathtub_png(lane, worst, args.png)


def trim_list(text):
    try:
        trims = [int(x) for x in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of integers: {text}") from None
    if len(trims) != 4 or not all(0 <= x < 64 for x in trims):
        raise argparse.ArgumentTypeError(f"four trim codes 0..63 expected: {text}")
    return trims


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model")
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("report", help="codes, margins, eyes and budget terms")
    one.add_argument("char")
    one.add_argument("--skew-steps", type=int, default=SKEW_STEPS)
    one.add_argument("--png")
    one.add_argument("--codes-only", action="store_true",
                     help="take a file without clock mismatch seeds: codes, no margins")
    one.add_argument("--skew", type=float, help="this aggressor phase alone (UI)")
    one.add_argument("--spacing-ps", help="a lane's own eight phase spacings, for its phase error")
    one.add_argument("--lock-offset-ps", type=float, help="a lane's measured lock offset, for its margins")
    one.add_argument("--code", type=int, help="the interpolator code a lane runs (with --tap and --skew)")
    one.add_argument("--tap", type=int, help="the data tap code a lane runs (with --code)")
    two = sub.add_parser("eye", help="model eye at given codes")
    two.add_argument("char")
    two.add_argument("--code", type=int, required=True)
    two.add_argument("--tap", type=int, required=True)
    two.add_argument("--skew", type=float, required=True)
    two.add_argument("--edge-tap", type=int, default=EDGE_TAP)
    two.add_argument("--trims", type=trim_list, help="trim codes of D0..D3, comma-separated (default 32)")
    two.add_argument("--calibrated-trims", type=trim_list,
                     help="the codes D0..D3 were calibrated to, when --trims moved them off their nulls")
    three = sub.add_parser("bathtub", help="bathtub plot at the trained codes")
    three.add_argument("char")
    three.add_argument("--png", required=True)
    three.add_argument("--skew-steps", type=int, default=SKEW_STEPS)
    args = parser.parse_args(argv)
    if getattr(args, "skew_steps", 1) < 1:
        parser.error("--skew-steps must be at least 1")
    if args.command == "report" and args.lock_offset_ps is not None and args.spacing_ps is None:
        parser.error("--lock-offset-ps goes with --spacing-ps (a lane's own figures)")
    if args.command == "report" and (args.code is None) != (args.tap is None):
        parser.error("--code and --tap go together")
    if args.command == "report" and args.code is not None:
        if args.skew is None:
            parser.error("--code and --tap go with --skew (the phase the lane ran)")
        if not 0 <= args.code < 64 or not 0 <= args.tap < 16:
            parser.error("--code is 0..63, --tap 0..15")
    if args.command == "eye":
        if args.calibrated_trims is not None and args.trims is None:
            parser.error("--calibrated-trims goes with --trims")
        if not 0 <= args.code < 64 or not 0 <= args.tap < 16 or not 0 <= args.edge_tap < 16:
            parser.error("--code is 0..63, --tap and --edge-tap 0..15")
    try:
        {"report": report, "eye": eye, "bathtub": bathtub}[args.command](args)
    except (CharError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
