"""Training sequencer: steps, time-outs, status codes, step mode"""

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from drivers import reset, word_clock
from pkg_fields import parameters

P = parameters()
STEPS = ("cal", "cdr", "tap", "centre", "prbs")


def pack_steps(values):
    return sum(value << (20 * n) for n, value in enumerate(values))


def unpack_steps(word):
    return [(word >> (20 * n)) & 0xFFFFF for n in range(5)]


class Blocks:
    """The steps' blocks: each finishes `words[step]` word clocks after its run
    goes high (None: never); cal reports `nulled`."""

    def __init__(self, dut, words, nulled=0xFF, no_transitions=False, no_eye=False):
        self.dut, self.words = dut, dict(words)
        self.nulled, self.no_transitions, self.no_eye = nulled, no_transitions, no_eye
        self.count = {step: 0 for step in STEPS}
        cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        runs = {"cal": dut.cal_run, "cdr": dut.cdr_run, "tap": dut.tap_run, "centre": dut.centre_run}
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            state = int(dut.state.value)
            active = {step: int(signal.value) for step, signal in runs.items()}
            active["cdr"] = active["cdr"] and not int(dut.cdr_freeze.value)
            active["prbs"] = int(state == P["ST_PRBS"])
            for step in STEPS:
                self.count[step] = self.count[step] + 1 if active[step] else 0
            await FallingEdge(dut.clk)

            def finished(step):
                limit = self.words.get(step)
                return int(limit is not None and self.count[step] >= limit)

            dut.cal_done.value = finished("cal")
            dut.cal_nulled.value = 0xFF if finished("cal") else self.nulled
            dut.cdr_locked.value = finished("cdr")
            dut.cdr_no_transitions.value = int(self.no_transitions and active["cdr"])
            dut.tap_done.value = finished("tap")
            dut.tap_no_eye.value = int(self.no_eye)
            dut.centre_done.value = finished("centre")
            dut.prbs_settled.value = finished("prbs")


async def start(dut, timeouts=(1000,) * 5, step_mode=0, cal_only=0, hold_code=0):
    word_clock(dut.clk)
    for name in ("start", "step_go", "abort_training", "cal_done", "cal_nulled", "cdr_locked",
                 "cdr_no_transitions", "tap_done", "tap_no_eye", "centre_done", "prbs_settled"):
        getattr(dut, name).value = 0
    dut.step_mode.value = step_mode
    dut.cal_only.value = cal_only
    dut.hold_code.value = hold_code
    dut.timeout.value = pack_steps(timeouts)
    dut.latency_words.value = 4
    await reset([dut.rst_n], dut.clk)


async def pulse(dut, signal):
    await FallingEdge(dut.clk)
    signal.value = 1
    await FallingEdge(dut.clk)
    signal.value = 0


async def settle(dut, limit=10000):
    """Word clocks until the sequencer is no longer busy (bounded)."""
    for n in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if not int(dut.busy.value):
            return n
    raise AssertionError(f"still busy after {limit} word clocks")


def status(dut):
    return {name: int(getattr(dut, name).value)
            for name in ("state", "code", "busy", "done", "waiting", "failed_state", "cal_failed", "fail_mask")}


@cocotb.test()
async def full_training(dut):
    """Every step passes in turn; took counts each step's word clocks."""
    await start(dut)
    words = {"cal": 50, "cdr": 100, "tap": 300, "centre": 80, "prbs": 20}
    Blocks(dut, words)
    await pulse(dut, dut.start)
    total = await settle(dut)
    took = unpack_steps(int(dut.took.value))
    s = status(dut)
    dut._log.info(f"done after {total} word clocks; took {dict(zip(STEPS, took))}; {s}")
    assert s["state"] == P["ST_DONE"] and s["code"] == P["CODE_OK"] and s["done"] == 1
    for step, value in zip(STEPS, took):
        assert words[step] <= value <= words[step] + 2, f"{step} took {value}"
    assert int(dut.tap_valid.value) == 1


@cocotb.test()
async def cal_timeout_sets_mask(dut):
    """Calibration that never finishes: "calibration failed", the samplers that did not null in the mask."""
    await start(dut, timeouts=(200, 1000, 1000, 1000, 1000))
    Blocks(dut, {"cal": None}, nulled=0b11110111)
    await pulse(dut, dut.start)
    total = await settle(dut)
    s = status(dut)
    took = unpack_steps(int(dut.took.value))
    dut._log.info(f"stopped after {total} word clocks: {s}, took {took[0]}")
    assert s["state"] == P["ST_FAILED"] and s["code"] == P["CODE_CAL_FAILED"]
    assert s["failed_state"] == P["ST_CAL"] and s["cal_failed"] == 1
    assert s["fail_mask"] == 0b00001000
    assert took[0] == 200


