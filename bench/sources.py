"""Bench sources of the lane: the 1.25 GHz bench clock, the divider reset and the word lines."""

from bench import prbs

UI = 400e-12
PERIOD = 2 * UI
EDGE = 60e-12
WORD_PERIOD = 16 * UI
RESET_RELEASE = 2.0e-9
# words change about a divider chain's delay after the nominal ck156 rising
# edge, close to the real edge; the 16:8 latches close on the falling edge, so
# a change within a quarter word of the rising edge is safe at every corner
WORD_LAG = 0.8e-9
PRBS_SEED = 0x7F


def bench_clock(vdd, duty=0.5):
    """The bench clock from 50 ohm with 60 ps edges, rising from t = 0, duty at vdd/2."""
    if not 0.3 <= duty <= 0.7:
        raise ValueError(f"bench clock duty {duty} is outside 0.3 to 0.7")
    return ["* bench clock, 50 ohm, 60 ps edges",
            f"vck ck_src 0 pulse(0 {vdd} 0 {EDGE:.3g} {EDGE:.3g} {duty * PERIOD - EDGE:.4e} {PERIOD:.3g})",
            "rck ck_src ck_in 50"]


def divider_reset(vdd):
    return ["* divider reset",
            f"vrst rst_src 0 pwl(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + EDGE} 0)",
            "rrst rst_src rst 200"]


def word_lines(vdd, words):
    """The 16 word lines as the logic's output register sends them, from 100 ohm."""
    # the synchroniser lets the reset go on a ckr falling edge, and every divider
    # rises on the next ckr rising edge
    first_edge = (int(RESET_RELEASE / PERIOD) + 1.5) * PERIOD
    change = first_edge + WORD_LAG
    lines = ["* prbs words as the logic's output register sends them, 100 ohm and 60 ps edges"]
    for bit in range(16):
        values = prbs.word_bits(words, bit)
        lines.append(f"vd{bit} dsrc{bit} 0 " + prbs.pwl(values, WORD_PERIOD, change, EDGE, vdd))
        lines.append(f"rd{bit} dsrc{bit} d{bit} 100")
    return lines


def serialiser_sources(vdd, words, duty=0.5):
    """Bench clock, divider reset and the 16 word lines, as the logic would drive them."""
    return bench_clock(vdd, duty) + [""] + divider_reset(vdd) + [""] + word_lines(vdd, words)
