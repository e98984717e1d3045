"""Clock recovery lock over seeded lock points, and calibration stopped early"""

import json
import os
import sys
from collections import deque

import numpy as np

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

TB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, TB)
from apb import Apb  # noqa: E402
from lane_model import (DATA_SEED, LATENCY_WORDS, PRBS7_PERIOD, SAMPLERS, TRIM_MID, WORD_BITS, Codes,  # noqa: E402
                        prbs7, to_rx)
from test_logic import (C, CASE_LIMIT_US, OUT, PCLK_PS, WCLK_PS, WORD_US, clocks_and_reset, code_name,  # noqa: E402
                        corner_model, judge, state_name, train_model)

# registers
CTRL, STATUS = 0x04, 0x08
STEP_TIMEOUT, STEP_TOOK, STEP_STRIDE = 0x40, 0x44, 0x08
START, STEP_MODE, STEP_GO, ABORT, CAL_ONLY = 0x01, 0x02, 0x04, 0x08, 0x40
STEP_CAL, STEP_CDR = 0, 1
WORDS_MASK = 0xFFFFF
POLL_READS = 200             # status reads a step may take: 3000 word clocks

# lock points (J1)
LOCK_SEED = 11
WHOLE_POINTS = 100           # on whole codes
BETWEEN_POINTS = 100         # anywhere between codes
JITTER_CODES = 1.0           # edge sampling jitter, sigma
CODES_A_UI = 32              # 64 interpolator codes span 2 UI
LOCK_MARGIN = 2.0            # codes from the lock point to the loop's mean at lock
LOCK_LIMIT_US = 1000         # simulated time the case may take

# the synthetic lane in calibration: small offsets and noise at vref
CAL_OFFSET_MV = 6.0          # offsets drawn within +-6 mV
CAL_NOISE_MV = 0.5
CAL_TRIM_MV = 2.7            # trim step

# calibration stopped early (J4)
STOP_WORDS = range(1, 41)    # word clocks of calibration before the abort or the time-out
SETTLE_WORDS = 4             # word clocks from leaving calibration to the ports checked
HELD_WORDS = 8               # word clocks the ports are checked for
WATCH_WORDS = 400            # word clocks a calibration is watched for at most


def status_fields(value):
    return {"state": value & 0xF, "code": (value >> 4) & 0xF, "waiting": (value >> 12) & 1,
            "runs": (value >> 20) & 0xFF}


async def poll(apb, finished, reads=POLL_READS):
    """Status reads until finished(fields) holds; None when the reads run out."""
    for _ in range(reads):
        fields = status_fields(await apb.read(STATUS))
        if finished(fields):
            return fields
    return None


def save(record):
    os.makedirs(os.path.join(OUT, "cases"), exist_ok=True)
    with open(os.path.join(OUT, "cases", f"{record['case']}.json"), "w") as f:
        json.dump(record, f, indent=1)


def verdict(name, record, checks):
    record["checks"] = {label: bool(passed) for label, passed in checks}
    save(record)
    failed = [label for label, passed in checks if not passed]
    for label, passed in checks:
        cocotb.log.info(f"{name}: {'pass' if passed else 'FAIL'} {label}")
    assert not failed, f"{name}: failed {failed}"


class EdgeLane:
    """A lane reduced to its data edges, one word a word clock.

    Data are PRBS7. The edge sampler between data bits n and n + 1 samples at
    the interpolator code the slice drove LATENCY_WORDS word clocks earlier,
    plus Gaussian jitter; it decides bit n before an edge and bit n + 1 after
    it. One UI is 32 codes, so the edges lie at the lock point and every 32
    codes from it. In calibration every sampler sees vref and decides on its
    own offset, its trim's shift and noise.
    """

    def __init__(self, seed):
        self.random = np.random.default_rng([seed, 2])
        self.offsets_mv = self.random.uniform(-CAL_OFFSET_MV, CAL_OFFSET_MV, SAMPLERS)
        self.bits = prbs7(PRBS7_PERIOD, DATA_SEED)
        self.sampler = np.arange(WORD_BITS) % 4
        self.first_bit = 0
        self.lock_point = 0.0
        self.pipeline = deque()

    def word(self, codes):
        if not self.pipeline:
            self.pipeline.extend([codes] * LATENCY_WORDS)
        self.pipeline.append(codes)
        applied = self.pipeline.popleft()
        n = self.first_bit + np.arange(WORD_BITS + 1)
        self.first_bit = (self.first_bit + WORD_BITS) % PRBS7_PERIOD
        if applied.cal:
            threshold = self.offsets_mv + CAL_TRIM_MV * (np.asarray(applied.trims, dtype=float) - TRIM_MID)
            noise = self.random.normal(0.0, CAL_NOISE_MV, (2, WORD_BITS))
            data = (noise[0] > threshold[2 * self.sampler]).astype(np.uint8)
            edge = (noise[1] > threshold[2 * self.sampler + 1]).astype(np.uint8)
            return to_rx(data, edge)
        bits = self.bits[n % PRBS7_PERIOD]
        instant = applied.pi_code + self.random.normal(0.0, JITTER_CODES, WORD_BITS)
        from_edge = (instant - self.lock_point + CODES_A_UI / 2) % CODES_A_UI - CODES_A_UI / 2
        edge = np.where(from_edge < 0, bits[:-1], bits[1:])
        return to_rx(bits[:-1], edge)


