"""PRBS7 words for the tests: x^7 + x^6 + 1 as the model's lane bench makes it"""


def prbs7(count, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def words(count, seed=0x7F, skip=0):
    """count 32-bit words, bit i of a word the i-th bit in time."""
    bits = prbs7(32 * count + skip, seed)[skip:]
    return [sum(bits[32 * n + i] << i for i in range(32)) for n in range(count)]
