"""Clocks, resets and the APB master of the logic's cocotb tests"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from tb.apb import Apb  # noqa: F401  (the register block's requester, shared with tb/)

WORD_NS = 2          # 500 MHz word clock
PCLK_NS = 10         # 100 MHz APB clock


def word_clock(signal):
    """The word clock alone, for blocks in the word-clock domain."""
    return cocotb.start_soon(Clock(signal, WORD_NS, unit="ns").start())


class SliceClocks:
    """ck2 at 2 GHz and wclk = ck2 / 4, rising in the same time step as a ck2
    rising edge; stop() holds both low, as a stopped forwarded clock."""

    def __init__(self, ck2, wclk):
        self.ck2, self.wclk = ck2, wclk
        self.running = True
        self.rising = 0
        ck2.value = 0
        wclk.value = 0
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        while True:
            await Timer(250, unit="ps")
            if self.running:
                # both edges written in one time step
                self.ck2.value = 1
                if self.rising % 4 == 0:
                    self.wclk.value = 1
                if self.rising % 4 == 2:
                    self.wclk.value = 0
                self.rising += 1
            await Timer(250, unit="ps")
            self.ck2.value = 0

    def stop(self):
        self.running = False

    def start(self):
        self.running = True


async def reset(signals, clock, cycles=4):
    """Asserts the active-low resets, then releases them after some clock edges."""
    for signal in signals:
        signal.value = 0
    for _ in range(cycles):
        await RisingEdge(clock)
    await FallingEdge(clock)
    for signal in signals:
        signal.value = 1
    for _ in range(cycles):
        await RisingEdge(clock)
