"""RTL codes for the lane bench: trims, inputs and the result reader"""

import copy
import json
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import rtl_codes  # noqa: E402
import test_lane_codes as lane_codes  # noqa: E402
from lane_model import Codes, LaneModel, LaneModelError, offsets_from_trims, trim_step_mv  # noqa: E402

PYTHON = os.path.join(ROOT, ".venv", "bin", "python")
SCRIPT = os.path.join(ROOT, "benches", "rtl_codes.py")
CHAR_TT = os.path.join(ROOT, "tests", "cases", "char_tt.json")
TRIMS = [31, 30, 33, 29, 35, 32, 28, 34]
TRIMS_TEXT = "31,30,33,29,35,32,28,34"
# what the trims null at 2.7 mV a code: -(trim - 32) * 2.7
OFFSETS_MV = [2.7, 5.4, -2.7, 8.1, -8.1, 0.0, 10.8, -5.4]


# sampler offsets from the bench's trims
def test_offsets_known_answer():
    assert np.allclose(offsets_from_trims(TRIMS), OFFSETS_MV, rtol=0, atol=1e-12)
    assert np.allclose(offsets_from_trims(TRIMS, trim_mv_per_code=3.0), [3, 6, -3, 9, -9, 0, 12, -6],
                       rtol=0, atol=1e-12)
    assert np.array_equal(offsets_from_trims([32] * 8), np.zeros(8))
    assert np.allclose(offsets_from_trims([0, 63] * 4), [86.4, -83.7] * 4, rtol=0, atol=1e-12)
    assert np.allclose(offsets_from_trims(np.array(TRIMS)), OFFSETS_MV, rtol=0, atol=1e-12)


def test_thresholds_at_the_trims_are_zero():
    print("char_tt: thresholds at the bench's trims with the offsets they null, then one code up")
    model = LaneModel(CHAR_TT, 0.0, offsets_mv=offsets_from_trims(TRIMS, 2.7), trim_mv_per_code=2.7)
    at = Codes(0, 0, 0, tuple(TRIMS), 0)
    assert np.allclose(model.thresholds_mv(at, taps=False), 0.0, rtol=0, atol=1e-12)
    assert np.allclose(model.thresholds_mv(at), 0.0, rtol=0, atol=1e-12)
    up = Codes(0, 0, 0, tuple(t + 1 for t in TRIMS), 0)
    assert np.allclose(model.thresholds_mv(up, taps=False), 2.7, rtol=0, atol=1e-12)


def test_trim_step_from_the_characterisation():
    print("char_tt's summer thresholds at trims 16, 32, 48 (-50.623, 1.09, 41.297 mV): 2.873 mV a code; "
          "without them the sampler deck's 2.7")
    step = trim_step_mv(CHAR_TT)
    assert step == pytest.approx((41.297 + 50.623) / 32, abs=2e-3)
    assert LaneModel(CHAR_TT, 0.0).trim_mv_per_code == pytest.approx(step)
    with open(CHAR_TT) as f:
        data = json.load(f)
    data["summer"]["previous"]["trims"] = [32]
    for key in ("offset_mv", "out_mv", "out_one_mv", "out_zero_mv"):
        data["summer"]["previous"][key] = data["summer"]["previous"][key][1:2]
    assert trim_step_mv(data) == 2.7
    model = LaneModel(CHAR_TT, 0.0, offsets_mv=offsets_from_trims(TRIMS, step))
    assert np.allclose(model.thresholds_mv(Codes(0, 0, 0, tuple(TRIMS), 0), taps=False), 0.0, atol=1e-9)


@pytest.mark.parametrize("trims", [
    TRIMS[:7], TRIMS + [32], [64] + TRIMS[1:], [-1] + TRIMS[1:], [31.0] + TRIMS[1:], [31.5] + TRIMS[1:],
    [True] + TRIMS[1:], ["31"] + TRIMS[1:], [None] + TRIMS[1:], TRIMS_TEXT, None, 32, [], [TRIMS],
], ids=["seven", "nine", "64", "-1", "float", "half", "bool", "text", "none", "string", "missing", "scalar",
        "empty", "nested"])
def test_garbled_trims_refused(trims):
    with pytest.raises(LaneModelError):
        offsets_from_trims(trims)


def test_trim_step_must_be_positive():
    for step in (0.0, -2.7, float("nan")):
        with pytest.raises(LaneModelError):
            offsets_from_trims(TRIMS, trim_mv_per_code=step)


