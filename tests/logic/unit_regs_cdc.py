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


async def start(dut):
    cocotb.start_soon(Clock(dut.pclk, PCLK_NS, unit="ns").start())
    word_clock = WordClock(dut.wclk)
    dut.report.value = 0
    dut.p_rst_n.value = 0
    dut.w_rst_n.value = 0
    apb = Apb(dut)
    await Timer(50, unit="ns")
    await FallingEdge(dut.pclk)
    dut.p_rst_n.value = 1
    dut.w_rst_n.value = 1
    await Timer(50, unit="ns")
    return apb, word_clock


def settings(dut):
    return unpack("settings_t", int(dut.settings.value))


@cocotb.test()
async def write_reaches_wclk(dut):
    """APB writes of settings arrive in the word-clock domain."""
    apb, _ = await start(dut)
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
    assert timeouts == [1000, 1000, 1234, 1000, 1000]
    trims = [(s["force_trim"] >> (6 * j)) & 63 for j in range(8)]
    assert trims == [32, 32, 32, 32, 1, 2, 3, 63]


@cocotb.test()
async def pulses_arrive_once(dut):
    """Each single-pulse field gives one word-clock pulse a write."""
    apb, _ = await start(dut)
    layout, _ = fields("pulses_t")
    counts = {name: 0 for name in layout}

    async def count():
        while True:
            await RisingEdge(dut.wclk)
            await ReadOnly()
            value = unpack("pulses_t", int(dut.pulses.value))
            for name in counts:
                counts[name] += value[name]

    cocotb.start_soon(count())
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
