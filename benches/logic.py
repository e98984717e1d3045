"""Logic bench"""

import argparse
import csv
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

from bench_cpu import cpu_seconds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = os.path.join(ROOT, "tb")
KNOWN_MISSES = os.path.join(ROOT, "tests", "logic_known_misses.txt")
TOP = "sieslice_logic"
# cocotb modules in tb/, run in this order in one simulation
MODULES = ("test_logic", "test_resets", "test_lock", "test_mission")
JOBS = 2
# cases that train the whole sequence from reset and must lock
TRAININGS = ("train_tt", "train_ss", "train_ff", "split_rails_up", "split_rails_down", "tap_pair_offset",
             "recalibration_with_taps")
CAL_CASE = "cal_one_out_of_range"
RESET_TEST = "icarus_reset"


def say(text):
    print(text, flush=True)


def cocotb_cases(paths=None):
    """The test names of the cocotb modules, in order; every module must exist and hold tests."""
    names = []
    for path in paths or [os.path.join(TB, f"{module}.py") for module in MODULES]:
        if not os.path.isfile(path):
            raise SystemExit(f"logic: the cocotb module {path} is missing")
        with open(path) as f:
            text = f.read()
        found = re.findall(r"@cocotb\.test\([^)]*\)\s*\nasync def (\w+)", text)
        if not found:
            raise SystemExit(f"logic: no cocotb tests found in {path}")
        names += found
    duplicated = sorted({name for name in names if names.count(name) > 1})
    if duplicated:
        raise SystemExit(f"logic: cocotb tests named twice: {' '.join(duplicated)}")
    return names