# inputs of the cocotb test
@pytest.mark.parametrize("text", ["31,30,33,29,35,32,28", "31,30,33,29,35,32,28,34,32", "31,30,33,29,35,32,28,x",
                                  "31,30,33,29,35,32,28,64", "31,30,33,29,35,32,28,-1", "31,30,33,29,35,32,28,3.5",
                                  "31;30;33;29;35;32;28;34", "31,,33,29,35,32,28,34", "3_1,30,33,29,35,32,28,34",
                                  ""])
def test_garbled_trim_text_refused(text):
    with pytest.raises(lane_codes.InputError):
        lane_codes.parse_trims(text)


def environment(tmp_path, **changes):
    values = {lane_codes.CHAR: CHAR_TT, lane_codes.SKEW: "0.125", lane_codes.TRIMS: TRIMS_TEXT,
              lane_codes.RESULT: str(tmp_path / "result.json")}
    values.update(changes)
    return {k: v for k, v in values.items() if v is not None}


def test_inputs_from_the_environment(tmp_path):
    given = lane_codes.inputs(environment(tmp_path))
    assert given == {"char": CHAR_TT, "skew_ui": 0.125, "bench_trims": TRIMS,
                     "result": str(tmp_path / "result.json"), "seed": 1}
    assert lane_codes.inputs(environment(tmp_path, **{lane_codes.SEED: "7"}))["seed"] == 7
    assert lane_codes.inputs(environment(tmp_path, **{lane_codes.SKEW: "-0.25"}))["skew_ui"] == -0.25


@pytest.mark.parametrize("name, value", [
    ("SIESLICE_LANE_CHAR", None), ("SIESLICE_LANE_SKEW", None), ("SIESLICE_LANE_TRIMS", None),
    ("SIESLICE_LANE_RESULT", None), ("SIESLICE_LANE_CHAR", "/nonexistent/char.json"), ("SIESLICE_LANE_SKEW", "x"),
    ("SIESLICE_LANE_SKEW", "nan"), ("SIESLICE_LANE_SKEW", "inf"), ("SIESLICE_LANE_SKEW", "1e999"),
    ("SIESLICE_LANE_SKEW", " "), ("SIESLICE_LANE_TRIMS", "31,30"), ("SIESLICE_LANE_SEED", "-1"),
    ("SIESLICE_LANE_SEED", "1.5"), ("SIESLICE_LANE_SEED", "one"),
])
def test_missing_or_garbled_input_refused(tmp_path, name, value):
    with pytest.raises(lane_codes.InputError, match=name):
        lane_codes.inputs(environment(tmp_path, **{name: value}))


# the command line without a build
def run_script(*args):
    return subprocess.run([PYTHON, SCRIPT, *args], capture_output=True, text=True, cwd=ROOT)


def key_lines(text):
    return [line for line in text.splitlines() if not line.startswith("#") and " = " in line]


def test_train_without_a_build_fails(tmp_path):
    run = run_script("train", "--out", str(tmp_path / "empty"), "--char", CHAR_TT, "--skew", "0",
                     "--trims", TRIMS_TEXT, "--result", str(tmp_path / "result.json"))
    print(run.stderr)
    assert run.returncode != 0
    assert "no build" in run.stderr
    assert not key_lines(run.stdout)
    assert not (tmp_path / "result.json").exists()


@pytest.mark.parametrize("change", [("--trims", "31,30"), ("--trims", "31,30,33,29,35,32,28,99"), ("--skew", "x"),
                                    ("--seed", "-3"), ("--char", "/nonexistent/char.json")])
def test_train_refuses_bad_arguments(tmp_path, change):
    args = {"--out": str(tmp_path), "--char": CHAR_TT, "--skew": "0", "--trims": TRIMS_TEXT,
            "--result": str(tmp_path / "result.json")}
    args[change[0]] = change[1]
    run = run_script("train", *[item for pair in args.items() for item in pair])
    print(run.stderr)
    assert run.returncode != 0 and run.stderr.strip()
    assert not key_lines(run.stdout)