@cocotb.test()
async def step_timeouts(dut):
    """A step past its time-out stops the sequencer with its status code."""
    cases = [("cdr", P["CODE_TIMEOUT"], P["ST_CDR"]), ("tap", P["CODE_TIMEOUT"], P["ST_TAP"]),
             ("centre", P["CODE_TIMEOUT"], P["ST_CENTRE"]), ("prbs", P["CODE_NO_LOCK"], P["ST_PRBS"])]
    await start(dut, timeouts=(100, 150, 200, 250, 300))
    words = {"cal": 10, "cdr": 10, "tap": 10, "centre": 10, "prbs": 10}
    blocks = Blocks(dut, words)
    for step, code, state in cases:
        blocks.words = dict(words, **{step: None})
        await pulse(dut, dut.start)
        await settle(dut)
        s = status(dut)
        took = unpack_steps(int(dut.took.value))
        index = STEPS.index(step)
        dut._log.info(f"{step} never finishes: code {s['code']}, failed state {s['failed_state']}, took {took[index]}")
        assert s["state"] == P["ST_FAILED"] and s["code"] == code and s["failed_state"] == state
        assert took[index] == (100, 150, 200, 250, 300)[index]


@cocotb.test()
async def no_transitions_and_no_eye(dut):
    """A loop with no transitions and a tap search with no eye end with their own codes."""
    await start(dut)
    blocks = Blocks(dut, {"cal": 10, "cdr": None}, no_transitions=True)
    await pulse(dut, dut.start)
    await settle(dut)
    s = status(dut)
    dut._log.info(f"no transitions: {s}")
    assert s["code"] == P["CODE_NO_TRANSITIONS"] and s["failed_state"] == P["ST_CDR"]
    blocks.no_transitions = False
    blocks.no_eye = True
    blocks.words = {"cal": 10, "cdr": 10, "tap": 30}
    await pulse(dut, dut.start)
    await settle(dut)
    s = status(dut)
    dut._log.info(f"no eye: {s}")
    assert s["code"] == P["CODE_NO_EYE"] and s["failed_state"] == P["ST_TAP"]
    assert int(dut.tap_valid.value) == 0


@cocotb.test()
async def step_mode(dut):
    """In step mode the sequencer waits after each step until step_go."""
    await start(dut, step_mode=1)
    Blocks(dut, {"cal": 10, "cdr": 10, "tap": 10, "centre": 10, "prbs": 10})
    await pulse(dut, dut.start)
    expected = [P["ST_CAL"], P["ST_CDR"], P["ST_TAP"], P["ST_CENTRE"], P["ST_PRBS"]]
    for state in expected:
        for _ in range(200):
            await RisingEdge(dut.clk)
            await ReadOnly()
            if int(dut.waiting.value):
                break
        assert int(dut.waiting.value) == 1 and int(dut.state.value) == state
        for _ in range(50):
            await RisingEdge(dut.clk)
        await ReadOnly()
        assert int(dut.waiting.value) == 1 and int(dut.state.value) == state, "moved on without step_go"
        dut._log.info(f"waiting after state {state}")
        await pulse(dut, dut.step_go)
    await settle(dut)
    assert status(dut)["state"] == P["ST_DONE"]


@cocotb.test()
async def abort_and_cal_only(dut):
    """Abort stops a training with its code; cal_only ends after calibration."""
    await start(dut)
    blocks = Blocks(dut, {"cal": 10, "cdr": 10, "tap": None})
    await pulse(dut, dut.start)
    for _ in range(100):
        await RisingEdge(dut.clk)
    await pulse(dut, dut.abort_training)
    await settle(dut)
    s = status(dut)
    dut._log.info(f"aborted: {s}")
    assert s["state"] == P["ST_FAILED"] and s["code"] == P["CODE_ABORTED"] and s["failed_state"] == P["ST_TAP"]
    blocks.words = {"cal": 10}
    await FallingEdge(dut.clk)
    dut.cal_only.value = 1
    await pulse(dut, dut.start)
    await settle(dut)
    s = status(dut)
    dut._log.info(f"calibration only: {s}")
    assert s["state"] == P["ST_DONE"] and s["code"] == P["CODE_OK"]


