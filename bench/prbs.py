"""PRBS7 stream, 16-bit words and PWL data sources for the lane benches."""

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Serial PRBS7 bits (x^7 + x^6 + 1) from a nonzero 7-bit seed state.

    Each step shifts the state left and feeds back stage 7 xor stage 6. The new
    bit is the output, so the all-ones state starts with six zeros.
    """
    if not 0 < seed < 128:
        raise ValueError(f"seed {seed} is not a nonzero 7-bit state")
    if count < 0:
        raise ValueError("negative bit count")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def words16(bits):
    """Pack a serial stream into 16-bit words, bit 16k+i into bit i of word k."""
    bits = list(bits)
    if len(bits) % 16:
        raise ValueError(f"{len(bits)} bits do not fill whole 16-bit words")
    words = []
    for start in range(0, len(bits), 16):
        word = 0
        for i, bit in enumerate(bits[start:start + 16]):
            if bit not in (0, 1):
                raise ValueError(f"bit {start + i} is {bit!r}, not 0 or 1")
            word |= bit << i
        words.append(word)
    return words


def word_bits(words, line):
    """One bench input line across the words: bit `line` of each word."""
    return [(word >> line) & 1 for word in words]


def pwl(values, period, delay, rise, vdd):
    """PWL source text for one data line, value k applied at delay + k*period.

    The line holds the first value from time 0. Each change is a linear edge of
    `rise` seconds that starts at delay + k*period. Only changes are written, in
    continuation lines of a few pairs each.
    """
    values = list(values)
    if not values:
        raise ValueError("no values")
    if any(value not in (0, 1) for value in values):
        raise ValueError("values must be 0 or 1")
    if not 0 < rise < period:
        raise ValueError(f"edge of {rise} s does not fit a {period} s period")
    if delay < 0:
        raise ValueError("negative delay")

    level = [0.0, float(vdd)]
    points = [(0.0, level[values[0]])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            edge = delay + k * period
            points.append((edge, level[values[k - 1]]))
            points.append((edge + rise, level[values[k]]))

    pairs = [f"{t:.12g} {v:.6g}" for t, v in points]
    lines = ["pwl(" + " ".join(pairs[:4])]
    for start in range(4, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[start:start + 4]))
    return "\n".join(lines) + ")"
