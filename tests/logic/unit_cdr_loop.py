"""Clock recovery loop against a phase model with the slice's latency"""

import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from drivers import reset, word_clock

UPDATE_WORDS = 8
LATENCY_WORDS = 4
# A window takes its update_words of votes, then the update's five stages.
WINDOW_WORDS = UPDATE_WORDS + 5
# Word clocks from the loop's code register to the votes that show the new
# code at its input: two in the slice model, deserialiser, phase detector.
DELAY = 5


def distance(code, lock):
    """Signed code distance on the 64-code circle."""
    return (code - lock + 32) % 64 - 32


class PhaseModel:
    """Votes of a lane locked at code `lock`: early below it (asks a higher
    code), late above it, mixed within a code of it."""

    def __init__(self, dut, lock, votes_a_word=16, seed=3):
        self.dut, self.lock, self.votes_a_word = dut, lock, votes_a_word
        self.rng = random.Random(seed)
        self.codes = []
        self.task = cocotb.start_soon(self._run())

    def early_votes(self, seen):
        early_probability = min(1.0, max(0.0, 0.5 - 0.35 * distance(seen, self.lock)))
        return sum(self.rng.random() < early_probability for _ in range(self.votes_a_word))

    async def _run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            self.codes.append(int(dut.code.value))
            await FallingEdge(dut.clk)
            seen = self.codes[max(0, len(self.codes) - DELAY)]
            early = self.early_votes(seen)
            dut.early.value = early
            dut.late.value = self.votes_a_word - early


class JitterModel(PhaseModel):
    """Votes of a lane whose edge lies at `lock`, a fraction of a code allowed:
    each vote samples at the code seen plus Gaussian jitter of sigma codes,
    early before the edge."""

    def __init__(self, dut, lock, sigma, votes_a_word=16, seed=3):
        self.sigma = sigma
        super().__init__(dut, lock, votes_a_word, seed)

    def early_votes(self, seen):
        offset = distance(seen, self.lock)
        return sum(offset + self.rng.gauss(0.0, self.sigma) < 0 for _ in range(self.votes_a_word))


def settings(dut):
    dut.update_words.value = UPDATE_WORDS
    dut.latency_words.value = LATENCY_WORDS
    dut.integral_shift.value = 6
    dut.lock_updates.value = 8
    dut.min_votes.value = 16


async def start(dut, lock, votes_a_word=16, seed=3):
    word_clock(dut.clk)
    dut.run.value = 0
    dut.freeze.value = 0
    dut.early.value = 0
    dut.late.value = 0
    settings(dut)
    await reset([dut.rst_n], dut.clk)
    model = PhaseModel(dut, lock, votes_a_word, seed)
    await FallingEdge(dut.clk)
    dut.run.value = 1
    return model


async def watch(dut, words):
    """The code after each of `words` word clocks."""
    codes = []
    for _ in range(words):
        await RisingEdge(dut.clk)
        await ReadOnly()
        codes.append(int(dut.code.value))
    return codes


def changes(codes):
    return [i for i in range(1, len(codes)) if codes[i] != codes[i - 1]]


@cocotb.test()
async def steps_toward_offset(dut):
    """From code 0 to a lock at 20: one code a step, at most one step per update."""
    await start(dut, lock=20)
    codes = await watch(dut, 40 * WINDOW_WORDS)
    moves = changes(codes)
    for i in moves:
        assert abs(distance(codes[i], codes[i - 1])) == 1, f"a step of {distance(codes[i], codes[i - 1])} codes"
    gaps = [b - a for a, b in zip(moves, moves[1:])]
    assert min(gaps) >= WINDOW_WORDS, f"two steps {min(gaps)} word clocks apart"
    arrival = next(i for i, code in enumerate(codes) if abs(distance(code, 20)) <= 1)
    dut._log.info(f"within a code of 20 after {arrival} word clocks, {len(moves)} steps, closest steps {min(gaps)} apart")
    assert arrival <= (20 + 4) * WINDOW_WORDS
    assert int(dut.locked.value) == 1


