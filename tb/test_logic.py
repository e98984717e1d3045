"""Slice logic trained against the lane model"""

import csv
import json
import os
import sys

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.task import bridge, resume
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer, with_timeout
from cocotb.utils import get_sim_time

TB = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, TB)
from apb import Apb, ApbError  # noqa: E402
from firmware import ERRORS, LIBRARY, STEP_NAMES, Firmware, header_constants  # noqa: E402
from lane_model import (DATA_SAMPLERS, SAMPLERS, TRIM_MV_PER_CODE, Codes, LaneModel,  # noqa: E402
                        errors_at_best_alignment, word_votes, worst_skew)
from model.cdr import Trainer, tap_search  # noqa: E402

ROOT = os.path.dirname(TB)
CASES = os.path.join(ROOT, "tests", "cases")
OUT = os.environ.get("SIESLICE_LOGIC_OUT", os.path.join(ROOT, "build", "logic"))
LIBRARY_PATH = os.environ.get("SIESLICE_FW_LIBRARY", LIBRARY)

# clocks: 2 GHz retimer, 500 MHz word, 100 MHz APB
CK2_PS = 500
WCLK_PS = 2000
PCLK_PS = 10000
WORD_US = WCLK_PS * 1e-6

# firmware bounds: a poll is a status read and a word clock counter read, about 70 ns on APB
POLL_LIMIT = 4000
STALL_LIMIT = 8
CASE_LIMIT_US = 400

# checks
CHECK_WORDS = 500            # words after training checked against the sent PRBS7
RANGE_WORDS = 2000           # words the loop is held in lock for its code range
RANGE_LIMIT = 3              # codes peak to peak (F7)
CENTRE_LIMIT_MV = 2 * TRIM_MV_PER_CODE
SPLIT_MV = 17.5              # rails 5 % apart each way (G5)
TAP_PAIR_MV = [12.0, 0.0, -12.0, 0.0, 8.0, 0.0, -8.0, 0.0]   # D0 E0 D1 E1 ... at tap code 15 (H3)
OUT_OF_RANGE_MV = 120.0      # beyond the trim's 86 mV

C = header_constants()
STATUS, CTRL = 0x08, 0x04
LOCKED_BIT = 1 << 10
DONE_BIT = 1 << 9
START_BIT = 1


def state_name(value):
    names = {v: k[3:].lower() for k, v in C.items() if k.startswith("ST_")}
    return names.get(value, str(value))


def code_name(value):
    names = {v: k[5:].lower() for k, v in C.items() if k.startswith("CODE_")}
    return names.get(value, str(value))


# the model's worst aggressor phase at each corner, found once a simulation,
# and the tap each corner's training chose
_worst = {}
_trained_tap = {}


def corner_model(corner, **parameters):
    path = os.path.join(CASES, f"char_{corner}.json")
    if corner not in _worst:
        cocotb.log.info(f"{corner}: sweeping the aggressor phase for the model's worst")
        _worst[corner] = worst_skew(path)
        skew, tap, code = _worst[corner]
        cocotb.log.info(f"{corner}: worst aggressor phase {skew:.3f} UI (model: tap {tap}, code {code})")
    parameters.setdefault("seed", {"tt": 1, "ss": 2, "ff": 3}[corner])
    model = LaneModel(path, _worst[corner][0], **parameters)
    model.model_choice = {"tap": _worst[corner][1], "pi_code": _worst[corner][2]}
    return model


async def clocks_and_reset(dut, pclk_ps=PCLK_PS):
    """The three clocks started, both resets held, then released together; the clocks."""
    dut.rx.value = 0
    dut.rst_n.value = 0
    dut.presetn.value = 0
    clocks = [Clock(dut.ck2, CK2_PS, unit="ps", impl="gpi"),
              Clock(dut.wclk, WCLK_PS, unit="ps", impl="gpi"),
              Clock(dut.pclk, pclk_ps, unit="ps", impl="gpi")]
    for clock in clocks:
        clock.start()
    # Release the resets off every clock edge, as an asynchronous input would be.
    await Timer(5 * pclk_ps + 2630, unit="ps")
    dut.rst_n.value = 1
    dut.presetn.value = 1
    return clocks