def test_stale_or_partial_build_refused(tmp_path):
    library, simulator = tmp_path / "fw" / "lib.so", tmp_path / "sim_build" / "sieslice_logic"
    for path in (library, simulator):
        path.parent.mkdir(parents=True)
        path.write_text("")
    stamp = {"top": "sieslice_logic", "library": str(library), "simulator": str(simulator),
             "sources_sha256": rtl_codes.sources_digest()}
    (tmp_path / rtl_codes.STAMP).write_text(json.dumps(stamp))
    assert rtl_codes.built(str(tmp_path)) == (str(library), str(simulator.parent))
    (tmp_path / rtl_codes.STAMP).write_text(json.dumps(dict(stamp, sources_sha256="0" * 64)))
    with pytest.raises(rtl_codes.RtlCodesError, match="other sources"):
        rtl_codes.built(str(tmp_path))
    (tmp_path / rtl_codes.STAMP).write_text(json.dumps(stamp))
    simulator.unlink()
    with pytest.raises(rtl_codes.RtlCodesError, match="lacks"):
        rtl_codes.built(str(tmp_path))
    (tmp_path / rtl_codes.STAMP).write_text(json.dumps(stamp)[:40])
    with pytest.raises(rtl_codes.RtlCodesError, match="unreadable"):
        rtl_codes.built(str(tmp_path))