@cocotb.test()
async def steps_the_short_way(dut):
    """From code 0 to a lock at 50 the short way, down through 63."""
    await start(dut, lock=50)
    codes = await watch(dut, 25 * WINDOW_WORDS)
    assert 58 <= codes[40] <= 63, f"code {codes[40]} after 40 word clocks"
    arrival = next(i for i, code in enumerate(codes) if abs(distance(code, 50)) <= 1)
    dut._log.info(f"within a code of 50 after {arrival} word clocks (14 codes down)")
    assert arrival <= (14 + 4) * WINDOW_WORDS


@cocotb.test()
async def dithers_one_code(dut):
    """In lock the code dithers within one code of the lock point: at most 3 codes peak to peak."""
    await start(dut, lock=37)
    await watch(dut, 50 * WINDOW_WORDS)
    codes = await watch(dut, 100 * WINDOW_WORDS)
    low = min(distance(code, 37) for code in codes)
    high = max(distance(code, 37) for code in codes)
    dut._log.info(f"code over 100 updates in lock: {37 + low} to {37 + high} ({high - low + 1} codes)")
    assert high - low + 1 <= 3
    assert int(dut.locked.value) == 1


@cocotb.test()
async def freezes_at_mean(dut):
    """Freeze sets the code to the mean of the dither and holds it while votes go on."""
    await start(dut, lock=12)
    await watch(dut, 400)
    codes = await watch(dut, 200)
    mean = sum(distance(code, 12) for code in codes) / len(codes) + 12
    await FallingEdge(dut.clk)
    dut.freeze.value = 1
    held = await watch(dut, 400)
    frozen = held[2]
    dut._log.info(f"mean of the dither {mean:.2f}, frozen code {frozen}")
    assert all(code == frozen for code in held[2:]), "the frozen code moved"
    assert abs(frozen - mean) <= 1.0
    assert min(codes) <= frozen <= max(codes)


@cocotb.test()
async def no_transitions(dut):
    """A window with fewer qualified votes than min_votes: no step, no lock, "no transitions"."""
    await start(dut, lock=30, votes_a_word=0)
    codes = await watch(dut, 100)
    dut._log.info(f"no votes: no_transitions {int(dut.no_transitions.value)}, code {codes[-1]}, locked {int(dut.locked.value)}")
    assert int(dut.no_transitions.value) == 1
    assert int(dut.locked.value) == 0
    assert len(set(codes)) == 1


@cocotb.test()
async def few_transitions(dut):
    """Three votes a word over the four counted words of a window is under min_votes = 16."""
    await start(dut, lock=30, votes_a_word=3)
    codes = await watch(dut, 100)
    assert int(dut.no_transitions.value) == 1
    assert len(set(codes)) == 1
    dut._log.info("twelve votes a window: no transitions, no step")


# lock at any lock point (J1)
JITTER_CODES = 1.0
LOCK_SEEDS = 20
LOCK_LIMIT_WORDS = 1000


@cocotb.test()
async def locks_on_and_between_codes(dut):
    """With one code sigma of vote jitter, a lock point on a code and one half-way
    between codes each lock within 1000 word clocks for each of 20 seeds."""
    word_clock(dut.clk)
    dut.early.value = 0
    dut.late.value = 0
    dut.freeze.value = 0
    settings(dut)
    missed = []
    for lock in (37.0, 37.5):
        taken = []
        for seed in range(1, LOCK_SEEDS + 1):
            # from reset, code 0: 26 or 27 codes down to the lock point
            dut.run.value = 0
            await reset([dut.rst_n], dut.clk)
            model = JitterModel(dut, lock, JITTER_CODES, seed=seed)
            await FallingEdge(dut.clk)
            dut.run.value = 1
            words = None
            for n in range(1, LOCK_LIMIT_WORDS + 1):
                await RisingEdge(dut.clk)
                await ReadOnly()
                if int(dut.locked.value):
                    words = n
                    break
            model.task.cancel()
            await FallingEdge(dut.clk)
            taken.append(words)
            if words is None:
                missed.append((lock, seed))
        locked = [w for w in taken if w is not None]
        dut._log.info(f"lock point {lock}: {len(locked)} of {LOCK_SEEDS} seeds locked, "
                      f"word clocks {taken}, slowest {max(locked) if locked else None}")
    assert not missed, f"no lock within {LOCK_LIMIT_WORDS} word clocks at (lock point, seed) {missed}"