class Slice:
    """The logic with the lane model on its slice ports and the C code on its APB port."""

    def __init__(self, dut, model, name, trace=False, pclk_ps=PCLK_PS, poll_limit=POLL_LIMIT,
                 stall_limit=STALL_LIMIT):
        self.dut = dut
        self.model = model
        self.name = name
        self.pclk_ps = pclk_ps
        self.poll_limit = poll_limit
        self.stall_limit = stall_limit
        self.apb = Apb(dut)
        self.rows = []            # one a word: time, codes, votes
        self.data = []            # (word time, data bits) once checking
        self.checking = False
        self.trace = [] if trace else None   # one a word: the RTL's own signals
        self.bus_errors = []
        self.clocks = []
        self.reset_release_ps = None
        self.lock_ps = None
        self.start_ps = None
        self.counted = None       # the RTL's error counters after training
        self.record = {"case": name, "corner": model.char.corner, "seed": model.seed,
                       "skew_ui": model.skew_ui, "offsets_mv": [round(x, 3) for x in model.offsets_mv],
                       "split_mv": model.split_mv, "tap_pair_mv": list(model.tap_pair_mv),
                       "stuck": model.stuck, "noise_mv": model.noise_mv,
                       "trim_mv_per_code": model.trim_mv_per_code,
                       "model_choice": getattr(model, "model_choice", None)}

    # clocks, reset and the lane
    async def start(self):
        dut = self.dut
        self.clocks = await clocks_and_reset(dut, self.pclk_ps)
        self.reset_release_ps = get_sim_time("ps")
        cocotb.start_soon(self.drive())
        if self.trace is not None:
            cocotb.start_soon(self.record_trace())
        await ClockCycles(dut.pclk, 4)

    def stop_word_clock(self):
        for clock in self.clocks[:2]:
            clock.stop()
        self.clocks = self.clocks[2:]

    def stop(self):
        for clock in self.clocks:
            clock.stop()
        self.clocks = []

    async def drive(self):
        """A new word of the model a word clock, on the ck2 cycles after the wclk edge.

        The codes are read half a ck2 period after the word clock edge that
        registered them, so the model's own two word clocks are the whole delay
        from the logic's outputs to rx.
        """
        dut = self.dut
        queue = []
        await RisingEdge(dut.wclk)
        while True:
            await FallingEdge(dut.ck2)
            if not queue:
                codes = Codes.from_ports(dut.pi_code.value, dut.dtap.value, dut.etap.value,
                                         dut.trim.value, dut.cal.value)
                values, data, edge = self.model.word_rx(codes)
                queue = list(values)
                early, late = word_votes(data, edge)
                self.rows.append((get_sim_time("ps"), codes, early, late))
                if self.checking:
                    self.data.append(data)
            dut.rx.value = queue.pop(0)

    async def record_trace(self):
        """The logic's codes, votes, state and lock flags a word clock.

        Read on the falling edge, half a word clock after the rising edge that
        registered them, and timed at that rising edge.
        """
        dut = self.dut
        while True:
            await FallingEdge(dut.wclk)
            edge_ps = get_sim_time("ps") - WCLK_PS // 2
            self.trace.append((edge_ps, int(dut.state.value), int(dut.code.value), int(dut.waiting.value),
                               Codes.from_ports(dut.pi_code.value, dut.dtap.value, dut.etap.value,
                                                dut.trim.value, dut.cal.value),
                               int(dut.early.value), int(dut.late.value), int(dut.loop.age.value),
                               dut.balance.value.to_signed(), int(dut.votes.value),
                               int(dut.cdr_locked.value), int(dut.prbs_locked.value)))

    # register access from the C code's thread
    async def _read(self, address):
        value = await self.apb.read(address)
        if address == STATUS:
            now = get_sim_time("ps")
            # The checker runs in every step: training has locked when the sequencer is done.
            if value & LOCKED_BIT and value & DONE_BIT and self.lock_ps is None:
                self.lock_ps = now
        return value

    async def _write(self, address, value):
        if address == CTRL and value & START_BIT and self.start_ps is None:
            self.start_ps = get_sim_time("ps")
        await self.apb.write(address, value)

    def firmware(self):
        read = resume(self._read)
        write = resume(self._write)

        def read32(address):
            try:
                return read(address)
            except ApbError as error:
                self.bus_errors.append(str(error))
                return 0

        def write32(address, value):
            try:
                write(address, value)
            except ApbError as error:
                self.bus_errors.append(str(error))

        return Firmware(read32, write32, self.poll_limit, self.stall_limit, library=LIBRARY_PATH)

    async def call(self, function, *arguments):
        """A C call in its own thread, bounded in simulated time."""
        return await with_timeout(bridge(function)(*arguments), CASE_LIMIT_US, "us")

    # results
    def words(self, cycles):
        return ClockCycles(self.dut.wclk, cycles)

    def lock_us(self):
        if self.lock_ps is None:
            return None
        return (self.lock_ps - self.reset_release_ps) * 1e-6

    def note_result(self, result, key="result"):
        entry = result.as_dict()
        entry["error_name"] = ERRORS[result.error] if 0 <= result.error < len(ERRORS) else str(result.error)
        entry["state_name"] = state_name(result.state)
        entry["code_name"] = code_name(result.code)
        entry["took_us"] = [round(w * WORD_US, 4) for w in result.took]
        self.record[key] = entry
        cocotb.log.info(f"{self.name}: {entry['error_name']}, state {entry['state_name']}, "
                        f"code {entry['code_name']}, took {entry['took_us']} us, pi {result.pi_code}, "
                        f"tap {result.dtap}/{result.etap}, trims {list(result.trim)}, mask 0x{result.fail_mask:02x}")
        return entry

    def save(self):
        os.makedirs(os.path.join(OUT, "cases"), exist_ok=True)
        self.record["lock_us"] = self.lock_us()
        self.record["start_us"] = None if self.start_ps is None else (self.start_ps - self.reset_release_ps) * 1e-6
        self.record["words"] = len(self.rows)
        self.record["bus_errors"] = self.bus_errors
        self.record["apb_reads"] = self.apb.reads
        with open(os.path.join(OUT, "cases", f"{self.name}.json"), "w") as f:
            json.dump(self.record, f, indent=1)

    def write_trace(self, path):
        """The recorded RTL signals a word clock, timed from reset release.

        loop_update marks the word clocks whose rising edge ended a loop
        window; loop_balance and loop_votes hold that window's counted votes.
        """
        with open(path, "w", newline="") as f:
            out = csv.writer(f)
            out.writerow(["time_us", "state", "state_name", "code", "waiting", "pi_code", "dtap", "etap"]
                         + [f"trim{j}" for j in range(SAMPLERS)]
                         + ["cal", "early", "late", "loop_update", "loop_balance", "loop_votes",
                            "cdr_locked", "prbs_locked"])
            before = C["ST_IDLE"]
            for (edge_ps, state, code, waiting, codes, early, late, age, balance, votes,
                 cdr_locked, prbs_locked) in self.trace:
                # The loop runs on the state before the edge; running, it
                # resets the window's age only at an update.
                update = int(before == C["ST_CDR"] and age == 0)
                before = state
                out.writerow([round((edge_ps - self.reset_release_ps) * 1e-6, 4), state, state_name(state), code,
                              waiting, codes.pi_code, codes.dtap, codes.etap] + list(codes.trims)
                             + [codes.cal, early, late, update, balance, votes, cdr_locked, prbs_locked])

    def write_steps(self, result):
        path = os.path.join(OUT, "steps.csv")
        new = not os.path.exists(path)
        with open(path, "a", newline="") as f:
            out = csv.writer(f)
            if new:
                out.writerow(["case", "corner", "step", "took_words", "took_us", "state", "code"])
            for n, name in enumerate(STEP_NAMES):
                out.writerow([self.name, self.model.char.corner, name, result.took[n],
                              round(result.took[n] * WORD_US, 4), state_name(result.state), code_name(result.code)])


