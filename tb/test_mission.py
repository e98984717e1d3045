"""Mission mode: the loop tracking a phase drift after training"""

import os
import sys

import numpy as np

import cocotb
from cocotb.triggers import ClockCycles

TB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, TB)
from lane_model import WORD_BITS, errors_at_best_alignment  # noqa: E402
from test_logic import CASE_LIMIT_US, WORD_US, corner_model, judge, train_model  # noqa: E402

STATUS = 0x08
MISSION = 0x88
TRACKING_BIT = 1 << 13
LOST_LOCK_BIT = 1 << 14

# The drift the loop must follow, at least 20 ps over 50 us (J5): 40 ps,
# which a held code does not survive at ss
DRIFT_PS = 40.0
RAMP_WORDS = 25000
CHUNK_WORDS = 500            # model errors counted at each chunk's own alignment
FOLLOW_CODES = 2             # the code's move within two codes of the drift


def chunk_errors(words):
    """Errored bits of each chunk of words against the sent PRBS7, at its own best alignment."""
    counts = []
    for start in range(0, len(words) - CHUNK_WORDS + 1, CHUNK_WORDS):
        counts.append(errors_at_best_alignment(np.concatenate(words[start:start + CHUNK_WORDS])))
    return counts


async def read_mission(sim):
    status = await sim.apb.read(STATUS)
    mission = await sim.apb.read(MISSION)
    offset = (mission >> 8) & 0x3F
    return {"tracking": int(bool(status & TRACKING_BIT)), "lost_lock": int(bool(status & LOST_LOCK_BIT)),
            "runs": (status >> 20) & 0xFF, "lost_locks": mission & 0xFF,
            "offset": offset - 64 if offset >= 32 else offset}


