"""Data sampler centring against samplers with known vertical eyes"""

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from drivers import reset, word_clock

DELAY = 5
SETTLE_WORDS = 4
PROBE_WORDS = 10


class Samplers:
    """Sampler k errs when its trim is more than half codes from centre[k]."""

    def __init__(self, dut, centres, half):
        self.dut, self.centres, self.half = dut, centres, half
        self.trims = []
        cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            word = int(dut.trim.value)
            self.trims.append([(word >> (6 * k)) & 63 for k in range(4)])
            await FallingEdge(dut.clk)
            trims = self.trims[max(0, len(self.trims) - DELAY)]
            errors = 0
            for k in range(4):
                errors |= int(abs(trims[k] - self.centres[k]) > self.half) << k
            dut.sampler_error.value = errors


async def centre(dut, calibrated, centres, half, limit=500):
    word_clock(dut.clk)
    dut.run.value = 0
    dut.discard.value = 0
    dut.locked.value = 1
    dut.trim_cal.value = sum(code << (6 * k) for k, code in enumerate(calibrated))
    dut.sampler_error.value = 0
    dut.settle_words.value = SETTLE_WORDS
    dut.probe_words.value = PROBE_WORDS
    await reset([dut.rst_n], dut.clk)
    Samplers(dut, centres, half)
    await FallingEdge(dut.clk)
    dut.run.value = 1
    for words in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.done.value):
            break
    assert int(dut.done.value) == 1
    word = int(dut.trim.value)
    trims = [(word >> (6 * k)) & 63 for k in range(4)]
    spans = [(int(dut.span.value) >> (6 * k)) & 63 for k in range(4)]
    beyond = int(dut.beyond.value)
    dut._log.info(f"done after {words} word clocks: trims {trims} for centres {centres}, spans {spans}, beyond {beyond:04b}")
    return trims, spans, beyond, words


@cocotb.test()
async def centres_each_sampler(dut):
    """Each data sampler set midway between the codes where its errors start, all four at once."""
    calibrated = [20, 34, 40, 25]
    shift = [3, -2, 0, 6]
    centres = [c + s for c, s in zip(calibrated, shift)]
    trims, spans, beyond, words = await centre(dut, calibrated, centres, half=12)
    assert trims == centres
    assert spans == [25] * 4 and beyond == 0
    assert words <= 250


@cocotb.test()
async def edge_beyond_range(dut):
    """A sampler whose eye edge lies beyond the trim range is reported and set
    midway between its other edge and the end of the range."""
    calibrated = [30, 30, 55, 30]
    centres = [30, 30, 63, 30]
    trims, spans, beyond, _ = await centre(dut, calibrated, centres, half=12)
    assert beyond == 0b0100
    assert trims[0] == 30 and trims[2] == 56, "D2 midway between its lower edge (50) and code 63"