# checks after a training
async def check_locked_run(sim, fw, checks):
    """The RTL's own error counter and the model's decisions over CHECK_WORDS words."""
    sim.checking = True
    cleared = await sim.call(fw.errors, True)
    await sim.words(CHECK_WORDS)
    counted = await sim.call(fw.errors, False)
    sim.checking = False
    decided = np.concatenate(sim.data) if sim.data else np.zeros(0)
    model_errors = errors_at_best_alignment(decided) if len(decided) else None
    sim.record["checked_bits"] = int(len(decided))
    sim.record["model_errors"] = model_errors
    sim.record["rtl_bit_errors"] = counted.bit_errors
    cocotb.log.info(f"{sim.name}: {len(decided)} bits after training, {model_errors} errors against the "
                    f"sent PRBS7; the RTL counted {counted.bit_errors} bits in {counted.word_errors} words")
    checks.append(("error counters cleared", cleared.error == 0 and counted.error == 0))
    checks.append(("PRBS7 locked after training", counted.locked == 1))
    checks.append(("no RTL errors after lock", counted.bit_errors == 0 and counted.word_errors == 0))
    checks.append(("no model errors after lock", model_errors == 0 and len(decided) >= CHECK_WORDS * 32))
    sim.counted = counted


def centring(sim, calibrated_trims, beyond, checks):
    """Each data sampler's threshold against where the centring must set it.

    That is midway between the two eye edges; where an edge lies beyond what
    the trim reaches, both edges are first clipped to the trim's shorter
    reach from the calibrated code, and the sampler must be reported beyond.
    An edge within a code of an end of the range may be found or not, and
    either target passes.  Every figure is in mV at the summer input, from
    the model at the trained codes.
    """
    model = sim.model
    codes = model.applied
    centre, height = model.eye_centres(codes)
    threshold = model.thresholds_mv(codes)[0::2]
    calibrated = Codes(codes.pi_code, codes.dtap, codes.etap, tuple(calibrated_trims), codes.cal)
    before = model.thresholds_mv(calibrated)[0::2]

    # the trim's reach at the trained taps
    ends = [model.thresholds_mv(Codes(codes.pi_code, codes.dtap, codes.etap, (code,) * SAMPLERS, 0))[0::2]
            for code in (0, 63)]
    low_edge, high_edge = centre - height / 2, centre + height / 2
    reach = np.minimum(before - ends[0], ends[1] - before)
    clipped = (np.maximum(low_edge, before - reach) + np.minimum(high_edge, before + reach)) / 2
    guard = model.trim_mv_per_code
    outside = (low_edge < ends[0] - guard) | (high_edge > ends[1] + guard)
    inside = (low_edge > ends[0] + guard) & (high_edge < ends[1] - guard)
    targets = [[c] if outside[k] else [centre[k]] if inside[k] else [c, centre[k]] for k, c in enumerate(clipped)]

    sim.record["calibrated_trims"] = list(calibrated_trims)
    sim.record["eye_centre_mv"] = [round(float(x), 2) for x in centre]
    sim.record["eye_height_mv"] = [round(float(x), 2) for x in height]
    sim.record["trim_reach_mv"] = [[round(float(a), 2), round(float(b), 2)] for a, b in zip(*ends)]
    sim.record["target_mv"] = [[round(float(x), 2) for x in t] for t in targets]
    sim.record["threshold_mv"] = [round(float(x), 2) for x in threshold]
    sim.record["threshold_calibrated_mv"] = [round(float(x), 2) for x in before]
    sim.record["beyond"] = beyond
    cocotb.log.info(f"{sim.name}: eye centres {sim.record['eye_centre_mv']} mV, heights {sim.record['eye_height_mv']} mV, "
                    f"trim reach {sim.record['trim_reach_mv']} mV; targets {sim.record['target_mv']} mV, "
                    f"thresholds {sim.record['threshold_mv']} mV after centring, "
                    f"{sim.record['threshold_calibrated_mv']} mV at the calibrated trims; data trims "
                    f"{list(codes.trims[0::2])} from calibrated {list(calibrated_trims[0::2])}; reported beyond 0b{beyond:04b}")
    for k in range(DATA_SAMPLERS):
        reported = bool(beyond >> k & 1)
        checks.append((f"D{k} within {CENTRE_LIMIT_MV:.1f} mV of its target",
                       min(abs(threshold[k] - t) for t in targets[k]) <= CENTRE_LIMIT_MV))
        if outside[k]:
            checks.append((f"D{k} reported beyond", reported))
        elif inside[k]:
            checks.append((f"D{k} not reported beyond", not reported))


