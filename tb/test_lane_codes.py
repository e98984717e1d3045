"""Slice logic trained against the lane's characterisation"""

import json
import math
import os
import re
import sys

import cocotb

TB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, TB)
from firmware import STEP_NAMES  # noqa: E402
from lane_model import LaneModel, LaneModelError, offsets_from_trims, trim_step_mv  # noqa: E402
from test_logic import CASE_LIMIT_US, WORD_US, calibrated_trims, train_model  # noqa: E402

# inputs from the environment
CHAR = "SIESLICE_LANE_CHAR"
SKEW = "SIESLICE_LANE_SKEW"
TRIMS = "SIESLICE_LANE_TRIMS"
RESULT = "SIESLICE_LANE_RESULT"
SEED = "SIESLICE_LANE_SEED"
DEFAULT_SEED = 1

# A figure, not a pass condition: the lane bench judges the lock time itself.
REPORTED_ONLY = ("locked within 10 us of reset release",)


class InputError(ValueError):
    """An input the test cannot run on."""


def parse_trims(text):
    """Eight comma-separated trim codes, 0..63."""
    fields = [field.strip() for field in str(text).split(",")]
    if not all(re.fullmatch(r"[0-9]+", field) for field in fields):
        raise InputError(f"trims must be eight comma-separated integers: {text!r}")
    trims = [int(field) for field in fields]
    try:
        offsets_from_trims(trims)
    except LaneModelError as error:
        raise InputError(str(error)) from None
    return trims


def parse_skew(text):
    if not re.fullmatch(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?", str(text).strip()):
        raise InputError(f"skew must be a number of UI: {text!r}")
    skew = float(text)
    if not math.isfinite(skew):
        raise InputError(f"skew must be finite: {text!r}")
    return skew


def parse_seed(text):
    if not re.fullmatch(r"[0-9]+", str(text).strip()):
        raise InputError(f"seed must be a non-negative integer: {text!r}")
    return int(text)


def inputs(environment=os.environ):
    """Characterisation, skew, bench trims, result path and seed from the environment."""
    missing = [name for name in (CHAR, SKEW, TRIMS, RESULT) if not environment.get(name, "").strip()]
    if missing:
        raise InputError(f"lane_codes: {', '.join(missing)} not set (benches/rtl_codes.py train sets them)")
    char = os.path.abspath(environment[CHAR])
    if not os.path.isfile(char):
        raise InputError(f"lane_codes: {CHAR}: no such file {char}")
    given = {"char": char, "result": os.path.abspath(environment[RESULT]), "seed": DEFAULT_SEED}
    parsers = [(SKEW, "skew_ui", parse_skew), (TRIMS, "bench_trims", parse_trims), (SEED, "seed", parse_seed)]
    for name, key, parse in parsers:
        text = environment.get(name, "").strip()
        if not text:
            continue
        try:
            given[key] = parse(text)
        except InputError as error:
            raise InputError(f"lane_codes: {name}: {error}") from None
    return given


def lane_record(sim, result, given, checks):
    """Codes, calibration against the bench, step times and checks of one training."""
    record = sim.record
    calibrated = calibrated_trims(sim.rows)
    entry = record["result"]
    return {
        # the tap search's centre, where mission mode starts tracking; the
        # code read after training dithers a code either way of it
        "pi_code": result.centre_code, "pi_code_read": result.pi_code, "dtap": result.dtap, "etap": result.etap, "trims": list(result.trim),
        "calibrated_trims": calibrated,
        "bench_trims": given["bench_trims"],
        "calibration_difference": None if calibrated is None
        else [a - b for a, b in zip(calibrated, given["bench_trims"])],
        "lock_us": sim.lock_us(),
        "step_us": {name: round(result.took[n] * WORD_US, 4) for n, name in enumerate(STEP_NAMES)},
        "state": result.state, "state_name": entry["state_name"],
        "code": result.code, "code_name": entry["code_name"],
        "error": result.error, "error_name": entry["error_name"],
        "beyond": result.beyond, "fail_mask": result.fail_mask,
        "checked_bits": record.get("checked_bits"), "model_errors": record.get("model_errors"),
        "rtl_bit_errors": record.get("rtl_bit_errors"),
        "rtl_word_errors": None if sim.counted is None else sim.counted.word_errors,
        "skew_ui": given["skew_ui"], "seed": given["seed"], "char": given["char"],
        "offsets_mv": record["offsets_mv"], "noise_mv": record["noise_mv"],
        "trim_mv_per_code": record["trim_mv_per_code"],
        "bus_errors": sim.bus_errors,
        "checks": {name: bool(passed) for name, passed in checks},
        "reported_only": list(REPORTED_ONLY),
    }


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def lane_codes(dut):
    given = inputs()
    cocotb.log.info(f"lane_codes: {given['char']}, aggressor {given['skew_ui']} UI, bench trims "
                    f"{given['bench_trims']}, seed {given['seed']}")
    step = trim_step_mv(given["char"])
    model = LaneModel(given["char"], given["skew_ui"], seed=given["seed"], trim_mv_per_code=step,
                      offsets_mv=offsets_from_trims(given["bench_trims"], step))

    # training from reset, the checks after it
    sim, result, checks = await train_model(dut, model, "lane_codes", record_steps=False)
    sim.stop()
    checks.append(("calibrated trims seen", calibrated_trims(sim.rows) is not None))

    # result
    record = lane_record(sim, result, given, checks)
    os.makedirs(os.path.dirname(given["result"]), exist_ok=True)
    with open(given["result"], "w") as f:
        json.dump(record, f, indent=1)
    cocotb.log.info(f"lane_codes: pi {record['pi_code']}, tap {record['dtap']}/{record['etap']}, trims "
                    f"{record['trims']}; calibration {record['calibrated_trims']} against the bench's "
                    f"{record['bench_trims']}; result in {given['result']}")
    failed = [name for name, passed in checks if not passed and name not in REPORTED_ONLY]
    for name, passed in checks:
        cocotb.log.info(f"lane_codes: {'pass' if passed else 'FAIL'} {name}"
                        + (" (reported only)" if name in REPORTED_ONLY else ""))
    assert not failed, f"lane_codes: failed {failed}"