class EdgeBench:
    """The logic with an EdgeLane on its rx port and an APB requester."""

    def __init__(self, dut, lane):
        self.dut = dut
        self.lane = lane
        self.apb = Apb(dut)
        self.clocks = []
        self.words = 0

    async def start(self):
        dut = self.dut
        self.clocks = await clocks_and_reset(dut)
        cocotb.start_soon(self.drive())
        await ClockCycles(dut.pclk, 4)

    def stop(self):
        for clock in self.clocks:
            clock.stop()
        self.clocks = []

    async def drive(self):
        """A word a word clock, its four rx values on the ck2 cycles after the edge."""
        dut = self.dut
        queue = []
        await RisingEdge(dut.wclk)
        while True:
            await FallingEdge(dut.ck2)
            if not queue:
                codes = Codes(int(dut.pi_code.value), 0, 0,
                              Codes.from_ports(0, 0, 0, dut.trim.value, 0).trims, int(dut.cal.value))
                queue = self.lane.word(codes)
                self.words += 1
            dut.rx.value = queue.pop(0)


# lock at any lock point (J1)
def lock_point_list():
    """Whole codes and points between codes, alternating, from a fixed seed."""
    random = np.random.default_rng(LOCK_SEED)
    whole = random.integers(0, 64, WHOLE_POINTS).astype(float)
    between = (random.integers(0, 64, BETWEEN_POINTS) + random.uniform(0.0, 1.0, BETWEEN_POINTS)) % 64
    points = []
    for n in range(max(WHOLE_POINTS, BETWEEN_POINTS)):
        points += [float(p[n]) for p in (whole, between) if n < len(p)]
    return points


def from_lock_point(code, point):
    return (code - point + CODES_A_UI / 2) % CODES_A_UI - CODES_A_UI / 2


@cocotb.test(timeout_time=LOCK_LIMIT_US, timeout_unit="us")
async def lock_points(dut):
    """200 lock points, on and between codes, one code sigma of edge jitter: each training
    locks inside the clock recovery step's time-out (step mode, aborted after the step)."""
    name = "lock_points"
    lane = EdgeLane(LOCK_SEED)
    bench = EdgeBench(dut, lane)
    await bench.start()
    apb = bench.apb
    started_ps = get_sim_time("ps")
    timeout = await apb.read(STEP_TIMEOUT + STEP_CDR * STEP_STRIDE) & WORDS_MASK
    runs = status_fields(await apb.read(STATUS))["runs"]
    rows = []
    for point in lock_point_list():
        lane.lock_point = point
        runs = (runs + 1) & 0xFF
        await apb.write(CTRL, STEP_MODE | START)
        calibrated = await poll(apb, lambda s: s["runs"] == runs and (s["waiting"] or s["state"] == C["ST_FAILED"]))
        row = {"point": round(point, 4), "calibrated": bool(calibrated and calibrated["state"] == C["ST_CAL"]
                                                             and calibrated["waiting"])}
        if row["calibrated"]:
            await apb.write(CTRL, STEP_MODE | STEP_GO)
            ended = await poll(apb, lambda s: (s["state"] == C["ST_CDR"] and s["waiting"])
                               or s["state"] == C["ST_FAILED"])
            row["locked"] = bool(ended and ended["state"] == C["ST_CDR"])
            row["code"] = None if ended is None else code_name(ended["code"])
            row["words"] = await apb.read(STEP_TOOK + STEP_CDR * STEP_STRIDE) & WORDS_MASK
            row["mean_code"] = int(dut.cdr_mean_code.value)
            row["from_point"] = round(float(from_lock_point(row["mean_code"], point)), 3)
        else:
            row.update(locked=False, code=None, words=None, mean_code=None, from_point=None)
        rows.append(row)
        # abort: the next start follows it through the crossing
        await apb.write(CTRL, STEP_MODE | ABORT)
    await poll(apb, lambda s: s["state"] == C["ST_FAILED"])
    simulated_us = (get_sim_time("ps") - started_ps) * 1e-6
    bench.stop()

    locked = [row for row in rows if row["locked"]]
    words = np.array([row["words"] for row in locked]) if locked else np.zeros(0)
    worst = int(words.max()) if len(words) else None
    p95 = float(np.percentile(words, 95)) if len(words) else None
    for kind, chosen in (("whole", rows[0::2]), ("between", rows[1::2])):
        done = [row["words"] for row in chosen if row["locked"]]
        cocotb.log.info(f"{name}: {kind} codes: {len(done)} of {len(chosen)} locked, "
                        f"slowest {max(done) if done else None} word clocks")
    cocotb.log.info(f"{name}: {len(locked)} of {len(rows)} lock points locked within {timeout} word clocks; "
                    f"worst {worst} word clocks ({worst * WORD_US if worst else float('nan'):.3f} us), "
                    f"95th percentile {'none' if p95 is None else f'{p95:.1f}'} word clocks; {bench.words} words, {simulated_us:.1f} us simulated")
    record = {"case": name, "seed": LOCK_SEED, "jitter_codes": JITTER_CODES, "timeout_words": timeout,
              "locked": len(locked), "points": len(rows), "worst_words": worst,
              "worst_us": None if worst is None else round(worst * WORD_US, 4), "p95_words": None if p95 is None else round(p95, 1),
              "p95_us": None if p95 is None else round(p95 * WORD_US, 4), "words": bench.words,
              "simulated_us": round(simulated_us, 3), "lock_points": rows}
    far = [row["point"] for row in locked if abs(row["from_point"]) > LOCK_MARGIN]
    checks = [("every calibration passed", all(row["calibrated"] for row in rows)),
              (f"every lock point locked within the time-out of {timeout} word clocks",
               len(locked) == len(rows) and all(row["words"] < timeout for row in locked)),
              (f"the loop's mean within {LOCK_MARGIN:g} codes of the lock point at lock", not far)]
    if far:
        cocotb.log.info(f"{name}: mean code far from the lock point at {far}")
    verdict(name, record, checks)


