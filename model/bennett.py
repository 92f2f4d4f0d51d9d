# ==============================================================================
# bennett.py           random BPSK spectrum and highest pulse rate
# ==============================================================================

import math

import numpy as np

from .records import ModelError

LIMIT_DBM_PER_MHZ = -41.3
BIN = 1e6                   # Hz, resolution of the density
SOLVER_STEPS = 80           # bisections on log(rate)
LOWEST_RATE = 1.0           # Hz
HIGHEST_RATE = 1e10         # Hz


def dbm(watts):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(watts) * 1e3)


# ------------------------------------------------------------------------------
# Bennett's formula
# ------------------------------------------------------------------------------

class Pulses:
    """The +1 and -1 pulses at the load. Each is a callable of frequency in Hz
    that returns (E V, E |V|^2) of its spectrum over the jitter."""

    def __init__(self, positive, negative, load):
        self.positive = positive
        self.negative = negative
        self.load = load

    def moments(self, frequency):
        """E P and E |P|^2 over equiprobable data and the jitter."""
        plus, minus = self.positive(frequency), self.negative(frequency)
        return (plus[0] + minus[0]) / 2, (plus[1] + minus[1]) / 2


def density(pulses, rate, frequency, moments=None):
    """One-sided power into the load in each 1 MHz bin centred on frequency,
    in W. The continuous part is R (E|P|^2 - |E P|^2) and each line at k R
    holds R^2 |E P(kR)|^2, both doubled for one side and divided by R_L."""
    f = np.asarray(frequency, dtype=float)
    mean, square = moments if moments is not None else pulses.moments(f)
    scale = 2 / pulses.load
    continuous = scale * rate * np.clip(square - np.abs(mean) ** 2, 0.0, None) * BIN

    if rate < BIN:
        # BIN / R lines in every bin, each sampling a smooth |E P|^2
        return continuous + scale * rate * BIN * np.abs(mean) ** 2

    # at most one line in a bin: the harmonic nearest the bin centre, if inside it
    harmonic = np.round(f / rate)
    line = harmonic * rate
    inside = (harmonic > 0) & (np.abs(line - f) <= BIN / 2)
    lines = np.zeros(f.shape)
    if inside.any():
        lines[inside] = scale * rate**2 * np.abs(pulses.moments(line[inside])[0]) ** 2
    return continuous + lines


def peak_dbm(pulses, rate, frequency, moments=None):
    return float(np.max(dbm(density(pulses, rate, frequency, moments))))


# ------------------------------------------------------------------------------
# Highest rate
# ------------------------------------------------------------------------------

def max_rate(pulses, frequency, limit=LIMIT_DBM_PER_MHZ):
    """Highest rate whose peak density stays at or under the limit, by
    bisection on log(rate) between rates known to pass and to fail."""
    moments = pulses.moments(np.asarray(frequency, dtype=float))
    low, high = LOWEST_RATE, HIGHEST_RATE
    if peak_dbm(pulses, low, frequency, moments) > limit:
        raise ModelError(f"density over {limit} dBm/MHz even at {low:g} pulses/s")
    if peak_dbm(pulses, high, frequency, moments) <= limit:
        raise ModelError(f"density under {limit} dBm/MHz even at {high:g} pulses/s")

    for _ in range(SOLVER_STEPS):
        middle = math.sqrt(low * high)
        if peak_dbm(pulses, middle, frequency, moments) <= limit:
            low = middle
        else:
            high = middle
    return low
