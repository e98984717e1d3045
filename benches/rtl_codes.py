"""RTL codes for the lane bench"""

import argparse
import hashlib
import json
import math
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = os.path.join(ROOT, "tb")
sys.path[:0] = [p for p in (TB, ROOT) if p not in sys.path]
from model.char import PI_CODES, TAP_CODES, TRIM_CODES, CharError, load  # noqa: E402
from test_lane_codes import (CHAR, RESULT, SEED, SKEW, TRIMS, InputError, parse_seed,  # noqa: E402
                             parse_skew, parse_trims)
from test_logic import CHECK_WORDS, C  # noqa: E402
from firmware import ERRORS, STEP_NAMES  # noqa: E402
from lane_model import DATA_SAMPLERS, SAMPLERS, WORD_BITS  # noqa: E402

TOP = "sieslice_logic"
MODULE = "test_lane_codes"
CASE = "lane_codes"
JOBS = 2
STAMP = "build.json"
LIBRARY = os.path.join("fw", "libsieslice_fw.so")
SIM_BUILD = "sim_build"
LOG_TAIL = 30


class RtlCodesError(RuntimeError):
    """A build, training or result the lane bench cannot use."""


def say(text):
    print(text, flush=True)


def rtl_sources():
    with open(os.path.join(ROOT, "rtl", "sources.f")) as f:
        return [os.path.join(ROOT, line.strip()) for line in f if line.strip()]


def sources_digest():
    """SHA-256 over the RTL, its lint file and the C training code with its header."""
    paths = [os.path.join(ROOT, "rtl", "sources.f"), os.path.join(ROOT, "rtl", "lint.vlt")] + rtl_sources()
    paths += [os.path.join(ROOT, "fw", name) for name in ("sieslice_fw.c", "sieslice_fw.h", "sieslice_codes.h")]
    paths.append(os.path.join(ROOT, "regmap", "generated", "sieslice_regs.h"))
    digest = hashlib.sha256()
    for path in paths:
        digest.update(os.path.relpath(path, ROOT).encode())
        with open(path, "rb") as f:
            digest.update(hashlib.sha256(f.read()).digest())
    return digest.hexdigest()


def log_tail(path, lines=LOG_TAIL):
    if not os.path.isfile(path):
        return f"(no log at {path})"
    with open(path, errors="replace") as f:
        return "".join(f.readlines()[-lines:])


# build
def build(out):
    os.makedirs(out, exist_ok=True)
    stamp = os.path.join(out, STAMP)
    if os.path.exists(stamp):
        os.remove(stamp)
    started = time.time()
    digest = sources_digest()

    # C training code
    library = os.path.join(out, LIBRARY)
    say(f"rtl_codes: C training code -> {library}")
    run = subprocess.run(["make", "-s", "fw", f"FW_LIBRARY={library}"], cwd=ROOT)
    if run.returncode != 0 or not os.path.isfile(library):
        raise RtlCodesError(f"make fw failed (exit {run.returncode})")

    # RTL on Verilator
    import cocotb_tools.runner as runner_module
    # The runner compiles with up to four make jobs; keep to two cores.
    runner_module.MAX_PARALLEL_BUILD_JOBS = JOBS
    sources = rtl_sources()
    build_dir = os.path.join(out, SIM_BUILD)
    log = os.path.join(out, "build.log")
    say(f"rtl_codes: Verilator build of {TOP} ({len(sources)} files, {JOBS} jobs), log in {log}")
    runner = runner_module.get_runner("verilator")
    try:
        runner.build(sources=[os.path.join(ROOT, "rtl", "lint.vlt")] + sources, hdl_toplevel=TOP,
                     build_args=["--timing", "-j", str(JOBS), "-Wno-fatal"], build_dir=build_dir,
                     timescale=("1ps", "1ps"), always=True, log_file=log)
    except (Exception, SystemExit) as error:
        raise RtlCodesError(f"the Verilator build failed ({error}); the end of {log}:\n{log_tail(log)}") from None
    simulator = os.path.join(build_dir, TOP)
    if not os.access(simulator, os.X_OK):
        raise RtlCodesError(f"the Verilator build left no {simulator}; the end of {log}:\n{log_tail(log)}")
    with open(stamp, "w") as f:
        json.dump({"top": TOP, "library": library, "simulator": simulator, "sources_sha256": digest}, f, indent=1)
    seconds = time.time() - started
    say(f"rtl_codes: built in {seconds:.0f} s into {out}")
    say(f"build_s = {seconds:.1f}")