# calibration stopped early (J4)
def held_codes(dut):
    """The trims and taps on the slice ports."""
    codes = Codes.from_ports(dut.pi_code.value, dut.dtap.value, dut.etap.value, dut.trim.value, dut.cal.value)
    return {"trims": list(codes.trims), "dtap": codes.dtap, "etap": codes.etap}


class Landing:
    """The word clocks the sequencer spends in calibration, from its entry to its leaving.

    Word clock 1 begins at the edge that enters ST_CAL; a stop at word clock k
    leaves at the k-th edge after it, with the sequencer's count at k - 1.
    """

    def __init__(self, dut):
        self.dut = dut
        self.words = 0
        self.count = None
        self.left_to = None
        self.ports = []
        self.searched = []        # trims on the ports while their cal flag is set
        self.task = cocotb.start_soon(self.watch())

    async def watch(self):
        dut = self.dut
        for _ in range(WATCH_WORDS):
            await RisingEdge(dut.wclk)
            await ReadOnly()
            state = int(dut.sequencer.state.value)
            if int(dut.cal.value):
                self.searched.append(held_codes(dut)["trims"])
            if self.left_to is None and state == C["ST_CAL"]:
                self.words += 1
                self.count = int(dut.sequencer.count.value)
            elif self.words:
                if self.left_to is None:
                    self.left_to = state
                self.ports.append(held_codes(dut))
                if len(self.ports) >= SETTLE_WORDS + HELD_WORDS:
                    return

    async def finished(self):
        """The ports from SETTLE_WORDS word clocks after the leaving edge on."""
        await self.task
        return self.ports[SETTLE_WORDS:]


def start_toggle(dut):
    """The start pulse's toggle after the crossing's first word-clock flop."""
    return int(dut.registers.toggles_meta.value) >> 3 & 1


