"""C training code against a register block in Python"""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import firmware  # noqa: E402
from firmware import Firmware, Result, header_constants, package_constants  # noqa: E402

# byte addresses of the register map, typed in from regmap/sieslice.rdl
ID, CTRL, STATUS, CAL_RESULT, TRIM_LO, TRIM_HI, CODES = 0x00, 0x04, 0x08, 0x10, 0x14, 0x18, 0x1C
STEP_BASE, PRBS_ERRORS, WCLK_ALIVE, CENTRE, TAP_RESULT, CENTRE_FLAGS = 0x40, 0x70, 0x78, 0x7C, 0x80, 0x84
CAL_CFG, FORCE_CODES, FORCE_TRIM_LO, FORCE_TRIM_HI, CDR_CFG, PRBS_CFG, MISSION = 0x0C, 0x20, 0x24, 0x28, 0x2C, 0x30, 0x88
START, STEP_MODE, STEP_GO, ABORT, FORCE, CLEAR_ERRORS, CAL_ONLY, HOLD_CODE = 1, 2, 4, 8, 16, 32, 64, 128
LEVELS = STEP_MODE | FORCE | CAL_ONLY | HOLD_CODE
# setups and forced codes at their reset values
SETTING_RESETS = {CAL_CFG: 3 | 2 << 4 | 4 << 8 | 5 << 12, CDR_CFG: 8 | 5 << 4 | 8 << 8 | 8 << 12 | 16 << 16,
                  PRBS_CFG: 16 | 8 << 8, FORCE_CODES: 0, FORCE_TRIM_LO: 0x20202020, FORCE_TRIM_HI: 0x20202020}
IDENT = 0x51E50100

C = header_constants()
IDLE, CAL, CDR, PRBS, DONE, FAILED = (C[f"ST_{n}"] for n in ("IDLE", "CAL", "CDR", "PRBS", "DONE", "FAILED"))
STATES = [C[f"ST_{n}"] for n in ("CAL", "CDR", "TAP", "CENTRE", "PRBS")]
OK, STEP_FAILED, POLL_LIMIT, STOPPED, BAD_IDENT, BAD_ARGUMENT, BUSY = range(7)