def built(out):
    """The library and build folder of a finished build of the present sources."""
    stamp = os.path.join(out, STAMP)
    if not os.path.isfile(stamp):
        raise RtlCodesError(f"no build in {out} ({STAMP} missing): run `rtl_codes.py build --out {out}` first")
    try:
        with open(stamp) as f:
            record = json.load(f)
        library, simulator, digest = record["library"], record["simulator"], record["sources_sha256"]
    except (ValueError, KeyError, TypeError) as error:
        raise RtlCodesError(f"{stamp} is unreadable ({error}): run build again") from None
    for path in (library, simulator):
        if not os.path.isfile(path):
            raise RtlCodesError(f"the build in {out} lacks {path}: run build again")
    if digest != sources_digest():
        raise RtlCodesError(f"the build in {out} is of other sources than rtl/ and fw/ hold now: run build again")
    return library, os.path.dirname(simulator)


# training
def given_inputs(args):
    """The command line's inputs, checked before the simulator starts."""
    try:
        trims = parse_trims(args.trims)
        skew = parse_skew(args.skew)
        seed = parse_seed(args.seed)
    except InputError as error:
        raise RtlCodesError(str(error)) from None
    char = os.path.abspath(args.char)
    try:
        load(char, spreads=False)
    except CharError as error:
        raise RtlCodesError(f"characterisation: {error}") from None
    return {"char": char, "skew_ui": skew, "bench_trims": trims, "seed": seed,
            "result": os.path.abspath(args.result)}


def run_paths(result):
    """Results file and simulator log beside the result JSON."""
    stem = os.path.splitext(result)[0]
    return stem + ".results.xml", stem + ".log"