async def abort_at(sim, words):
    """A calibration started and aborted so that the abort reaches the sequencer
    after `words` word clocks of calibration.

    Two APB writes lie at least two pclk cycles (ten word clocks) apart, so no
    pclk phase brings an abort into the first ten word clocks. Instead the slice's
    clocks, ck2 and wclk together, stop on the grid `words` word clocks after the
    start's toggle entered the crossing, while the abort is written, and go on
    after it, on the same grid: the slice sees the same word clocks, the abort
    enters the crossing `words` word clocks after the start.
    """
    dut = sim.dut
    before = start_toggle(dut)
    landing = Landing(dut)
    await sim.apb.write(CTRL, CAL_ONLY | START)
    for _ in range(4 * PCLK_PS // WCLK_PS):
        await RisingEdge(dut.wclk)
        await ReadOnly()
        if start_toggle(dut) != before:
            break
    else:
        return landing, None
    for _ in range(words - 1):
        await RisingEdge(dut.wclk)
    stopped = get_sim_time("ps")
    await Timer(WCLK_PS // 20, unit="ps")
    ck2, wclk = sim.clocks[0], sim.clocks[1]
    ck2.stop()
    wclk.stop()
    await sim.apb.write(CTRL, CAL_ONLY | ABORT)
    await RisingEdge(dut.pclk)
    # restarted high, a whole number of word clocks later: ck2 and wclk keep their grid
    paused = get_sim_time("ps") - stopped
    await Timer((paused // WCLK_PS + 1) * WCLK_PS - paused, unit="ps")
    ck2.start()
    wclk.start()
    return landing, int(paused // WCLK_PS + 1)


async def time_out_at(sim, words):
    """A calibration with its step time-out at `words` word clocks."""
    await sim.apb.write(STEP_TIMEOUT + STEP_CAL * STEP_STRIDE, words)
    landing = Landing(sim.dut)
    await sim.apb.write(CTRL, CAL_ONLY | START)
    return landing


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def abort_in_calibration(dut):
    """A calibration on a trained lane stopped at each of its word clocks 1 to 40, by an
    abort and by its step time-out: every trim and the taps stay as before it."""
    name = "abort_in_calibration"
    sim, result, checks = await train_model(dut, corner_model("tt"), name, record_steps=False)
    trained = held_codes(dut)
    sim.record["trained_codes"] = trained
    apb = sim.apb
    cal_timeout = await apb.read(STEP_TIMEOUT + STEP_CAL * STEP_STRIDE) & WORDS_MASK
    await apb.write(CTRL, CAL_ONLY)
    runs = status_fields(await apb.read(STATUS))["runs"]
    rows = {"abort": [], "time_out": []}
    for kind in rows:
        for words in STOP_WORDS:
            before = held_codes(dut)
            runs = (runs + 1) & 0xFF
            paused = None
            if kind == "abort":
                landing, paused = await abort_at(sim, words)
                expected = C["CODE_ABORTED"]
            else:
                landing = await time_out_at(sim, words)
                expected = C["CODE_CAL_FAILED"]
            ports = await landing.finished()
            ended = await poll(apb, lambda s: s["runs"] == runs and s["state"] == C["ST_FAILED"])
            took = await apb.read(STEP_TOOK + STEP_CAL * STEP_STRIDE) & WORDS_MASK
            row = {"asked": words, "landed": landing.words, "count": landing.count,
                   "left_to": None if landing.left_to is None else state_name(landing.left_to),
                   "code": None if ended is None else code_name(ended["code"]), "took": took,
                   "paused_words": paused, "cal_words": len(landing.searched),
                   "search_moved_trims": any(t != before["trims"] for t in landing.searched),
                   "held": all(p == before for p in ports) and len(ports) == HELD_WORDS,
                   "as_trained": all(p == trained for p in ports)}
            if not row["held"]:
                row["before"] = before
                row["after"] = ports[-1] if ports else None
            rows[kind].append(row)
            cocotb.log.info(f"{name}: {kind} asked at word clock {words}, landed at {landing.words} "
                            f"(count {landing.count}), {row['code']}, took {took}; trims and taps "
                            f"{'held' if row['held'] else 'CHANGED: ' + str(row.get('after'))}")
    await apb.write(STEP_TIMEOUT + STEP_CAL * STEP_STRIDE, cal_timeout)
    await apb.write(CTRL, 0)
    sim.stop()

    sim.record["stops"] = rows
    aborts, time_outs = rows["abort"], rows["time_out"]
    landed = sorted({row["landed"] for row in aborts})
    missing = sorted(set(STOP_WORDS) - set(landed))
    checks.append(("every abort landed where asked, the count one less",
                   all(row["landed"] == row["asked"] and row["count"] == row["asked"] - 1 for row in aborts)))
    checks.append((f"aborts landed at every word clock {STOP_WORDS[0]} to {STOP_WORDS[-1]}", not missing))
    checks.append(("every abort reported aborted", all(row["code"] == "aborted" for row in aborts)))
    checks.append(("every time-out at its word clock, reported cal failed",
                   all(row["landed"] == row["asked"] and row["took"] == row["asked"] and row["code"] == "cal_failed"
                       for row in time_outs)))
    checks.append(("the search drove its own trims in every stopped calibration",
                   all(row["search_moved_trims"] for row in aborts + time_outs)))
    checks.append(("trims and taps held after every abort", all(row["held"] for row in aborts)))
    checks.append(("trims and taps held after every time-out", all(row["held"] for row in time_outs)))
    checks.append(("trims and taps as trained at the end", all(row["as_trained"] for row in aborts + time_outs)))
    if missing:
        cocotb.log.info(f"{name}: no abort landed at word clocks {missing}")
    judge(sim, checks)