def judge(sim, checks):
    sim.record["checks"] = {name: bool(passed) for name, passed in checks}
    sim.save()
    failed = [name for name, passed in checks if not passed]
    for name, passed in checks:
        cocotb.log.info(f"{sim.name}: {'pass' if passed else 'FAIL'} {name}")
    assert not failed, f"{sim.name}: failed {failed}"


def calibrated_trims(rows, after=0):
    """The trims of the first word after the last calibration word, from row after on."""
    last = None
    for n in range(after, len(rows)):
        codes = rows[n][1]
        if codes.cal:
            last = n
        elif last is not None and n == last + 1:
            return list(codes.trims)
    return None


# training from reset, then the checks after it
async def train_model(dut, model, name, record_steps=True, trace=False):
    sim = Slice(dut, model, name, trace)
    await sim.start()
    fw = sim.firmware()
    checks = [("identity", await sim.call(fw.check) == 0)]
    result = await sim.call(fw.train, False)
    sim.note_result(result)
    if record_steps:
        sim.write_steps(result)
    checks.append(("trained to done", result.error == 0 and result.state == C["ST_DONE"]))
    checks.append(("every step reported its time", all(result.took)))
    lock = sim.lock_us()
    sim.record["sequencer_us"] = sum(result.took) * WORD_US
    cocotb.log.info(f"{sim.name}: PRBS7 lock {lock} us after reset release "
                    f"({sim.record['sequencer_us']:.3f} us in the sequencer's steps)")
    checks.append(("locked within 10 us of reset release", lock is not None and lock <= 10.0))
    if result.error == 0:
        await check_locked_run(sim, fw, checks)
    checks.append(("no bus errors", not sim.bus_errors))
    return sim, result, checks


