"""Tap search against an eye model in interpolator codes"""

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from drivers import reset, word_clock

# word clocks from the code register to the errors they cause at the search's
# input: two in the slice model, deserialiser, PRBS7 checker
DELAY = 5
LATENCY_WORDS = 4
PROBE_WORDS = 10


def distance(code, centre):
    return (code - centre + 32) % 64 - 32


class Eye:
    """Error-free within half(tap) codes of the centre; outside, errored bits
    growing by severity(tap) a code."""

    def __init__(self, dut, centre, half, severity):
        self.dut, self.centre, self.half, self.severity = dut, centre, half, severity
        self.codes, self.taps = [], []
        cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            self.codes.append(int(dut.pi_code.value))
            self.taps.append(int(dut.tap.value))
            await FallingEdge(dut.clk)
            index = max(0, len(self.codes) - DELAY)
            code, tap = self.codes[index], self.taps[index]
            outside = abs(distance(code, self.centre)) - self.half(tap)
            dut.word_error.value = int(outside > 0)
            dut.error_bits.value = min(32, max(0, outside) * self.severity(tap))


async def search(dut, start_code, centre, half, severity=lambda tap: 3, limit=1000):
    word_clock(dut.clk)
    dut.run.value = 0
    dut.start_code.value = start_code
    dut.word_error.value = 0
    dut.error_bits.value = 0
    dut.latency_words.value = LATENCY_WORDS
    dut.probe_words.value = PROBE_WORDS
    await reset([dut.rst_n], dut.clk)
    eye = Eye(dut, centre, half, severity)
    await FallingEdge(dut.clk)
    dut.run.value = 1
    for words in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.done.value):
            break
    result = {name: int(getattr(dut, name).value) for name in ("pi_code", "tap", "no_eye", "eye_codes", "centre_code")}
    tried = sorted(set(eye.taps))
    dut._log.info(f"done after {words} word clocks; taps tried {tried}; {result}")
    assert int(dut.done.value) == 1, f"no result in {limit} word clocks"
    return result, tried, words


@cocotb.test()
async def widest_eye(dut):
    """Coarse 0, 5, 10, 15, then fine: picks the widest eye and centres the code on it."""
    result, tried, words = await search(dut, start_code=20, centre=23, half=lambda tap: max(-1, 9 - abs(tap - 6)))
    assert result["tap"] == 6 and result["pi_code"] == 23 and result["centre_code"] == 23
    assert result["eye_codes"] == 19 and result["no_eye"] == 0
    assert len(tried) <= 7
    assert words <= 1000


@cocotb.test()
async def eye_at_the_top(dut):
    """The widest eye at tap 15, across the code wrap."""
    result, tried, _ = await search(dut, start_code=62, centre=1, half=lambda tap: max(-1, tap // 2))
    assert result["tap"] == 15 and result["pi_code"] == 1 and result["eye_codes"] == 15
    assert len(tried) <= 7


@cocotb.test()
async def no_eye(dut):
    """Errors at every code and tap: no eye, tap 0, the locked code kept."""
    result, _, _ = await search(dut, start_code=40, centre=40, half=lambda tap: -1)
    assert result["no_eye"] == 1 and result["tap"] == 0 and result["pi_code"] == 40


@cocotb.test()
async def equal_eyes_fewer_errors(dut):
    """Equally wide eyes at every tap: the one with the fewest errored bits at its edges wins."""
    result, tried, _ = await search(dut, start_code=30, centre=30, half=lambda tap: 8,
                                    severity=lambda tap: abs(tap - 12) + 1)
    assert result["tap"] == 12 and result["eye_codes"] == 17 and result["pi_code"] == 30
    assert len(tried) <= 7
