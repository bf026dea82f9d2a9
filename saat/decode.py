"""Decoding of an incremental second-order conversion into mu."""

import numpy as np

CYCLE_HALF_PERIODS = 37
INT1_GAIN = 0.5  # Cs / Cint1
INT2_GAIN = 0.5  # Cs2 / Cint2


def coi_weights(cycles):
    """Weight of each bit in the second integrator's sum: bit j counts once for every later cycle."""
    if cycles < 2:
        raise ValueError(f"a conversion needs at least two cycles, not {cycles}")
    return np.arange(cycles - 1, -1, -1, dtype=float)


def mu_from_bits(bits, x2_residue, vbe, int1_gain=INT1_GAIN, int2_gain=INT2_GAIN):
    """mu = 2 dVBE / VBE(t) from the bits and the second integrator's final state.

    With x1 += g1 (2 dVBE - VBE b) and x2 += g2 x1 every cycle from zero, after N cycles
    x2 = g1 g2 (2 dVBE N(N-1)/2 - VBE sum (N-1-j) b_j), which is solved for mu here.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a sequence of 0 and 1")
    if not vbe > 0:
        raise ValueError(f"VBE(t) must be positive, not {vbe}")
    cycles = len(bits)
    weights = coi_weights(cycles)
    return float((weights @ bits + x2_residue / (int1_gain * int2_gain * vbe)) / weights.sum())


def mu_first_order(bits, x1_residue, vbe, int1_gain=INT1_GAIN):
    """The same from the ones count and the first integrator's final state alone."""
    bits = np.asarray(bits, dtype=float)
    if not vbe > 0:
        raise ValueError(f"VBE(t) must be positive, not {vbe}")
    return float((bits.sum() + x1_residue / (int1_gain * vbe)) / len(bits))


def run_loop(mu, cycles, vbe=0.5, x1_start=0.0, x2_start=0.0, offset=0.0):
    """Ideal CIFF loop as the circuit runs it: (bits, x1 after each transfer, x2 after each integration)."""
    dvbe = mu * vbe / 2
    x1, x2 = x1_start, x2_start
    bits, x1_trace, x2_trace = [], [], []
    for _ in range(cycles):
        x2 += INT2_GAIN * x1
        bit = int(x2 + x1 + offset > 0)
        x1 += INT1_GAIN * (2 * dvbe - vbe * bit)
        bits.append(bit)
        x1_trace.append(x1)
        x2_trace.append(x2)
    return np.array(bits), np.array(x1_trace), np.array(x2_trace)