class FakeSlice:
    """The register block and sequencer as the C code sees them; the word clock
    runs words_per_access word clocks at every register access, and wclk_alive
    counts word clocks (the RTL's counts one a snapshot, fewer)."""

    SYNC_WORDS = 2      # a level setting reaches the word clock domain
    PULSE_WORDS = 3     # a single pulse does

    # tap search 891: its longest on the default settings, within the 950 of its time-out
    def __init__(self, durations=(250, 400, 891, 250, 300), fail=None, words_per_access=8,
                 stop_after=None, hang=False, ident=IDENT):
        self.durations = list(durations)
        self.fail = fail                     # (step, code, mask)
        self.words_per_access = words_per_access
        self.stop_after = stop_after         # word clocks before the word clock stops
        self.hang = hang
        self.ident = ident
        self.word = 0
        self.ctrl = 0
        self.levels = 0                      # ctrl levels in the word clock domain
        self.pending = []                    # (word, kind, value)
        self.state, self.code, self.failed_state = IDLE, 0, 0
        self.waiting = False
        self.count = 0
        self.took = [0] * 5
        self.mask = 0
        self.locked = 0
        self.levels_at_start = []
        self.start_words = []                # word clocks at each accepted start
        self.status_words = []               # word clocks at each status read
        self.timeouts = [950] * 5
        self.reads, self.writes = [], []
        self.trims = [20, 41, 33, 28, 36, 31, 25, 39]
        self.settings = dict(SETTING_RESETS)
        self.runs = 0                        # accepted starts, modulo 256
        self.mission = 3 | 0x3E << 8         # lost_locks 3, offset -2
        self.status_seen = []                # (word clock, status) of each status read

    @property
    def running(self):
        return self.stop_after is None or self.word < self.stop_after

    def advance(self):
        for _ in range(self.words_per_access):
            if not self.running:
                return
            self.word += 1
            for event in [e for e in self.pending if e[0] <= self.word]:
                self.pending.remove(event)
                self.apply(event[1], event[2])
            self.clock()

    def apply(self, kind, value):
        if kind == "levels":
            self.levels = value
        elif kind == "start" and self.state in (IDLE, DONE, FAILED):
            self.runs = (self.runs + 1) & 0xFF
            self.levels_at_start.append(self.levels)
            self.start_words.append(self.word)
            self.state, self.code, self.count, self.took = CAL, 0, 0, [0] * 5
            self.locked = 0
        elif kind == "step_go" and self.waiting:
            self.waiting = False
            self.next_state()
        elif kind == "clear":
            self.errors = 0

    def next_state(self):
        index = STATES.index(self.state)
        if self.levels & CAL_ONLY or index == 4:
            self.state = DONE
            self.locked = int(index == 4)
        else:
            self.state = STATES[index + 1]
        self.count = 0

    def clock(self):
        if self.state not in STATES or self.waiting or self.hang:
            return
        index = STATES.index(self.state)
        self.count += 1
        passed = self.count >= self.durations[index]
        if not passed and self.count < self.timeouts[index]:
            return
        self.took[index] = self.count
        if not passed:
            # the step's time-out, as train_seq ends it
            self.code = C["CODE_CAL_FAILED"] if index == 0 else C["CODE_TIMEOUT"]
            self.failed_state, self.state = self.state, FAILED
            if index == 0:
                self.mask = 0xFF
        elif self.fail and self.fail[0] == index:
            self.code, self.failed_state, self.mask = self.fail[1], self.state, self.fail[2]
            self.state = FAILED
        elif self.levels & STEP_MODE:
            self.waiting = True
        else:
            self.next_state()

    def read32(self, address):
        self.advance()
        self.reads.append(address)
        if address == ID:
            return self.ident
        if address == CTRL:
            return self.ctrl & LEVELS
        if address == STATUS:
            self.status_words.append(self.word)
            busy = self.state in STATES
            tracking = self.state == DONE and not self.levels & (CAL_ONLY | HOLD_CODE)
            status = (self.state | self.code << 4 | busy << 8 | (self.state == DONE) << 9 | self.locked << 10
                      | (self.code == C["CODE_CAL_FAILED"]) << 11 | self.waiting << 12 | tracking << 13
                      | self.failed_state << 16 | self.runs << 20)
            self.status_seen.append((self.word, status))
            return status
        if address in self.settings:
            return self.settings[address]
        if address == MISSION:
            return self.mission
        if address == CAL_RESULT:
            return self.mask
        if address in (TRIM_LO, TRIM_HI):
            four = self.trims[:4] if address == TRIM_LO else self.trims[4:]
            return sum(t << (8 * i) for i, t in enumerate(four))
        if address == CODES:
            return 27 | 13 << 8 | 2 << 12
        if STEP_BASE <= address < STEP_BASE + 40:
            n, took = divmod(address - STEP_BASE, 8)
            return self.took[n] if took else self.timeouts[n]
        if address == PRBS_ERRORS:
            return 3 | 1 << 16
        if address == WCLK_ALIVE:
            return self.word & 0xFFFF
        if address == TAP_RESULT:
            return 11 | 30 << 8
        if address == CENTRE:
            return 9 | 10 << 8 | 11 << 16 | 12 << 24
        if address == CENTRE_FLAGS:
            return 0b0100
        return 0

    def write32(self, address, value):
        self.advance()
        self.writes.append((address, value))
        if address == CTRL:
            self.ctrl = value
            self.pending.append((self.word + self.SYNC_WORDS, "levels", value & LEVELS))
            for bit, kind in ((START, "start"), (STEP_GO, "step_go"), (CLEAR_ERRORS, "clear")):
                if value & bit:
                    self.pending.append((self.word + self.PULSE_WORDS, kind, 1))
        elif STEP_BASE <= address < STEP_BASE + 40 and (address - STEP_BASE) % 8 == 0:
            self.timeouts[(address - STEP_BASE) // 8] = value
        elif address in self.settings:
            self.settings[address] = value


@pytest.fixture(scope="module", autouse=True)
def library(tmp_path_factory):
    # each test worker builds its own copy, so none loads a library another is writing
    global LIBRARY
    LIBRARY = str(tmp_path_factory.mktemp("fw") / "libsieslice_fw.so")
    print(f"building the C code with `make fw` into {LIBRARY}")
    subprocess.run(["make", "-s", "fw", f"FW_LIBRARY={LIBRARY}"], cwd=ROOT, check=True)


def firmware_on(fake, **limits):
    return Firmware(fake.read32, fake.write32, library=LIBRARY, **limits)


def test_whole_training():
    fake = FakeSlice()
    result = firmware_on(fake).train()
    print(f"error {result.error}, state {result.state}, took {list(result.took)}, {result.polls} polls")
    assert result.error == OK and result.state == DONE and result.locked == 1
    assert list(result.took) == fake.durations
    assert list(result.trim) == fake.trims
    assert (result.pi_code, result.dtap, result.etap) == (27, 13, 2)
    assert (result.eye_codes, result.centre_code) == (11, 30)
    assert list(result.span) == [9, 10, 11, 12] and result.beyond == 0b0100
    assert (result.bit_errors, result.word_errors) == (3, 1)
    assert fake.levels_at_start == [0]
    assert (result.runs, result.tracking, result.lost_lock) == (1, 1, 0)
    assert (result.lost_locks, result.track_offset) == (3, -2)


def test_step_mode_goes_step_by_step():
    fake = FakeSlice()
    result = firmware_on(fake).train(step_mode=True)
    go = [v for a, v in fake.writes if a == CTRL and v & STEP_GO]
    print(f"error {result.error}, {result.steps_seen} steps, {len(go)} step_go writes")
    assert result.error == OK and result.state == DONE
    assert result.steps_seen == 5 and len(go) == 5
    assert all(v & STEP_MODE for v in go)
    assert fake.levels_at_start == [STEP_MODE]
    assert list(result.took) == fake.durations


def test_one_step_at_a_time():
    fake = FakeSlice()
    fw = firmware_on(fake)
    result = fw.begin(step_mode=True)
    assert result.error == OK and result.state == CAL
    states = []
    for _ in range(5):
        fw.wait_step(result)
        assert result.error == OK
        states.append(result.state)
        fw.step_go(result)
        assert result.error == OK
    assert states == STATES and result.state == DONE and result.steps_seen == 5
    fw.step_go(result)
    assert result.error == firmware.ERRORS.index("bad argument")


def test_calibration_failure_reports_its_mask():
    fake = FakeSlice(fail=(0, C["CODE_CAL_FAILED"], 0x24))
    result = firmware_on(fake).train()
    assert result.error == STEP_FAILED
    assert (result.state, result.code, result.failed_state) == (FAILED, C["CODE_CAL_FAILED"], CAL)
    assert result.cal_failed == 1 and result.fail_mask == 0x24
    assert result.took[0] == fake.durations[0]


def test_no_transitions_is_a_failure():
    fake = FakeSlice(fail=(1, C["CODE_NO_TRANSITIONS"], 0))
    result = firmware_on(fake).train()
    assert result.error == STEP_FAILED and result.code == C["CODE_NO_TRANSITIONS"]
    assert result.failed_state == CDR and result.locked == 0


@pytest.mark.parametrize("stop_after", [0, 1000])
def test_stopped_word_clock_returns_an_error(stop_after):
    print(f"word clock stops after {stop_after} word clocks")
    fake = FakeSlice(stop_after=stop_after)
    result = firmware_on(fake, stall_limit=6).train()
    accesses = len(fake.reads) + len(fake.writes)
    print(f"error {result.error} after {accesses} register accesses")
    assert result.error == STOPPED
    assert accesses < 60 + stop_after // fake.words_per_access


def test_hung_sequencer_ends_at_the_poll_limit():
    fake = FakeSlice(hang=True)
    result = firmware_on(fake, poll_limit=50).train()
    status_reads = fake.reads.count(STATUS)
    print(f"error {result.error} after {status_reads} status reads")
    assert result.error == POLL_LIMIT
    assert status_reads <= 50 + 2 + 1


def test_hung_sequencer_ends_at_its_time_outs():
    # no poll limit: the wait lasts the five time-outs, counted on the word clock
    fake = FakeSlice(hang=True)
    result = firmware_on(fake).train()
    hardware = sum(t + 1 for t in fake.timeouts)
    waited = fake.status_words[-2] - fake.start_words[0]
    print(f"error {result.error}; the last status read of the wait came {waited} word clocks after the start, "
          f"the sequencer may run {hardware}; {result.polls} polls")
    assert result.error == POLL_LIMIT and result.state == CAL
    # beyond the time-outs: 16 counts of slack, the accesses from the start to the last
    # status read (the start seen, five time-outs, the counter's mark, the last poll), and
    # the last poll's own step: the wait ends at the first status read after the counts
    # pass the bound, up to one poll (a status and a counter read) past it
    poll = 2 * fake.words_per_access
    assert hardware <= waited <= hardware + 16 + (1 + 5 + 1 + 2) * fake.words_per_access + poll - 1


@pytest.mark.parametrize("step_mode", [False, True])
def test_long_clock_recovery_time_out_is_waited_for(step_mode):
    # M1: a legal time-out of a million word clocks (2 ms) outlasts 20,000 polls
    fake = FakeSlice(durations=(250, 2_000_000, 891, 250, 300))
    fw = firmware_on(fake)
    assert fw.set_timeouts([0, 1_000_000, 0, 0, 0]) == OK
    result = fw.train(step_mode=step_mode)
    print(f"error {result.error}, state {result.state}, code {result.code}, took {list(result.took)}, "
          f"{result.polls} polls")
    assert result.error == STEP_FAILED and result.state == FAILED
    assert (result.code, result.failed_state) == (C["CODE_TIMEOUT"], CDR)
    assert list(result.took[:2]) == [250, 1_000_000]
    assert result.polls > 20_000


def test_start_while_busy_returns_an_error():
    fake = FakeSlice()
    fw = firmware_on(fake)
    result = fw.begin(step_mode=True)
    fw.wait_step(result)
    assert result.error == OK and result.state == CAL and fake.waiting
    writes = list(fake.writes)
    for call in (fw.train, fw.calibrate):
        refused = call()
        print(f"{call.__name__} while waiting in step mode: error {refused.error}, state {refused.state}")
        assert refused.error == BUSY and refused.state == CAL
    assert fw.set_timeouts([300, 0, 0, 0, 0]) == BUSY
    assert fake.writes == writes and fake.levels_at_start == [STEP_MODE]
    # the training under way goes on to its end
    for _ in range(5):
        fw.step_go(result)
        fw.wait_step(result)
    assert result.error == OK and result.state == DONE and result.steps_seen == 5


def test_retry_after_a_cut_wait_is_refused():
    # a wait cut short by poll_limit leaves the sequencer running: the retry must not take its busy flag
    fake = FakeSlice()
    cut = firmware_on(fake, poll_limit=20).train()
    assert cut.error == POLL_LIMIT and cut.state in STATES
    again = firmware_on(fake).train()
    print(f"cut in state {cut.state}: error {cut.error}; retry: error {again.error}, state {again.state}")
    assert again.error == BUSY and again.state in STATES and fake.levels_at_start == [0]
    ended = firmware_on(fake).wait_step(Result())
    assert ended.error == OK and ended.state == DONE
    assert firmware_on(fake).train().error == OK and fake.levels_at_start == [0, 0]


def test_wrong_identity_touches_nothing():
    fake = FakeSlice(ident=0)
    result = firmware_on(fake).train()
    assert result.error == BAD_IDENT and fake.writes == []


def test_calibration_alone_then_a_whole_training():
    fake = FakeSlice()
    fw = firmware_on(fake)
    result = fw.calibrate()
    assert result.error == OK and result.state == DONE
    assert fake.levels_at_start == [CAL_ONLY]
    assert result.took[1] == 0
    result = fw.train()
    assert result.error == OK and fake.levels_at_start == [CAL_ONLY, 0]


def test_timeouts_go_to_their_registers():
    fake = FakeSlice()
    assert firmware_on(fake).set_timeouts([300, 0, 1600, 260, 500]) == OK
    assert fake.writes == [(0x40, 300), (0x50, 1600), (0x58, 260), (0x60, 500)]
    assert firmware_on(fake).set_timeouts([1 << 20, 0, 0, 0, 0]) == firmware.ERRORS.index("bad argument")


def test_error_counters_cleared():
    fake = FakeSlice()
    fake.ctrl = STEP_MODE
    result = firmware_on(fake).errors(clear=True)
    assert result.error == OK
    assert (CTRL, STEP_MODE | CLEAR_ERRORS) in fake.writes
    assert (result.bit_errors, result.word_errors) == (3, 1)


def test_codes_equal_the_rtl_package():
    package = os.path.join(ROOT, "rtl", "sieslice_pkg.sv")
    print(f"comparing fw/sieslice_codes.h with {package}")
    assert os.path.isfile(package), "rtl/sieslice_pkg.sv is missing"
    assert header_constants() == package_constants(package)


def test_package_parser_sees_a_changed_code(tmp_path):
    package = os.path.join(ROOT, "rtl", "sieslice_pkg.sv")
    if not os.path.isfile(package):
        pytest.fail("rtl/sieslice_pkg.sv is missing")
    text = open(package).read().replace("4'd3", "4'd9", 1)
    changed = tmp_path / "pkg.sv"
    changed.write_text(text)
    assert header_constants() != package_constants(str(changed))


def test_error_names_follow_the_header():
    with open(os.path.join(ROOT, "fw", "sieslice_fw.h")) as f:
        enum = re.search(r"enum sieslice_error \{(.*?)\};", f.read(), re.S).group(1)
    values = [int(v) for v in re.findall(r"SIESLICE_\w+ = (\d+)", enum)]
    print(f"{len(values)} return codes in the header, {len(firmware.ERRORS)} names in tb/firmware.py")
    assert values == list(range(len(firmware.ERRORS)))
    assert (firmware.ERRORS[BAD_ARGUMENT], firmware.ERRORS[BUSY]) == ("bad argument", "sequencer busy")


def test_start_seen_by_the_run_counter():
    # J3: a calibration of one word clock ends before the first status read
    # after its start, from done to done; only the run counter shows it started
    fake = FakeSlice(durations=(1, 400, 828, 250, 300))
    fw = firmware_on(fake)
    first = fw.calibrate()
    assert first.error == OK and first.state == DONE and first.runs == 1
    start_write = len(fake.writes)
    reads_before = len(fake.status_seen)
    again = fw.calibrate()
    start = fake.start_words[-1]
    after = [(word, status) for word, status in fake.status_seen[reads_before:] if word > start]
    print(f"second calibration: error {again.error}, state {again.state}, runs {again.runs}, took {again.took[0]}; "
          f"accepted at word {start}, step ended at word {start + 1}, first status read after it at word "
          f"{after[0][0] if after else None}, {again.polls} polls")
    assert fake.writes[start_write:] and len(fake.start_words) == 2
    assert after and after[0][0] > start + 1
    assert not any(status >> 8 & 1 for _, status in after) and all(status & 0xF == DONE for _, status in after)
    assert again.error == OK and again.state == DONE and again.runs == 2 and again.took[0] == 1


def test_run_counter_wraps():
    fake = FakeSlice(durations=(1, 400, 828, 250, 300))
    fake.runs = 255
    result = firmware_on(fake).calibrate()
    assert result.error == OK and result.runs == 0


def test_settings_while_busy_write_nothing():
    fake = FakeSlice()
    fw = firmware_on(fake)
    result = fw.begin(step_mode=True)
    fw.wait_step(result)
    assert result.error == OK and fake.waiting
    writes = list(fake.writes)
    answers = {"configure": fw.configure(cal_votes=5, min_votes=20, probe_words=12),
               "force": fw.force(pi_code=9, dtap=3, etap=1, trim=(30,) * 8),
               "force off": fw.force(None), "hold": fw.hold(True), "release": fw.hold(False)}
    print(f"while waiting in step mode: {answers}")
    assert all(answer == BUSY for answer in answers.values())
    assert fake.writes == writes
    # and while a step runs
    fake = FakeSlice(durations=(10_000, 400, 828, 250, 300))
    fw = firmware_on(fake)
    cut = firmware_on(fake, poll_limit=5).train()
    assert cut.error == POLL_LIMIT and fake.state == CAL
    writes = list(fake.writes)
    assert fw.configure(cal_votes=5) == BUSY and fw.force(pi_code=1) == BUSY and fw.hold() == BUSY
    assert fake.writes == writes


def test_configure_writes_the_named_fields_alone():
    fake = FakeSlice()
    fw = firmware_on(fake)
    assert fw.configure(cal_reversals=3, cal_settle_words=9, lock_updates=6, probe_words=12) == OK
    print(f"writes {[(hex(a), hex(v)) for a, v in fake.writes]}")
    assert fake.settings[CAL_CFG] == 3 | 3 << 4 | 4 << 8 | 9 << 12
    assert fake.settings[CDR_CFG] == 8 | 5 << 4 | 8 << 8 | 6 << 12 | 16 << 16
    assert fake.settings[PRBS_CFG] == 16 | 12 << 8
    assert {a for a, _ in fake.writes} == {CAL_CFG, CDR_CFG, PRBS_CFG}
    writes = list(fake.writes)
    assert fw.configure(cal_votes=16) == BAD_ARGUMENT and fw.configure(min_votes=256) == BAD_ARGUMENT
    assert fw.configure() == OK and fake.writes == writes


def test_force_and_hold_keep_the_other_levels():
    fake = FakeSlice()
    fw = firmware_on(fake)
    fake.ctrl = STEP_MODE
    assert fw.force(pi_code=9, dtap=3, etap=1, trim=(1, 2, 3, 4, 5, 6, 7, 63)) == OK
    assert fake.settings[FORCE_CODES] == 9 | 3 << 8 | 1 << 12
    assert (fake.settings[FORCE_TRIM_LO], fake.settings[FORCE_TRIM_HI]) == (0x04030201, 0x3F070605)
    assert fake.writes[-1] == (CTRL, STEP_MODE | FORCE)
    assert fw.hold(True) == OK and fake.writes[-1] == (CTRL, STEP_MODE | FORCE | HOLD_CODE)
    assert fw.force(None) == OK and fake.writes[-1] == (CTRL, STEP_MODE | HOLD_CODE)
    assert fw.force(pi_code=64) == BAD_ARGUMENT and fw.force(pi_code=0, trim=(64,) * 8) == BAD_ARGUMENT
    assert all(not v & (START | STEP_GO | ABORT | CLEAR_ERRORS) for a, v in fake.writes if a == CTRL)


def test_training_keeps_hold_and_clears_force():
    fake = FakeSlice()
    fw = firmware_on(fake)
    assert fw.force(pi_code=9) == OK and fw.hold(True) == OK
    result = fw.train(step_mode=True)
    print(f"levels at start {fake.levels_at_start}; ctrl writes {[hex(v) for a, v in fake.writes if a == CTRL]}")
    assert result.error == OK and result.state == DONE and result.tracking == 0
    assert fake.levels_at_start == [STEP_MODE | HOLD_CODE]
    assert all(v & HOLD_CODE for a, v in fake.writes if a == CTRL and v & (START | STEP_GO))
    assert fw.errors(clear=True).error == OK and fake.writes[-1] == (CTRL, STEP_MODE | HOLD_CODE | CLEAR_ERRORS)