async def train_for_mission(dut, model, name):
    """A training from reset; the slice, its checks, the C code and the mission status, or None when it failed."""
    sim, result, checks = await train_model(dut, model, name, record_steps=False)
    if result.error != 0:
        sim.stop()
        judge(sim, checks)
        return None
    return sim, checks, sim.firmware(), await read_mission(sim)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def mission_drift(dut):
    """Trained at ss, the sampling phase drifts DRIFT_PS over RAMP_WORDS words: no errors, the code follows."""
    model = corner_model("ss")
    trained = await train_for_mission(dut, model, "mission_drift")
    if trained is None:
        return
    sim, checks, fw, before = trained
    checks.append(("tracking after training", before["tracking"] == 1 and before["lost_lock"] == 0))

    # the ramp, the data checked against the sent PRBS7 all along
    cleared = await sim.call(fw.errors, True)
    first = len(sim.rows)
    sim.data = []
    sim.checking = True
    model.drift_ps_per_word = DRIFT_PS / RAMP_WORDS
    await ClockCycles(dut.wclk, RAMP_WORDS)
    model.drift_ps_per_word = 0.0
    sim.checking = False
    counted = await sim.call(fw.errors, False)
    after = await read_mission(sim)

    # the code against the drift
    codes = np.unwrap(np.array([row[1].pi_code for row in sim.rows[first:]]), period=64)
    edge = min(1000, len(codes) // 4)
    start_code, end_code = float(np.mean(codes[:edge])), float(np.mean(codes[-edge:]))
    code_time = model.char.code_time
    start_ps = float(code_time(int(round(start_code))))
    end_ps = float(code_time(int(round(end_code))))
    step_ps = abs(end_ps - start_ps) / max(1, abs(round(end_code) - round(start_code)))
    followed_ps = end_ps - start_ps
    ramp_us = RAMP_WORDS * WORD_US
    errors = chunk_errors(sim.data)

    sim.record.update({
        "drift_ps": DRIFT_PS, "ramp_words": RAMP_WORDS, "ramp_us": ramp_us, "rate_ps_per_us": DRIFT_PS / ramp_us,
        "code_start": start_code, "code_end": end_code, "code_range": [float(codes.min()), float(codes.max())],
        "followed_ps": followed_ps, "code_step_ps": step_ps, "phase_ps_end": model.phase_ps,
        "model_errors_by_chunk": errors, "checked_bits": int(len(sim.data) * WORD_BITS),
        "rtl_bit_errors": counted.bit_errors, "rtl_word_errors": counted.word_errors,
        "mission_before": before, "mission_after": after})
    cocotb.log.info(f"mission_drift: {DRIFT_PS} ps over {ramp_us:.1f} us ({DRIFT_PS / ramp_us:.3f} ps/us); code "
                    f"{start_code:.2f} -> {end_code:.2f} ({followed_ps:+.2f} ps), {sum(errors)} model errors in "
                    f"{len(sim.data) * WORD_BITS} bits, RTL {counted.bit_errors} bits; lost locks {after['lost_locks']}")
    checks.append(("error counters read", cleared.error == 0 and counted.error == 0))
    checks.append(("no model errors over the ramp", len(errors) >= RAMP_WORDS // CHUNK_WORDS - 1 and sum(errors) == 0))
    checks.append(("no RTL errors over the ramp", counted.bit_errors == 0 and counted.word_errors == 0
                   and counted.locked == 1))
    checks.append((f"the code followed the drift within {FOLLOW_CODES} codes",
                   abs(followed_ps + DRIFT_PS) <= FOLLOW_CODES * max(step_ps, 1.0)))
    checks.append(("still tracking, never lost lock", after["tracking"] == 1 and after["lost_locks"] == 0
                   and after["runs"] == before["runs"]))
    checks.append(("the trained offset kept", after["offset"] == before["offset"]))
    sim.stop()
    judge(sim, checks)


# a drift faster than the lock test follows: lost lock shown and counted
FAST_DRIFT_PS = 60.0
FAST_RAMP_WORDS = 1000       # 30 ps/us, about 0.4 codes a loop window
SETTLE_WORDS = 400
AFTER_WORDS = 1000


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def mission_lost_lock(dut):
    """Trained at tt, a 30 ps/us drift for 2 us: lost lock shown and counted, then relocked and error-free."""
    model = corner_model("tt")
    trained = await train_for_mission(dut, model, "mission_lost_lock")
    if trained is None:
        return
    sim, checks, fw, before = trained
    first = len(sim.rows)
    # status read about every 50 word clocks through the ramp and the settling
    async def watch(words):
        end = len(sim.rows) + words
        while len(sim.rows) < end:
            seen.append(await read_mission(sim))
            await ClockCycles(dut.wclk, 50)

    seen = []
    model.drift_ps_per_word = FAST_DRIFT_PS / FAST_RAMP_WORDS
    await watch(FAST_RAMP_WORDS)
    model.drift_ps_per_word = 0.0
    await watch(SETTLE_WORDS)
    during = {"lost_lock_reads": sum(r["lost_lock"] for r in seen), "reads": len(seen),
              "tracking_reads": sum(r["tracking"] for r in seen), "lost_locks": seen[-1]["lost_locks"]}
    cleared = await sim.call(fw.errors, True)
    sim.data = []
    sim.checking = True
    await ClockCycles(dut.wclk, AFTER_WORDS)
    sim.checking = False
    counted = await sim.call(fw.errors, False)
    after = await read_mission(sim)
    codes = np.unwrap(np.array([row[1].pi_code for row in sim.rows[first:]]), period=64)
    errors = chunk_errors(sim.data)
    sim.record.update({
        "drift_ps": FAST_DRIFT_PS, "ramp_us": FAST_RAMP_WORDS * WORD_US,
        "rate_ps_per_us": FAST_DRIFT_PS / (FAST_RAMP_WORDS * WORD_US),
        "code_range": [float(codes.min()), float(codes.max())], "mission_before": before,
        "mission_during": during, "mission_after": after, "model_errors_by_chunk": errors,
        "rtl_bit_errors": counted.bit_errors, "rtl_word_errors": counted.word_errors})
    cocotb.log.info(f"mission_lost_lock: {FAST_DRIFT_PS} ps over {FAST_RAMP_WORDS * WORD_US:.1f} us; through the ramp and settling "
                    f"{during}, after {after}; {sum(errors)} model errors after relock, RTL {counted.bit_errors}")
    checks.append(("tracking and locked before", before["tracking"] == 1 and before["lost_lock"] == 0
                   and before["lost_locks"] == 0))
    checks.append(("lost lock shown during the ramp", during["lost_lock_reads"] > 0
                   and during["tracking_reads"] == during["reads"]))
    checks.append(("losses counted", during["lost_locks"] >= 1))
    checks.append(("flag and count cleared with the error counters, no loss after the ramp",
                   after["lost_lock"] == 0 and after["lost_locks"] == 0 and after["tracking"] == 1))
    checks.append(("no errors after relock", cleared.error == 0 and counted.error == 0 and sum(errors) == 0
                   and counted.bit_errors == 0 and counted.word_errors == 0))
    sim.stop()
    judge(sim, checks)