# training at each corner
async def train_corner(dut, corner, name=None, trace=False, **parameters):
    sim, result, checks = await train_model(dut, corner_model(corner, **parameters), name or f"train_{corner}",
                                            trace=trace)
    if result.error == 0 and name is None:
        _trained_tap[corner] = result.dtap
    # the centring at the trained codes, which the checked run keeps
    if result.error == 0:
        calibrated = calibrated_trims(sim.rows)
        checks.append(("calibrated trims seen", calibrated is not None))
        if calibrated is not None:
            centring(sim, calibrated, result.beyond, checks)
    return sim, result, checks


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def train_tt(dut):
    sim, result, checks = await train_corner(dut, "tt", trace=True)
    sim.write_trace(os.path.join(OUT, "trace_tt.csv"))
    sim.stop()
    judge(sim, checks)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def train_ss(dut):
    sim, result, checks = await train_corner(dut, "ss")
    sim.stop()
    judge(sim, checks)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def train_ff(dut):
    sim, result, checks = await train_corner(dut, "ff")
    sim.stop()
    judge(sim, checks)


# the tap search against the model's (F4)
@cocotb.test()
async def tap_choice(dut):
    """Each corner's trained tap gives a 1e-12 timing eye within one interpolator code of the model's best tap."""
    record = {"case": "tap_choice"}
    checks = []
    for corner in ("tt", "ss", "ff"):
        if corner not in _trained_tap:
            checks.append((f"{corner} trained", False))
            continue
        model = corner_model(corner)
        choice = tap_search(Trainer(model.lane, model.skew_ui), model.char.sigma_v)
        tap = _trained_tap[corner]
        step_ps = float(np.mean(np.diff(model.char.code_ps)))
        loss = float(choice.width_ps - choice.widths_ps[tap])
        record[corner] = {"rtl_tap": tap, "model_tap": choice.tap, "width_ps": round(float(choice.widths_ps[tap]), 2),
                          "best_width_ps": round(float(choice.width_ps), 2), "code_ps": round(step_ps, 3)}
        cocotb.log.info(f"tap_choice: {corner}: the RTL's tap {tap} gives a 1e-12 timing eye of "
                        f"{choice.widths_ps[tap]:.1f} ps, the model's tap {choice.tap} {choice.width_ps:.1f} ps")
        checks.append((f"{corner}: tap {tap} within {step_ps:.2f} ps of the best timing eye", loss <= step_ps))
    record["checks"] = {name: bool(passed) for name, passed in checks}
    os.makedirs(os.path.join(OUT, "cases"), exist_ok=True)
    with open(os.path.join(OUT, "cases", "tap_choice.json"), "w") as f:
        json.dump(record, f, indent=1)
    failed = [name for name, passed in checks if not passed]
    assert not failed, f"tap_choice: failed {failed}"