# the result reader
PASSED_XML = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="test_lane_codes" tests="1">
<testcase classname="test_lane_codes" name="lane_codes" time="1.5"><properties>
<property name="sim_time_unit" value="ns" /><property name="sim_time_duration" value="4250.0" /></properties>
</testcase></testsuite></testsuites>
"""
FAILED_XML = PASSED_XML.replace("</properties>\n</testcase>",
                                "</properties>\n<failure message=\"lane_codes: failed ['trained to done']\" /></testcase>")

RECORD = {
    "pi_code": 59, "dtap": 9, "etap": 0, "trims": [31, 29, 31, 29, 31, 31, 31, 34],
    "calibrated_trims": [31, 29, 33, 29, 35, 31, 28, 34], "bench_trims": TRIMS,
    "calibration_difference": [0, -1, 0, 0, 0, -1, 0, 0], "lock_us": 2.67737,
    "step_us": {"cal": 0.172, "cdr": 0.194, "tap": 1.642, "centre": 0.318, "prbs": 0.044},
    "state": 6, "state_name": "done", "code": 0, "code_name": "ok", "error": 0, "error_name": "ok",
    "beyond": 15, "fail_mask": 0, "checked_bits": 19840, "model_errors": 0, "rtl_bit_errors": 0,
    "rtl_word_errors": 0, "skew_ui": 0.0, "seed": 1, "char": CHAR_TT, "trim_mv_per_code": 1.9032,
    "checks": {"trained to done": True},
}
GIVEN = {"char": CHAR_TT, "skew_ui": 0.0, "bench_trims": TRIMS, "seed": 1}


def write_result(tmp_path, record=RECORD, xml=PASSED_XML):
    result, results_xml = tmp_path / "rtl_codes.json", tmp_path / "rtl_codes.results.xml"
    if record is not None:
        result.write_text(record if isinstance(record, str) else json.dumps(record))
    if xml is not None:
        results_xml.write_text(xml)
    return str(result), str(results_xml)


def test_result_known_answer(tmp_path):
    assert rtl_codes.run_paths(str(tmp_path / "rtl_codes.json")) == (str(tmp_path / "rtl_codes.results.xml"),
                                                                     str(tmp_path / "rtl_codes.log"))
    record = rtl_codes.read_result(*write_result(tmp_path), GIVEN)
    lines = rtl_codes.figure_lines(record, 4.2)
    print("\n".join(lines))
    figures = dict(line.split(" = ") for line in key_lines("\n".join(lines)))
    assert all(line.startswith("#") or " = " in line for line in lines)
    assert figures["pi_code"] == "59" and figures["dtap"] == "9" and figures["etap"] == "0"
    assert figures["rtl_trims"] == "31,29,31,29,31,31,31,34"
    assert figures["rtl_cal_trims"] == "31,29,33,29,35,31,28,34"
    assert figures["bench_trims"] == TRIMS_TEXT
    assert figures["cal_difference"] == "0,-1,0,0,0,-1,0,0" and figures["cal_difference_max"] == "1"
    assert figures["lock_us"] == "2.677" and figures["tap_us"] == "1.642"
    assert figures["state"] == "6" and figures["error"] == "0" and figures["beyond_mask"] == "15"
    assert figures["checked_bits"] == "19840" and figures["rtl_word_errors"] == "0"
    for value in figures.values():
        for number in value.split(","):
            float(number)


def changed(key, value):
    record = copy.deepcopy(RECORD)
    if isinstance(key, tuple):
        record[key[0]][key[1]] = value
    elif value is None:
        del record[key]
    else:
        record[key] = value
    return record


@pytest.mark.parametrize("record, xml, message", [
    (None, PASSED_XML, "no result"),
    (json.dumps(RECORD)[:100], PASSED_XML, "unreadable"),
    (json.dumps(RECORD).replace("2.67737", "NaN"), PASSED_XML, "unreadable"),
    ("[1, 2]", PASSED_XML, "not a JSON object"),
    (RECORD, None, "no results file"),
    (RECORD, PASSED_XML[:150], "unreadable"),
    (RECORD, PASSED_XML.replace('name="lane_codes"', 'name="train_tt"'), "0 lane_codes cases"),
    (RECORD, FAILED_XML, "trained to done"),
    (None, FAILED_XML, "wrote no result"),
    (changed("pi_code", 64), PASSED_XML, "pi_code"),
    (changed("pi_code", -1), PASSED_XML, "pi_code"),
    (changed("pi_code", 28.0), PASSED_XML, "pi_code"),
    (changed("dtap", 16), PASSED_XML, "dtap"),
    (changed("etap", None), PASSED_XML, "etap"),
    (changed("trims", [31, 29, 31, 29, 31, 31, 31, 64]), PASSED_XML, "trims"),
    (changed("trims", [31, 29, 31, 29, 31, 31, 31]), PASSED_XML, "trims"),
    (changed("calibrated_trims", None), PASSED_XML, "calibrated_trims"),
    (changed("trim_mv_per_code", None), PASSED_XML, "trim_mv_per_code"),
    (changed("bench_trims", [32] * 8), PASSED_XML, "bench_trims"),
    (changed("calibration_difference", [0] * 8), PASSED_XML, "calibration_difference"),
    (changed("lock_us", None), PASSED_XML, "lock_us"),
    (changed(("step_us", "cdr"), 0), PASSED_XML, "cdr"),
    (changed("state", 7), PASSED_XML, "not done"),
    (changed("error", 1), PASSED_XML, "error"),
    (changed("checked_bits", 100), PASSED_XML, "checked_bits"),
    (changed("model_errors", 1), PASSED_XML, "model_errors"),
    (changed("rtl_word_errors", None), PASSED_XML, "rtl_word_errors"),
    (changed("seed", 2), PASSED_XML, "seed"),
], ids=["no-json", "short-json", "nan-json", "list-json", "no-xml", "short-xml", "other-case", "failed",
        "failed-no-json", "pi-64", "pi-negative", "pi-float", "dtap-16", "no-etap", "trim-64", "seven-trims", "no-calibration",
        "no-trim-step", "other-bench-trims", "wrong-difference", "no-lock", "cdr-zero", "state", "error", "few-bits", "model-errors",
        "no-word-errors", "other-seed"])
def test_result_refused(tmp_path, record, xml, message):
    with pytest.raises(rtl_codes.RtlCodesError, match=message):
        rtl_codes.read_result(*write_result(tmp_path, record, xml), GIVEN)


# end to end: SIESLICE_RTL_CODES_OUT=DIR builds into DIR and trains there
E2E_OUT = os.environ.get("SIESLICE_RTL_CODES_OUT")


@pytest.mark.skipif(not E2E_OUT, reason="builds the RTL on Verilator; SIESLICE_RTL_CODES_OUT=DIR runs it there")
def test_build_and_train():
    out = os.path.abspath(E2E_OUT)
    build = run_script("build", "--out", out)
    print(build.stdout, build.stderr)
    assert build.returncode == 0
    from lane_model import worst_skew
    skew, _, _ = worst_skew(CHAR_TT)
    outputs = []
    for _ in range(2):
        run = run_script("train", "--out", out, "--char", CHAR_TT, f"--skew={skew!r}", "--trims", TRIMS_TEXT,
                         "--result", os.path.join(out, "e2e", "rtl_codes.json"))
        print(run.stdout, run.stderr)
        assert run.returncode == 0
        outputs.append([line for line in key_lines(run.stdout) if not line.startswith("train_s")])
    figures = dict(line.split(" = ") for line in outputs[0])
    assert outputs[0] == outputs[1]
    assert int(figures["cal_difference_max"]) <= 1
    assert figures["state"] == "6" and figures["error"] == "0"
    assert figures["model_errors"] == figures["rtl_bit_errors"] == figures["rtl_word_errors"] == "0"
    assert figures["bench_trims"] == TRIMS_TEXT
