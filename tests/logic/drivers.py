"""Clocks, resets and the APB master of the logic's cocotb tests"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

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


class Apb:
    """APB4 master on pclk; every transfer is bounded."""

    def __init__(self, dut, limit=64):
        self.dut = dut
        self.limit = limit
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.pstrb.value = 0
        dut.pprot.value = 0

    async def _transfer(self, address, write, data=0):
        # Requests change and pready is read on the falling edge: in Verilator
        # a signal read just after a rising edge already shows that edge's
        # register updates, and this block starts a transfer whenever psel is
        # high and it is idle.
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        dut.pstrb.value = 0xF if write else 0
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        for _ in range(self.limit):
            await ReadOnly()
            if int(dut.pready.value):
                break
            await FallingEdge(dut.pclk)
        else:
            raise AssertionError(f"APB transfer at 0x{address:02x} got no pready in {self.limit} clocks")
        value = int(dut.prdata.value)
        error = int(dut.pslverr.value)
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        assert not error, f"APB error at 0x{address:02x}"
        return value

    async def write(self, address, data):
        await self._transfer(address, True, data)

    async def read(self, address):
        return await self._transfer(address, False)
