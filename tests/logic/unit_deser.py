"""Deserialiser: the retimer's bit map into data and edge words"""

import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from drivers import SliceClocks, reset


@cocotb.test()
async def bit_map(dut):
    """data[i] is stream bit 2i and edge[i] stream bit 2i+1, oldest first, words in order."""
    rng = random.Random(9)
    stream = [rng.randint(0, 1) for _ in range(16 * 400)]
    clocks = SliceClocks(dut.ck2, dut.wclk)
    dut.rx.value = 0
    await reset([dut.rst_n, dut.ck2_rst_n], dut.wclk)

    # one ck2 cycle's sixteen bits on rx, launched after the falling edge
    async def drive():
        cycle = 0
        while cycle * 16 + 16 <= len(stream):
            await FallingEdge(dut.ck2)
            dut.rx.value = sum(bit << m for m, bit in enumerate(stream[16 * cycle:16 * cycle + 16]))
            cycle += 1

    cocotb.start_soon(drive())
    words = []
    for _ in range(60):
        await RisingEdge(dut.wclk)
        await ReadOnly()
        words.append((int(dut.data_word.value), int(dut.edge_word.value)))

    # the stream position of the first full word
    def expected(position):
        bits = stream[position:position + 64]
        data = sum(bits[2 * i] << i for i in range(32))
        edge = sum(bits[2 * i + 1] << i for i in range(32))
        return data, edge

    checked = words[10:]
    starts = [p for p in range(0, len(stream) - 64 * len(checked), 16) if expected(p) == checked[0]]
    assert len(starts) == 1, f"first word found at {len(starts)} stream positions"
    start = starts[0]
    dut._log.info(f"first checked word at stream bit {start} (ck2 cycle {start // 16})")
    for n, word in enumerate(checked):
        assert word == expected(start + 64 * n), f"word {n} off the bit map"
    dut._log.info(f"{len(checked)} words on the bit map")
    clocks.stop()