# the loop held in lock (F7)
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def code_range_in_lock(dut):
    sim = Slice(dut, corner_model("tt"), "code_range_in_lock")
    await sim.start()
    fw = sim.firmware()
    checks = []
    result = await sim.call(fw.begin, True)
    for _ in range(2):
        await sim.call(fw.wait_step, result)
        if result.error != 0 or result.state != C["ST_CAL"]:
            break
        await sim.call(fw.step_go, result)
    held = result.error == 0 and result.state == C["ST_CDR"] and result.steps_seen == 2
    checks.append(("clock recovery locked and waiting", held))
    first = len(sim.rows)
    await sim.words(RANGE_WORDS)
    codes = np.array([row[1].pi_code for row in sim.rows[first:]])
    unwrapped = np.unwrap(codes, period=64) if len(codes) else codes
    span = float(np.ptp(unwrapped)) if len(codes) else None
    sim.record["code_range"] = span
    sim.record["code_range_words"] = int(len(codes))
    sim.record["codes_seen"] = sorted(set(int(c) for c in codes))
    cocotb.log.info(f"{sim.name}: interpolator codes {sim.record['codes_seen']} over {len(codes)} words in lock, "
                    f"{span} peak to peak")
    checks.append((f"code range within {RANGE_LIMIT} codes", span is not None and span <= RANGE_LIMIT
                   and len(codes) >= RANGE_WORDS - 4))
    for _ in range(len(STEP_NAMES)):
        if result.error != 0 or result.state in (C["ST_DONE"], C["ST_FAILED"]):
            break
        await sim.call(fw.step_go, result)
        await sim.call(fw.wait_step, result)
    sim.note_result(result)
    checks.append(("went on to done in step mode", result.error == 0 and result.state == C["ST_DONE"]))
    sim.stop()
    judge(sim, checks)


# calibration beyond the trim (F3)
async def out_of_range(dut, name, samplers):
    offsets = np.array(corner_model("tt").offsets_mv)
    for j, sign in samplers:
        offsets[j] = sign * OUT_OF_RANGE_MV
    sim = Slice(dut, corner_model("tt", offsets_mv=offsets), name)
    await sim.start()
    fw = sim.firmware()
    result = await sim.call(fw.train, False)
    sim.note_result(result)
    sim.write_steps(result)
    mask = sum(1 << j for j, _ in samplers)
    timeout = await sim.apb.read(0x40) & 0xFFFFF
    sim.record["cal_timeout_words"] = timeout
    checks = [
        ("a reported failure", result.error == ERRORS.index("step failed")),
        ("calibration failed", result.state == C["ST_FAILED"] and result.failed_state == C["ST_CAL"]
         and result.code == C["CODE_CAL_FAILED"] and result.cal_failed == 1),
        (f"fail mask 0x{mask:02x}", result.fail_mask == mask),
        ("timed out", result.took[0] >= timeout),
        ("never locked", sim.lock_ps is None),
    ]
    sim.record["cal_timeout_reported"] = int(all(passed for _, passed in checks))
    sim.stop()
    judge(sim, checks)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def cal_one_out_of_range(dut):
    await out_of_range(dut, "cal_one_out_of_range", [(3, 1)])


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def cal_two_out_of_range(dut):
    await out_of_range(dut, "cal_two_out_of_range", [(3, 1), (4, -1)])


# stuck data (F6)
async def stuck(dut, level):
    sim = Slice(dut, corner_model("tt", stuck=level), f"stuck_{level}")
    await sim.start()
    fw = sim.firmware()
    result = await sim.call(fw.train, False)
    sim.note_result(result)
    sim.write_steps(result)
    checks = [
        ("a reported failure", result.error == ERRORS.index("step failed") and result.state == C["ST_FAILED"]),
        ("a failure code", result.code != C["CODE_OK"]),
        ("calibration passed", result.failed_state != C["ST_CAL"]),
        ("never locked", sim.lock_ps is None and result.locked == 0),
    ]
    sim.stop()
    judge(sim, checks)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def stuck_0(dut):
    await stuck(dut, 0)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def stuck_1(dut):
    await stuck(dut, 1)


