"""Data sampler centring against samplers with known vertical eyes"""

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from drivers import reset, word_clock

DELAY = 5
SETTLE_WORDS = 4
PROBE_WORDS = 10


class Samplers:
    """Sampler k errs when its trim is more than half[k] codes from centre[k]."""

    def __init__(self, dut, centres, half):
        self.dut, self.centres = dut, centres
        self.half = list(half) if isinstance(half, (list, tuple)) else [half] * 4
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
                errors |= int(abs(trims[k] - self.centres[k]) > self.half[k]) << k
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


def reach(code):
    """The trim's shorter reach from a calibrated code."""
    return min(code, 63 - code)


@cocotb.test()
async def edge_beyond_range(dut):
    """A sampler whose eye edge lies beyond the trim range is reported; D2
    (code 55, reach 8) goes midway between its lower edge (code 50) and 55 + 8."""
    calibrated = [30, 30, 55, 30]
    centres = [30, 30, 63, 30]
    trims, spans, beyond, _ = await centre(dut, calibrated, centres, half=12)
    assert beyond == 0b0100
    assert trims[0] == 30 and trims[2] == 56


@cocotb.test()
async def eye_covers_whole_range(dut):
    """No errors at any code: each sampler keeps its calibrated trim (review
    item L1: the trims of tt's lane run went to 31 31 31 31)."""
    calibrated = [18, 15, 21, 41]
    centres = [40, 5, 31, 20]
    trims, spans, beyond, _ = await centre(dut, calibrated, centres, half=80)
    assert trims == calibrated
    assert spans == [63] * 4 and beyond == 0b1111


@cocotb.test()
async def one_edge_beyond(dut):
    """One edge found and one past an end of the range: the trim moves away
    from the found edge by half of the shorter reach less the found edge's
    reach, and not at all when the found edge lies past the shorter reach."""
    calibrated = [20, 50, 20, 40]
    centres = [60, 0, 0, 63]
    half = [45, 55, 58, 59]
    # found edges: D0 code 14, D1 code 56, D2 code 59, D3 code 3
    found = [20 - 14, 56 - 50, 59 - 20, 40 - 3]
    towards = [1, -1, -1, 1]                  # sign of the unreachable end
    trims, spans, beyond, _ = await centre(dut, calibrated, centres, half)
    assert beyond == 0b1111
    assert trims == [27, 46, 20, 40], "shifts +7, -4, 0, 0 (the old rule gave 38, 28, 29, 33)"
    for k in range(4):
        move = (trims[k] - calibrated[k]) * towards[k]
        assert 0 <= move <= max(0, reach(calibrated[k]) - found[k]) / 2 + 0.5, f"D{k} moved {move} codes"


@cocotb.test()
async def lane_edges_ss(dut):
    """Edges past the shorter reach, placed so that the old rule gives the
    trims of ss's lane run (29 28 30 33 from 20 17 22 40, review item L1):
    each sampler keeps its calibrated trim."""
    calibrated = [20, 17, 22, 40]
    centres = [0, 0, 0, 63]
    trims, spans, beyond, _ = await centre(dut, calibrated, centres, half=[58, 56, 59, 59])
    assert beyond == 0b1111
    assert trims == calibrated


@cocotb.test()
async def both_edges_past_reach(dut):
    """Both edges found, one past the shorter reach or at code 0: centred
    between them, unclipped."""
    calibrated = [10, 55, 32, 3]
    centres = [20, 45, 32, 12]
    trims, spans, beyond, _ = await centre(dut, calibrated, centres, half=[19, 15, 20, 9])
    assert beyond == 0
    assert trims == centres
    assert spans == [39, 31, 41, 19]