def known_misses(path=KNOWN_MISSES):
    """Test name and reason of each listed miss; the file must exist."""
    if not os.path.isfile(path):
        raise SystemExit(f"logic: {path} is missing")
    misses = {}
    with open(path) as f:
        for number, line in enumerate(f, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            parts = line.split(None, 1)
            if len(parts) < 2:
                raise SystemExit(f"logic: {path}:{number}: a known miss needs a test name and its reason")
            misses[parts[0]] = parts[1]
    return misses


def results(path):
    """Pass or fail and wall time of each test in a cocotb results file."""
    outcome = {}
    tree = ElementTree.parse(path)
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        properties = {p.get("name"): p.get("value") for p in case.iter("property")}
        scale = {"ns": 1e-3, "ps": 1e-6, "us": 1.0}.get(properties.get("sim_time_unit"), float("nan"))
        outcome[case.get("name")] = {"passed": not failed and not skipped,
                                     "seconds": float(case.get("time", "nan")),
                                     "sim_us": float(properties.get("sim_time_duration", "nan")) * scale}
    return outcome


def build_firmware(out):
    library = os.path.join(out, "fw", "libsieslice_fw.so")
    say(f"logic: C training code -> {library}")
    subprocess.run(["make", "-s", "fw", f"FW_LIBRARY={library}"], cwd=ROOT, check=True)
    return library


def run_cocotb(out, library, cases):
    """Build the RTL in Verilator and run the cocotb module; the results file's path."""
    import cocotb_tools.runner as runner_module
    # The runner compiles with up to four make jobs; the bench keeps to two cores.
    runner_module.MAX_PARALLEL_BUILD_JOBS = JOBS
    with open(os.path.join(ROOT, "rtl", "sources.f")) as f:
        sources = [os.path.join(ROOT, line.strip()) for line in f if line.strip()]
    runner = runner_module.get_runner("verilator")
    build = os.path.join(out, "sim_build")
    say(f"logic: Verilator build of {TOP} ({len(sources)} files, {JOBS} jobs)")
    started = time.time()
    runner.build(sources=[os.path.join(ROOT, "rtl", "lint.vlt")] + sources, hdl_toplevel=TOP,
                 build_args=["--timing", "-j", str(JOBS), "-Wno-fatal"], build_dir=build,
                 timescale=("1ps", "1ps"), always=True)
    say(f"logic: built in {time.time() - started:.0f} s; running {len(cases)} cases")
    xml = os.path.join(out, "results.xml")
    if os.path.exists(xml):
        os.remove(xml)
    environment = {"SIESLICE_LOGIC_OUT": out, "SIESLICE_FW_LIBRARY": library}
    # The runner hands the simulator this process's sys.path as PYTHONPATH.
    sys.path[:0] = [TB, ROOT]
    runner.test(test_module=list(MODULES), hdl_toplevel=TOP, build_dir=build, test_dir=out,
                results_xml=xml, extra_env=environment, testcase=cases)
    return xml


def run_reset_test():
    sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
    from reset_check import run
    passed, text = run()
    return passed, text


def main():
    parser = argparse.ArgumentParser(description="RTL training against the lane model, and the reset test")
    parser.add_argument("--cases", nargs="*", help="these cocotb cases alone (default: every case)")
    args = parser.parse_args()
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "bench", "logic"))
    os.makedirs(out, exist_ok=True)
    for stale in ("steps.csv", "trace_tt.csv", "cases"):
        path = os.path.join(out, stale)
        if os.path.isdir(path):
            shutil.rmtree(path)
        elif os.path.exists(path):
            os.remove(path)
    started = time.time()
    cases = args.cases or cocotb_cases()
    misses = known_misses()
    say(f"logic: {len(cases)} cocotb cases and the Icarus reset test; known misses: {sorted(misses) or 'none'}")
    outcome = {}

    # cocotb cases
    crashed = None
    try:
        library = build_firmware(out)
        outcome = results(run_cocotb(out, library, cases))
    except Exception as error:  # a build or simulator that fails leaves every missing case failed
        crashed = f"{type(error).__name__}: {error}"
        say(f"logic: the cocotb run did not complete: {crashed}")
        xml = os.path.join(out, "results.xml")
        if os.path.exists(xml):
            try:
                outcome = results(xml)
            except ElementTree.ParseError:
                outcome = {}
    for name in cases:
        if name not in outcome:
            outcome[name] = {"passed": False, "seconds": float("nan"), "sim_us": float("nan"),
                             "note": "did not run"}

    # reset test
    say("logic: Icarus reset test")
    reset_started = time.time()
    try:
        passed, text = run_reset_test()
    except Exception as error:
        passed, text = False, f"{type(error).__name__}: {error}"
    with open(os.path.join(out, "reset_test.log"), "w") as f:
        f.write(text)
    outcome[RESET_TEST] = {"passed": bool(passed), "seconds": time.time() - reset_started, "sim_us": float("nan")}
    say(f"logic: reset test {'passed' if passed else 'FAILED'} (log in reset_test.log)")

    # case records
    records = {}
    for name in outcome:
        path = os.path.join(out, "cases", f"{name}.json")
        if os.path.exists(path):
            with open(path) as f:
                records[name] = json.load(f)

    # failures outside the known misses
    failures = []
    for name, entry in outcome.items():
        listed = name in misses
        status = "pass" if entry["passed"] else ("known miss" if listed else "FAIL")
        note = entry.get("note", "")
        simulated = "" if entry["sim_us"] != entry["sim_us"] else f", {entry['sim_us']:.2f} us simulated"
        say(f"# case {name}: {status}, {entry['seconds']:.1f} s wall{simulated}"
            + (f" ({note})" if note else "") + (f"; listed: {misses[name]}" if listed else ""))
        if not entry["passed"] and not listed:
            failures.append(name)
        if entry["passed"] and listed:
            say(f"# {name} passes but is on the known-miss list: take it off")
    for name in misses:
        if name not in outcome:
            say(f"# known miss {name} names no case of this bench")

    # case table
    with open(os.path.join(out, "cases.csv"), "w", newline="") as f:
        table = csv.writer(f)
        table.writerow(["case", "corner", "passed", "known_miss", "wall_s", "sim_us", "lock_us", "error",
                        "state", "code", "pi_code", "dtap", "trims", "fail_mask"])
        for name, entry in outcome.items():
            record = records.get(name, {})
            result = record.get("result", record.get("trained", {}))
            table.writerow([name, record.get("corner", ""), int(entry["passed"]), int(name in misses),
                            round(entry["seconds"], 2), round(entry["sim_us"], 3), record.get("lock_us"),
                            result.get("error_name", ""), result.get("state_name", ""), result.get("code_name", ""),
                            result.get("pi_code", ""), result.get("dtap", ""), " ".join(map(str, result.get("trim", []))),
                            result.get("fail_mask", "")])

    # figures
    say("# logic bench: RTL (Verilator) trained by the C code against the lane model of tests/cases/char_*.json")
    say("# lock_us: slowest whole training from reset release to the first status read with the sequencer done and PRBS7 locked (reads about 70 ns apart)")
    locks = {name: records.get(name, {}).get("lock_us") for name in TRAININGS if name in cases}
    for name, value in locks.items():
        if value is not None:
            say(f"lock_us_{name} = {value:.3f}")
    if locks and all(value is not None for value in locks.values()):
        say(f"lock_us = {max(locks.values()):.3f}")
    else:
        say("# lock_us is not printed: a training case did not lock "
            f"({', '.join(n for n, v in locks.items() if v is None) or 'none ran'})")
    for name in TRAININGS:
        record = records.get(name, {})
        result, choice = record.get("result", record.get("trained")), record.get("model_choice")
        if result and choice:
            say(f"# {name}: the RTL trained code {result['pi_code']} and tap {result['dtap']}; the model's "
                f"own search at its worst aggressor phase gives code {choice['pi_code']} and tap {choice['tap']}")
    cal = records.get(CAL_CASE, {})
    reported = int(bool(outcome.get(CAL_CASE, {}).get("passed")) and cal.get("cal_timeout_reported") == 1)
    say(f"cal_timeout_reported = {reported}")
    points = records.get("lock_points", {})
    if points.get("points"):
        say("# lock_points: seeded lock points on and between codes with 1 code sigma of vote jitter; "
            "lock time from the clock recovery step's took, against its time-out")
        say(f"lock_points = {points['points']}")
        say(f"lock_points_locked = {points['locked']}")
        if points.get("worst_words") is not None:
            say(f"lock_worst_words = {points['worst_words']}")
            say(f"lock_worst_us = {points['worst_us']:.3f}")
    mission = records.get("mission_drift", {})
    if mission.get("rate_ps_per_us") is not None:
        say("# mission_drift: after training at ss the sampling phase drifts drift_ps over ramp_us; "
            "followed_ps is the interpolator's move over it, errors the model's and the RTL's over the ramp")
        say(f"mission_drift_ps = {mission['drift_ps']:g}")
        say(f"mission_ramp_us = {mission['ramp_us']:g}")
        say(f"mission_rate_ps_per_us = {mission['rate_ps_per_us']:.3f}")
        say(f"mission_followed_ps = {mission['followed_ps']:.2f}")
        say(f"mission_model_errors = {sum(mission['model_errors_by_chunk'])}")
        say(f"mission_rtl_errors = {mission['rtl_bit_errors']}")
        say(f"mission_lost_locks = {mission['mission_after']['lost_locks']}")
    span = records.get("code_range_in_lock", {}).get("code_range")
    if span is not None:
        say(f"code_range = {span:g}")
    say(f"tests = {len(outcome)}")
    say(f"known_misses = {sum(1 for n in outcome if n in misses and not outcome[n]['passed'])}")
    say(f"failures = {len(failures)}")
    if failures:
        say(f"# failed: {' '.join(failures)}")
    say(f"bench_s = {time.time() - started:.0f}")
    say(f"cpu_s = {cpu_seconds():.1f}")
    if crashed:
        say(f"# the simulation failed: {crashed}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
