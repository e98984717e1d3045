"""Register crossings: settings, pulses, coherent status, word-clock-alive counter"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import regmap
from drivers import PCLK_NS, Apb
from pkg_fields import fields, pack, unpack


class WordClock:
    """A 500 MHz word clock that can stop."""

    def __init__(self, signal):
        self.signal, self.running = signal, True
        signal.value = 0
        cocotb.start_soon(self._run())

    async def _run(self):
        while True:
            await Timer(1, unit="ns")
            self.signal.value = int(self.running)
            await Timer(1, unit="ns")
            self.signal.value = 0


RESETS = ("p_rst_n", "w_rst_n", "cross_p_rst_n", "cross_w_rst_n")


async def start(dut):
    cocotb.start_soon(Clock(dut.pclk, PCLK_NS, unit="ns").start())
    word_clock = WordClock(dut.wclk)
    dut.report.value = 0
    for name in RESETS:
        getattr(dut, name).value = 0
    apb = Apb(dut)
    await Timer(50, unit="ns")
    await FallingEdge(dut.pclk)
    for name in RESETS:
        getattr(dut, name).value = 1
    await Timer(50, unit="ns")
    return apb, word_clock


class PulseCounter:
    """Word-clock pulses of each single-pulse field, counted from start."""

    def __init__(self, dut):
        self.dut = dut
        layout, _ = fields("pulses_t")
        self.counts = {name: 0 for name in layout}
        cocotb.start_soon(self._count())

    async def _count(self):
        while True:
            await RisingEdge(self.dut.wclk)
            await ReadOnly()
            value = unpack("pulses_t", int(self.dut.pulses.value))
            for name in self.counts:
                self.counts[name] += value[name]


async def one_reset(dut, side, words=4):
    """One side's reset alone, as sieslice_logic drives it: its own domain's
    reset, and both crossing resets, each released on its own clock."""
    own = {"word": dut.w_rst_n, "apb": dut.p_rst_n}[side]
    await Timer(3, unit="ns")
    for signal in (own, dut.cross_p_rst_n, dut.cross_w_rst_n):
        signal.value = 0
    await Timer(words * 2, unit="ns")
    own.value = 1
    # two flops of synchroniser on each clock
    clock = dut.wclk if side == "word" else dut.pclk
    for _ in range(2):
        await RisingEdge(clock)
    await FallingEdge(dut.pclk)
    dut.cross_p_rst_n.value = 1
    for _ in range(2):
        await RisingEdge(dut.wclk)
    await Timer(500, unit="ps")
    dut.cross_w_rst_n.value = 1


def settings(dut):
    return unpack("settings_t", int(dut.settings.value))


@cocotb.test()
async def write_reaches_wclk(dut):
    """APB writes of settings arrive in the word-clock domain."""
    apb, _ = await start(dut)
    defaults = [await apb.read(regmap.address(f"step[{n}].timeout")) for n in range(5)]
    await apb.write(regmap.address("cal_cfg"), regmap.word("cal_cfg", votes=5, reversals=3, dither_steps=6, settle_words=7))
    await apb.write(regmap.address("step[2].timeout"), 1234)
    await apb.write(regmap.address("force_trim_hi"), regmap.word("force_trim_hi", trim4=1, trim5=2, trim6=3, trim7=63))
    await Timer(20, unit="ns")
    s = settings(dut)
    dut._log.info(f"word clock side: votes {s['cal_votes']}, reversals {s['cal_reversals']}, "
                  f"dither {s['cal_dither_steps']}, settle {s['cal_settle_words']}")
    assert (s["cal_votes"], s["cal_reversals"], s["cal_dither_steps"], s["cal_settle_words"]) == (5, 3, 6, 7)
    timeouts = [(s["timeout"] >> (20 * n)) & 0xFFFFF for n in range(5)]
    dut._log.info(f"time-outs {timeouts}")
    assert timeouts == defaults[:2] + [1234] + defaults[3:]
    trims = [(s["force_trim"] >> (6 * j)) & 63 for j in range(8)]
    assert trims == [32, 32, 32, 32, 1, 2, 3, 63]


@cocotb.test()
async def pulses_arrive_once(dut):
    """Each single-pulse field gives one word-clock pulse a write."""
    apb, _ = await start(dut)
    counts = PulseCounter(dut).counts
    writes = {"start": 3, "step_go": 2, "abort": 1, "clear_errors": 2}
    for field_name, times in writes.items():
        for _ in range(times):
            await apb.write(regmap.address("ctrl"), regmap.word("ctrl", **{field_name: 1}))
            await Timer(40, unit="ns")
    await Timer(100, unit="ns")
    dut._log.info(f"word-clock pulses: {counts}")
    assert counts == {"start": 3, "step_go": 2, "abort_training": 1, "clear_errors": 2}


@cocotb.test()
async def status_is_coherent(dut):
    """Status fields read back as one snapshot: two halves of a register fed
    the same changing count always agree."""
    apb, _ = await start(dut)
    layout, _ = fields("report_t")

    async def drive():
        n = 0
        while True:
            await FallingEdge(dut.wclk)
            n = (n + 0x0101) & 0xFFFF
            took = [777, n, n, 3, 4]
            dut.report.value = pack("report_t", state=5, code=3, busy=1, pi_code=42, bit_errors=n, word_errors=n,
                                    took=sum(t << (20 * i) for i, t in enumerate(took)))

    cocotb.start_soon(drive())
    await Timer(100, unit="ns")
    status = await apb.read(regmap.address("status"))
    assert (regmap.field("status", "state", status), regmap.field("status", "code", status),
            regmap.field("status", "busy", status)) == (5, 3, 1)
    assert regmap.field("codes", "pi_code", await apb.read(regmap.address("codes"))) == 42
    assert await apb.read(regmap.address("step[0].took")) == 777
    torn = 0
    for _ in range(100):
        value = await apb.read(regmap.address("prbs_errors"))
        torn += (value & 0xFFFF) != (value >> 16)
    dut._log.info(f"status read back; 100 reads of a changing register, {torn} torn")
    assert torn == 0


@cocotb.test()
async def wclk_alive_stops(dut):
    """The word-clock-alive count moves with the word clock and stands still
    without it; register reads still complete."""
    apb, word_clock = await start(dut)
    first = await apb.read(regmap.address("wclk_alive"))
    await Timer(500, unit="ns")
    second = await apb.read(regmap.address("wclk_alive"))
    dut._log.info(f"word clock running: count {first} then {second}")
    assert second != first
    word_clock.running = False
    await Timer(200, unit="ns")
    third = await apb.read(regmap.address("wclk_alive"))
    await Timer(1000, unit="ns")
    fourth = await apb.read(regmap.address("wclk_alive"))
    dut._log.info(f"word clock stopped: count {third} then {fourth}")
    assert third == fourth
    word_clock.running = True
    await Timer(500, unit="ns")
    fifth = await apb.read(regmap.address("wclk_alive"))
    dut._log.info(f"word clock back: count {fifth}")
    assert fifth != fourth


@cocotb.test()
async def one_reset_alone_sends_no_pulse(dut):
    """J2: after a start pulse, a word-side reset alone and then an APB-side
    reset alone: no pulse comes out, the settings come back from the registers
    after the word-side reset, and a later start still arrives once."""
    apb, _ = await start(dut)
    counter = PulseCounter(dut)
    await apb.write(regmap.address("cal_cfg"), regmap.word("cal_cfg", votes=5, reversals=3, dither_steps=6, settle_words=7))
    await apb.write(regmap.address("ctrl"), regmap.word("ctrl", start=1, hold_code=1))
    await Timer(100, unit="ns")
    first = dict(counter.counts)
    dut._log.info(f"after one start: {first}")
    assert first["start"] == 1 and sum(first.values()) == 1

    await one_reset(dut, "word")
    await Timer(200, unit="ns")
    after_word = dict(counter.counts)
    s = settings(dut)
    dut._log.info(f"after a word-side reset alone: {after_word}; settings votes {s['cal_votes']}, hold_code {s['hold_code']}")
    assert after_word == first, f"a word-side reset alone sent a pulse: {after_word}"
    assert (s["cal_votes"], s["cal_reversals"], s["hold_code"]) == (5, 3, 1), "settings lost on a word-side reset"

    await one_reset(dut, "apb")
    await Timer(200, unit="ns")
    after_apb = dict(counter.counts)
    dut._log.info(f"after an APB-side reset alone: {after_apb}")
    assert after_apb == first, f"an APB-side reset alone sent a pulse: {after_apb}"

    await apb.write(regmap.address("ctrl"), regmap.word("ctrl", start=1))
    await Timer(100, unit="ns")
    dut._log.info(f"after a second start: {counter.counts}")
    assert counter.counts["start"] == 2 and sum(counter.counts.values()) == 2