# calibration again after a training, taps coupled (R4)
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def recalibration_with_taps(dut):
    sim = Slice(dut, corner_model("tt", taps_coupled_in_cal=True), "recalibration_with_taps")
    await sim.start()
    fw = sim.firmware()
    trained = await sim.call(fw.train, False)
    sim.note_result(trained, "trained")
    calibrated = calibrated_trims(sim.rows)
    checks = [("trained to done", trained.error == 0 and trained.state == C["ST_DONE"]),
              ("taps trained above zero", trained.dtap > 0)]
    first = len(sim.rows)
    again = await sim.call(fw.calibrate)
    sim.note_result(again, "recalibrated")
    await sim.words(8)
    in_cal = [row[1] for row in sim.rows[first:] if row[1].cal]
    after = sim.rows[-1][1]
    sim.record["calibrated_trims"] = calibrated
    sim.record["recalibrated_trims"] = list(again.trim)
    sim.record["words_in_calibration"] = len(in_cal)
    checks.append(("calibrated again", again.error == 0 and again.state == C["ST_DONE"]))
    checks.append(("taps at zero in every calibration word", bool(in_cal)
                   and all(c.dtap == 0 and c.etap == 0 for c in in_cal)))
    checks.append(("taps restored", (after.dtap, after.etap) == (trained.dtap, trained.etap)
                   and (again.dtap, again.etap) == (trained.dtap, trained.etap)))
    # The data samplers keep their centring shift across a calibration, so the
    # trims after it are compared with the trained ones, not the first calibration's.
    checks.append(("trims within one code of the trained trims",
                   all(abs(a - b) <= 1 for a, b in zip(again.trim, trained.trim))))
    sim.stop()
    judge(sim, checks)


# what calibration at vref cannot see, centred by vcentre (H2, H3)
async def centred(dut, name, corner, **parameters):
    sim = Slice(dut, corner_model(corner, **parameters), name)
    await sim.start()
    fw = sim.firmware()
    result = await sim.call(fw.train, False)
    sim.note_result(result)
    sim.write_steps(result)
    calibrated = calibrated_trims(sim.rows)
    sim.record["calibrated_trims"] = calibrated
    checks = [("trained to done", result.error == 0 and result.state == C["ST_DONE"]),
              ("calibrated trims seen", calibrated is not None)]
    if result.error == 0 and calibrated is not None:
        centring(sim, calibrated, result.beyond, checks)
        await check_locked_run(sim, fw, checks)
    sim.stop()
    judge(sim, checks)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def split_rails_up(dut):
    await centred(dut, "split_rails_up", "ss", split_mv=SPLIT_MV)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def split_rails_down(dut):
    await centred(dut, "split_rails_down", "ss", split_mv=-SPLIT_MV)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def tap_pair_offset(dut):
    await centred(dut, "tap_pair_offset", "ss", tap_pair_mv=TAP_PAIR_MV)


# the word clock stopped (F13)
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def word_clock_stopped(dut):
    sim = Slice(dut, corner_model("tt"), "word_clock_stopped")
    await sim.start()
    fw = sim.firmware()

    async def stop_later():
        await sim.words(300)
        sim.record["stopped_us"] = (get_sim_time("ps") - sim.reset_release_ps) * 1e-6
        cocotb.log.info(f"{sim.name}: ck2 and the word clock stop")
        sim.stop_word_clock()

    cocotb.start_soon(stop_later())
    started = get_sim_time("ps")
    result = await sim.call(fw.train, False)
    returned_us = (get_sim_time("ps") - started) * 1e-6
    sim.note_result(result)
    sim.record["returned_after_us"] = returned_us
    cocotb.log.info(f"{sim.name}: the C code returned after {returned_us:.2f} us")
    checks = [
        ("word clock stopped reported", result.error == ERRORS.index("word clock stopped")),
        ("returned within the poll bound", result.polls < POLL_LIMIT),
    ]
    sim.stop()
    judge(sim, checks)