def train(out, given):
    library, build_dir = built(out)
    result = given["result"]
    xml, log = run_paths(result)
    for stale in (result, xml):
        if os.path.exists(stale):
            os.remove(stale)
    os.makedirs(os.path.dirname(result), exist_ok=True)
    environment = {CHAR: given["char"], SKEW: repr(given["skew_ui"]),
                   TRIMS: ",".join(str(t) for t in given["bench_trims"]), RESULT: result,
                   SEED: str(given["seed"]), "SIESLICE_FW_LIBRARY": library, "SIESLICE_LOGIC_OUT": out,
                   "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
    say(f"rtl_codes: training {TOP} against the lane model of {given['char']}, aggressor {given['skew_ui']} UI, "
        f"bench trims {environment[TRIMS]}, seed {given['seed']}; log in {log}")
    import cocotb_tools.runner as runner_module
    runner = runner_module.get_runner("verilator")
    # The runner checks results itself and exits under pytest; this reads them instead.
    pytest_test = os.environ.pop("PYTEST_CURRENT_TEST", None)
    crashed = None
    started = time.time()
    try:
        runner.test(test_module=MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=build_dir,
                    test_dir=os.path.dirname(result), results_xml=xml, extra_env=environment, testcase=CASE,
                    seed=given["seed"], log_file=log)
    except (Exception, SystemExit) as error:
        crashed = f"the simulator did not finish ({type(error).__name__}: {error})"
    finally:
        if pytest_test is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_test
    seconds = time.time() - started
    say(f"rtl_codes: simulation took {seconds:.0f} s")
    try:
        record = read_result(result, xml, given)
    except RtlCodesError as error:
        reason = f"{crashed}; {error}" if crashed else str(error)
        raise RtlCodesError(f"{reason}; the end of {log}:\n{log_tail(log)}") from None
    if crashed:
        raise RtlCodesError(f"{crashed}; the end of {log}:\n{log_tail(log)}")
    return record, seconds


# the result
def _reject_constant(name):
    raise ValueError(f"{name} is not a number")


def _integer(record, key, low, high):
    value = record.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or not low <= value <= high:
        raise RtlCodesError(f"result: {key} = {value!r} is not an integer in {low}..{high}")
    return value


def _codes(record, key, count, low, high):
    values = record.get(key)
    if (not isinstance(values, list) or len(values) != count
            or not all(isinstance(v, int) and not isinstance(v, bool) and low <= v <= high for v in values)):
        raise RtlCodesError(f"result: {key} = {values!r} is not {count} integers in {low}..{high}")
    return values


def _number(record, key, positive=True):
    value = record.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
            or (positive and not value > 0):
        raise RtlCodesError(f"result: {key} = {value!r} is not a {'positive ' if positive else ''}number")
    return float(value)


def case_outcome(xml):
    """Whether the case passed in a cocotb results file, and its failure message."""
    if not os.path.isfile(xml):
        raise RtlCodesError(f"no results file {xml}")
    try:
        tree = ElementTree.parse(xml)
    except ElementTree.ParseError as error:
        raise RtlCodesError(f"results file {xml} is unreadable: {error}") from None
    cases = [case for case in tree.iter("testcase") if case.get("name") == CASE]
    if len(cases) != 1:
        raise RtlCodesError(f"results file {xml} has {len(cases)} {CASE} cases, not one")
    problems = [case for tag in ("failure", "error", "skipped") for case in cases[0].findall(tag)]
    if problems:
        return False, "; ".join(p.get("message") or p.tag for p in problems)
    return True, ""


def read_result(result, xml, given):
    """The test's verdict from the results file and its codes from the JSON, each checked."""
    passed, message = case_outcome(xml)
    record = None
    if os.path.isfile(result):
        try:
            with open(result) as f:
                record = json.load(f, parse_constant=_reject_constant)
        except (ValueError, UnicodeDecodeError) as error:
            raise RtlCodesError(f"result {result} is unreadable: {error}") from None
        if not isinstance(record, dict):
            raise RtlCodesError(f"result {result} is not a JSON object")
    if not passed:
        if record is None:
            raise RtlCodesError(f"{CASE} failed and wrote no result: {message}")
        failed = [name for name, ok in record.get("checks", {}).items() if not ok]
        raise RtlCodesError(f"{CASE} failed ({message}): state {record.get('state_name')}, "
                            f"code {record.get('code_name')}, "
                            f"error {record.get('error_name')}, fail mask {record.get('fail_mask')}; "
                            f"failed checks {failed}")
    if record is None:
        raise RtlCodesError(f"no result {result}")

    # codes
    _integer(record, "pi_code", 0, PI_CODES - 1)
    _integer(record, "dtap", 0, TAP_CODES - 1)
    _integer(record, "etap", 0, TAP_CODES - 1)
    _codes(record, "trims", SAMPLERS, 0, TRIM_CODES - 1)
    calibrated = _codes(record, "calibrated_trims", SAMPLERS, 0, TRIM_CODES - 1)
    bench = _codes(record, "bench_trims", SAMPLERS, 0, TRIM_CODES - 1)
    if bench != given["bench_trims"]:
        raise RtlCodesError(f"result: bench_trims {bench} are not the given {given['bench_trims']}")
    difference = [a - b for a, b in zip(calibrated, bench)]
    if record.get("calibration_difference") != difference:
        raise RtlCodesError(f"result: calibration_difference {record.get('calibration_difference')!r} "
                            f"is not calibrated_trims minus bench_trims {difference}")

    # training
    _number(record, "lock_us")
    steps = record.get("step_us")
    if not isinstance(steps, dict):
        raise RtlCodesError(f"result: step_us = {steps!r} is not a table of step times")
    for name in STEP_NAMES:
        _number(steps, name)
    if _integer(record, "state", 0, 15) != C["ST_DONE"]:
        raise RtlCodesError(f"result: state {record.get('state_name')} is not done")
    if _integer(record, "error", 0, len(ERRORS) - 1) != 0:
        raise RtlCodesError(f"result: error {record.get('error_name')}")
    _integer(record, "code", 0, 255)
    _integer(record, "beyond", 0, (1 << DATA_SAMPLERS) - 1)
    _integer(record, "fail_mask", 0, (1 << SAMPLERS) - 1)

    # after training
    _integer(record, "checked_bits", CHECK_WORDS * WORD_BITS, 1 << 31)
    for key in ("model_errors", "rtl_bit_errors", "rtl_word_errors"):
        if _integer(record, key, 0, 1 << 31) != 0:
            raise RtlCodesError(f"result: {key} = {record[key]} after training")

    _number(record, "trim_mv_per_code")

    # inputs
    if _number(record, "skew_ui", positive=False) != given["skew_ui"] or record.get("seed") != given["seed"] \
            or record.get("char") != given["char"]:
        raise RtlCodesError(f"result: skew {record.get('skew_ui')}, seed {record.get('seed')} or "
                            f"characterisation {record.get('char')} are not the given ones")
    return record


def figure_lines(record, seconds):
    """The lane bench's name = value lines, with comments saying where each comes from."""
    def joined(values):
        return ",".join(str(v) for v in values)

    difference = record["calibration_difference"]
    lines = [
        f"# rtl_codes: RTL ({TOP} on Verilator) trained from reset by the C code (sieslice_train) against the "
        f"lane model of {record['char']}, its sampler offsets nulled at the bench's trims, noise seed {record['seed']}",
        "# pi_code: the tap search's centre (tap_result.centre_code), where mission mode starts tracking; "
        "dtap, etap, rtl_trims: the RTL's registers after training, as the C code read them; "
        "trims in phase order D0 E0 D1 E1 D2 E2 D3 E3",
        f"pi_code = {record['pi_code']}",
        f"dtap = {record['dtap']}",
        f"etap = {record['etap']}",
        f"rtl_trims = {joined(record['trims'])}",
        "# rtl_cal_trims: the trims on the slice ports in the first word after the RTL's offset calibration",
        f"rtl_cal_trims = {joined(record['calibrated_trims'])}",
        "# bench_trims: the lane's own transistor calibration, as given",
        f"bench_trims = {joined(record['bench_trims'])}",
        "# cal_difference: rtl_cal_trims minus bench_trims, each sampler; cal_difference_max: the largest magnitude",
        f"cal_difference = {joined(difference)}",
        f"cal_difference_max = {max(abs(d) for d in difference)}",
        "# lock_us: reset release to the first status read with the sequencer done and PRBS7 locked; "
        "step times: the sequencer's word counts at 2 ns",
        f"lock_us = {record['lock_us']:.3f}",
    ]
    lines += [f"{name}_us = {record['step_us'][name]:.3f}" for name in STEP_NAMES]
    lines += [
        f"# state {record['state_name']}, status code {record['code_name']}, error {record['error_name']}",
        f"state = {record['state']}",
        f"status_code = {record['code']}",
        f"error = {record['error']}",
        f"beyond_mask = {record['beyond']}",
        f"fail_mask = {record['fail_mask']}",
        f"# after training: {CHECK_WORDS} words, the model's decisions against the sent PRBS7 and the RTL's "
        "own error counter",
        f"checked_bits = {record['checked_bits']}",
        f"model_errors = {record['model_errors']}",
        f"rtl_bit_errors = {record['rtl_bit_errors']}",
        f"rtl_word_errors = {record['rtl_word_errors']}",
        "# trim_mv_per_code: the lane model's trim step, from the characterisation's thresholds at its trims",
        f"trim_mv_per_code = {record['trim_mv_per_code']:.4f}",
        f"skew_ui = {record['skew_ui']:g}",
        f"seed = {record['seed']}",
        f"train_s = {seconds:.1f}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="The RTL's training codes against the lane's characterisation")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="C training code and Verilator model into a folder")
    build_command.add_argument("--out", required=True, help="build folder")
    train_command = commands.add_parser("train", help="train the RTL against the lane model of a char.json")
    train_command.add_argument("--out", required=True, help="build folder of an earlier build")
    train_command.add_argument("--char", required=True, help="characterisation (char.json)")
    train_command.add_argument("--skew", required=True, help="the model's worst aggressor phase, UI")
    train_command.add_argument("--trims", required=True, help="the bench's eight trims, D0 E0 D1 E1 D2 E2 D3 E3")
    train_command.add_argument("--result", required=True, help="result JSON to write")
    train_command.add_argument("--seed", default="1", help="noise seed (default 1)")
    args = parser.parse_args(argv)
    out = os.path.abspath(args.out)
    try:
        if args.command == "build":
            build(out)
        else:
            record, seconds = train(out, given_inputs(args))
            for line in figure_lines(record, seconds):
                say(line)
    except RtlCodesError as error:
        print(f"rtl_codes: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
