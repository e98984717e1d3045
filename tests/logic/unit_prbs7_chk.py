"""PRBS7 checker: lock, injected errors, flat words"""

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from drivers import reset, word_clock
from prbs7 import words

LOCK_WORDS = 16


async def start(dut):
    word_clock(dut.clk)
    dut.data_word.value = 0
    dut.hold.value = 0
    dut.clear.value = 0
    dut.restart.value = 0
    dut.lock_words.value = LOCK_WORDS
    await reset([dut.rst_n], dut.clk)


async def apply(dut, word, clear=0, hold=None):
    """One word in; the checker's outputs after it."""
    await FallingEdge(dut.clk)
    dut.data_word.value = word
    dut.clear.value = clear
    if hold is not None:
        dut.hold.value = hold
    await RisingEdge(dut.clk)
    await ReadOnly()
    return {name: int(getattr(dut, name).value)
            for name in ("locked", "word_error", "sampler_error", "bit_errors", "word_errors")}


async def counted(dut):
    """The counters one word clock on: they add each word's errors a word clock late."""
    await RisingEdge(dut.clk)
    await ReadOnly()
    return {name: int(getattr(dut, name).value) for name in ("bit_errors", "word_errors")}


@cocotb.test()
async def locks_on_prbs7(dut):
    """Locks after lock_words clean words, from any phase of the sequence."""
    await start(dut)
    for skip in (0, 45, 101):
        sequence = words(60, skip=skip)
        locked_at = None
        for n, word in enumerate(sequence):
            out = await apply(dut, word, clear=int(n == 0))
            if out["locked"] and locked_at is None:
                locked_at = n
        dut._log.info(f"PRBS7 from bit {skip}: locked after word {locked_at}")
        assert locked_at is not None and locked_at <= LOCK_WORDS + 1
        assert out["sampler_error"] == 0 and out["word_error"] == 0


@cocotb.test()
async def counts_injected_errors(dut):
    """Errored bits count once each, at their data sampler (bit i: D(i mod 4))."""
    await start(dut)
    sequence = words(200)
    for word in sequence[:40]:
        await apply(dut, word)
    out = await apply(dut, sequence[40], clear=1)
    assert out["locked"] == 1
    injected = {41: [3, 17], 60: [0], 90: [5, 6, 7, 30]}
    total_bits = total_words = 0
    for n in range(41, 120):
        word = sequence[n]
        for bit in injected.get(n, []):
            word ^= 1 << bit
        out = await apply(dut, word)
        if n in injected:
            samplers = 0
            for bit in injected[n]:
                samplers |= 1 << (bit % 4)
            assert out["sampler_error"] == samplers, f"word {n}: samplers {out['sampler_error']:04b}, expected {samplers:04b}"
            total_bits += len(injected[n])
            total_words += 1
        else:
            assert out["sampler_error"] == 0
        assert out["locked"] == 1
    dut._log.info(f"injected {total_bits} bits in {total_words} words: counted {out['bit_errors']} bits, {out['word_errors']} words")
    assert (out["bit_errors"], out["word_errors"]) == (total_bits, total_words)


@cocotb.test()
async def flat_words_never_lock(dut):
    """All-zeros (a fixed point of the recurrence) and all-ones are errors and never lock."""
    await start(dut)
    for flat in (0x00000000, 0xFFFFFFFF):
        await apply(dut, flat, clear=1)
        for _ in range(100):
            out = await apply(dut, flat)
            assert out["locked"] == 0
            assert out["word_error"] == 1 and out["sampler_error"] == 0xF
        out = await counted(dut)
        dut._log.info(f"100 words of {flat:08x}: never locked, {out['word_errors']} errored words")
        assert out["word_errors"] == 100


@cocotb.test()
async def hold_keeps_lock(dut):
    """A held lock survives a probe's errors; released, a wrong sequence drops it."""
    await start(dut)
    sequence = words(150)
    for word in sequence[:30]:
        await apply(dut, word)
    for word in sequence[30:60]:
        out = await apply(dut, word ^ 0x0F0F0F0F, hold=1)
    assert out["locked"] == 1
    for word in sequence[60:80]:
        out = await apply(dut, word)
    assert out["locked"] == 1 and out["sampler_error"] == 0
    dut._log.info("held through 30 errored words, clean after")
    out = await apply(dut, sequence[80] ^ 0x0F0F0F0F, hold=0)
    assert out["locked"] == 0
    dut._log.info("released: 16 wrong bits in a word drop the lock")


@cocotb.test()
async def counters_saturate(dut):
    """The bit counter stops at 0xFFFF."""
    await start(dut)
    await apply(dut, 0xFFFFFFFF, clear=1)
    for _ in range(2100):
        await apply(dut, 0xFFFFFFFF)
    out = await counted(dut)
    dut._log.info(f"after 2100 flat words: {out['bit_errors']:#06x} bits, {out['word_errors']} words")
    assert out["bit_errors"] == 0xFFFF
    assert out["word_errors"] == 2100
