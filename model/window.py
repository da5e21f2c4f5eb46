"""Leaky charge-sharing window of the Norcel correlator."""

import numpy as np

SEED = 0x7F
LENGTH = 127
C_RATIO = 200.0  # C_L / C_C


def m_sequence(seed=SEED, length=LENGTH):
    """Code bits of the 7-bit Fibonacci LFSR for x^7 + x^6 + 1, chip 0 first."""
    state = seed
    bits = []
    for _ in range(length):
        bits.append((state >> 6) & 1)
        state = ((state << 1) & 0x7F) | (((state >> 6) ^ (state >> 5)) & 1)
    return np.array(bits, dtype=int)


def share_ratio(c_ratio=C_RATIO):
    """a = C_L / (C_L + C_C)."""
    return c_ratio / (c_ratio + 1.0)


def chips(code, offset, polarity=1):
    """+1/-1 chip stream whose chip n carries code chip n + offset."""
    signs = 2 * np.asarray(code) - 1
    return polarity * np.roll(signs, -offset)


def correlate(code, shares, a, gain=None, start=(0.0, 0.0)):
    """Differential output after one period.

    Each share v_n goes to load P when code chip n is 1 and to load N when it
    is 0, where the load becomes a V + gain v. gain defaults to 1 - a; a = 1
    with gain = 1 is the window with no leak.
    """
    if gain is None:
        gain = 1.0 - a
    loads = [float(start[0]), float(start[1])]
    for bit, share in zip(code, shares):
        side = 0 if bit else 1
        loads[side] = a * loads[side] + gain * share
    return loads[0] - loads[1]


def offset_outputs(code, a, gain=None):
    """Output for a unit in-phase chip stream at every code offset."""
    return np.array([correlate(code, chips(code, k), a, gain) for k in range(len(code))])


def rank_offsets(outputs, count=3):
    """Off-peak offsets (all but 0) by output magnitude, worst first."""
    magnitude = np.abs(np.asarray(outputs, dtype=float))
    return sorted(range(1, len(magnitude)), key=lambda k: (-magnitude[k], k))[:count]


def worst_offsets(code, a, count=3):
    return rank_offsets(offset_outputs(code, a), count)
