"""Phase detector: vote signs and qualification"""

import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from drivers import reset, word_clock


def votes(previous, current):
    """(early, late) over one word: edge[i] between data[i] and data[i+1]; the
    word's first vote uses the edge and last bit of the word before."""
    pd, pe = previous
    d, e = current
    bits = [(pd >> 31) & 1] + [(d >> i) & 1 for i in range(32)]
    edges = [(pe >> 31) & 1] + [(e >> i) & 1 for i in range(31)]
    early = late = 0
    for i in range(32):
        if bits[i] != bits[i + 1]:
            if edges[i] == bits[i]:
                early += 1
            else:
                late += 1
    return early, late


async def apply(dut, word):
    await FallingEdge(dut.clk)
    dut.data_word.value, dut.edge_word.value = word
    await RisingEdge(dut.clk)
    await ReadOnly()
    return int(dut.early.value), int(dut.late.value)


async def start(dut):
    word_clock(dut.clk)
    dut.data_word.value = 0
    dut.edge_word.value = 0
    await reset([dut.rst_n], dut.clk)


@cocotb.test()
async def vote_signs(dut):
    """An edge equal to the bit before is early (asks a higher code), equal to the bit after is late."""
    await start(dut)
    alternating = 0x55555555     # data[0] = 1, data[31] = 0: every pair differs
    await apply(dut, (alternating, alternating))
    early, late = await apply(dut, (alternating, alternating))
    dut._log.info(f"edges equal to the bit before: early {early}, late {late}")
    assert (early, late) == (32, 0)
    await apply(dut, (alternating, ~alternating & 0xFFFFFFFF))
    early, late = await apply(dut, (alternating, ~alternating & 0xFFFFFFFF))
    dut._log.info(f"edges equal to the bit after: early {early}, late {late}")
    assert (early, late) == (0, 32)


@cocotb.test()
async def qualification(dut):
    """No vote where neighbouring bits are equal, whatever the edge says."""
    await start(dut)
    for data in (0x00000000, 0xFFFFFFFF):
        await apply(dut, (data, 0))
        for edge in (0x00000000, 0xFFFFFFFF, 0x5A5A5A5A):
            early, late = await apply(dut, (data, edge))
            assert (early, late) == (0, 0), f"data {data:08x}, edge {edge:08x}: {early} early, {late} late"
    dut._log.info("flat words give no votes")
    # one transition a word: data 0x0000FFFF has one inside, one at the boundary
    await apply(dut, (0x0000FFFF, 0))
    early, late = await apply(dut, (0x0000FFFF, 0x00007FFF))
    assert (early, late) == votes((0x0000FFFF, 0), (0x0000FFFF, 0x00007FFF))
    dut._log.info(f"two transitions: early {early}, late {late}")


@cocotb.test()
async def random_words(dut):
    """Counts on random words against the reference."""
    await start(dut)
    rng = random.Random(1)
    previous = (0, 0)
    await apply(dut, previous)
    for n in range(400):
        word = (rng.getrandbits(32), rng.getrandbits(32))
        got = await apply(dut, word)
        assert got == votes(previous, word), f"word {n}: {got} against {votes(previous, word)}"
        previous = word
    dut._log.info("400 random words agree with the reference")