class StartCounter:
    """Word clocks with started high, and the run counter's steps, from its start."""

    def __init__(self, dut):
        self.dut, self.started, self.steps = dut, 0, 0
        self.last = int(dut.runs.value)
        cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        last = self.last
        while True:
            # started is a decode of the inputs set at the falling edge
            await FallingEdge(dut.clk)
            await ReadOnly()
            self.started += int(dut.started.value)
            await RisingEdge(dut.clk)
            await ReadOnly()
            runs = int(dut.runs.value)
            self.steps += (runs - last) % 256
            last = runs


@cocotb.test()
async def runs_count_accepted_starts(dut):
    """runs steps once on each accepted start, from 0 after reset; a start while
    busy (running or waiting in step mode) neither steps it nor raises started."""
    await start(dut, step_mode=1)
    assert int(dut.runs.value) == 0 and int(dut.started.value) == 0
    blocks = Blocks(dut, {"cal": 40, "cdr": 10, "tap": 10, "centre": 10, "prbs": 10})
    counter = StartCounter(dut)
    await pulse(dut, dut.start)
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.runs.value) == 1 and int(dut.busy.value) == 1
    # while a step runs, and while it waits for step_go
    await FallingEdge(dut.clk)
    await pulse(dut, dut.start)
    for _ in range(100):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.waiting.value):
            break
    await FallingEdge(dut.clk)
    assert int(dut.waiting.value) == 1
    await pulse(dut, dut.start)
    await RisingEdge(dut.clk)
    await ReadOnly()
    dut._log.info(f"two starts while busy: runs {int(dut.runs.value)}, started pulses {counter.started}, "
                  f"state {int(dut.state.value)}")
    assert int(dut.runs.value) == 1 and counter.started == 1 and counter.steps == 1
    await FallingEdge(dut.clk)
    dut.step_mode.value = 0
    await pulse(dut, dut.step_go)
    await settle(dut)
    # accepted from done, from failed, and a calibration alone
    await pulse(dut, dut.start)
    await settle(dut)
    blocks.words = {"cal": 10, "cdr": None}
    await pulse(dut, dut.start)
    await settle(dut)
    assert int(dut.state.value) == P["ST_FAILED"]
    await FallingEdge(dut.clk)
    dut.cal_only.value = 1
    blocks.words = {"cal": 10}
    await pulse(dut, dut.start)
    await settle(dut)
    for _ in range(4):
        await RisingEdge(dut.clk)
    await ReadOnly()
    dut._log.info(f"after five accepted starts: runs {int(dut.runs.value)}, started pulses {counter.started}, "
                  f"steps {counter.steps}, state {int(dut.state.value)}")
    assert int(dut.runs.value) == 4 and counter.started == 4 and counter.steps == 4
    assert int(dut.state.value) == P["ST_DONE"]


@cocotb.test()
async def tracking_after_training(dut):
    """tracking: in done after a whole training (tap search passed) with the
    loop running and not frozen; not with hold_code, not before the training
    ends, not after a failed tap search."""
    await start(dut)
    blocks = Blocks(dut, {"cal": 10, "cdr": 10, "tap": 10, "centre": 10, "prbs": 10})
    assert int(dut.tracking.value) == 0
    seen_busy = set()

    async def watch():
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            if int(dut.busy.value):
                seen_busy.add(int(dut.tracking.value))

    cocotb.start_soon(watch())
    await pulse(dut, dut.start)
    await settle(dut)
    await RisingEdge(dut.clk)
    await ReadOnly()
    trained = (int(dut.state.value), int(dut.tracking.value), int(dut.cdr_run.value), int(dut.cdr_freeze.value))
    dut._log.info(f"after training: state, tracking, cdr_run, cdr_freeze {trained}; tracking while busy {seen_busy}")
    assert trained == (P["ST_DONE"], 1, 1, 0)
    assert seen_busy == {0}
    await FallingEdge(dut.clk)
    dut.hold_code.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    held = (int(dut.tracking.value), int(dut.cdr_run.value), int(dut.cdr_freeze.value))
    dut._log.info(f"hold_code set: tracking, cdr_run, cdr_freeze {held}")
    assert held == (0, 0, 1)
    await FallingEdge(dut.clk)
    dut.hold_code.value = 0
    blocks.words = {"cal": 10, "cdr": 10, "tap": 10}
    blocks.no_eye = True
    await pulse(dut, dut.start)
    await settle(dut)
    await RisingEdge(dut.clk)
    await ReadOnly()
    dut._log.info(f"no eye: state {int(dut.state.value)}, tracking {int(dut.tracking.value)}")
    assert int(dut.state.value) == P["ST_FAILED"] and int(dut.tracking.value) == 0
