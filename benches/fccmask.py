# ==============================================================================
# fccmask.py          random BPSK rate under the FCC indoor mask
# ==============================================================================

import math
from typing import NamedTuple

import numpy as np

LOAD          = 100.0         # ohm, taken as the EIRP of a 0 dBi antenna
SEGMENT       = 1e6           # Hz, mask resolution bandwidth
TOP           = 20e9          # Hz, highest segment judged
LOWEST_RATE   = 100e3         # Hz, bracket of the search
HIGHEST_RATE  = 1e9           # Hz
STEPS         = 40            # bisections on log(rate)

# Indoor UWB mask (47 CFR 15.517), dBm in each 1 MHz from the lower edge
MASK_EDGES    = (960e6, 1610e6, 1990e6, 3100e6, 10600e6)
MASK_LEVELS   = (-41.3, -75.3, -53.3, -51.3, -41.3, -51.3)

# GPS bands, every line on its own in dBm
GPS_BANDS     = ((1164e6, 1240e6), (1559e6, 1610e6))
GPS_LEVEL     = -85.3

# Segments above TOP cannot bind. The lobes' ramps and the output pole put the
# density there more than 30 dB under its peak near 4 GHz, which a passing
# rate holds under -41.3 dBm, so they stay far under their -51.3 dBm. The
# tests check that a top of 60 GHz gives the same rate.


class MaskError(Exception):
    pass


class Limit(NamedTuple):
    rate: float             # Hz, highest mean rate under the mask
    bound: float            # Hz, binding segment centre or line
    gps: bool               # the binding item is a GPS line


class Excess(NamedTuple):
    decibels: float         # worst power over its level
    frequency: float        # Hz, segment centre or line
    gps: bool


def dbm(watts):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(watts) * 1e3)


def mask_level(frequency):
    """Mask in dBm for the segment whose lower edge is frequency."""
    return np.asarray(MASK_LEVELS)[np.searchsorted(MASK_EDGES, frequency, side="right")]


def in_gps_band(frequency):
    f = np.asarray(frequency)
    return np.logical_or.reduce([(f >= low) & (f <= high) for low, high in GPS_BANDS])


# ------------------------------------------------------------------------------
# Fourier transform at a row of frequencies
# ------------------------------------------------------------------------------

def transform(v, step, start, spacing, count):
    """P(f) = step sum_n v[n] exp(-j 2 pi f n step) at f = start + m spacing,
    m = 0 .. count - 1, by Bluestein's chirp convolution."""
    size = v.size
    n = np.arange(size)

    # n m = (n^2 + m^2 - (m - n)^2) / 2
    def chirp(k):
        return np.exp(-1j * np.pi * np.mod(spacing * step * k.astype(float) ** 2, 2.0))

    shifted = v * np.exp(-2j * np.pi * np.mod(start * step * n, 1.0)) * chirp(n)
    length = 1 << (size + count - 2).bit_length()
    kernel = np.zeros(length, dtype=complex)
    kernel[:count] = np.conj(chirp(np.arange(count)))
    kernel[length - size + 1:] = np.conj(chirp(np.arange(size - 1, 0, -1)))
    product = np.fft.ifft(np.fft.fft(shifted, length) * np.fft.fft(kernel))
    return step * chirp(np.arange(count)) * product[:count]


# ------------------------------------------------------------------------------
# Random BPSK against the mask
# ------------------------------------------------------------------------------

class Spectrum:
    """Random BPSK of the +1 and -1 pulses, each sampled at step from its
    own clk edge. With E P = (P+ + P-)/2 and E|P|^2 = (|P+|^2 + |P-|^2)/2,
    a mean rate R gives the one-sided continuous density
    (2 / R_L) R (E|P|^2 - |E P|^2) and a line of (2 / R_L) R^2 |E P(kR)|^2
    at every k R."""

    def __init__(self, positive, negative, step, top=TOP):
        self.positive = checked(positive, "+1 pulse")
        self.negative = checked(negative, "-1 pulse")
        if self.positive.size != self.negative.size:
            raise MaskError(f"+1 pulse has {self.positive.size} samples, -1 pulse {self.negative.size}")
        if not step > 0:
            raise MaskError(f"sample step {step} s")
        if top < SEGMENT:
            raise MaskError(f"top frequency {top:g} Hz is under one segment")
        self.step = step
        self.count = round(top / SEGMENT)
        self.lower = SEGMENT * np.arange(self.count)
        self.level = mask_level(self.lower)

        # continuous energy in each segment, Simpson's rule on its edges and centre
        mean, square = self.moments(0.0, SEGMENT / 2, 2 * self.count + 1)
        density = (2 / LOAD) * np.clip(square - np.abs(mean) ** 2, 0.0, None)
        self.continuous = SEGMENT / 6 * (density[0:-1:2] + 4 * density[1::2] + density[2::2])

    def moments(self, start, spacing, count):
        plus = transform(self.positive, self.step, start, spacing, count)
        minus = transform(self.negative, self.step, start, spacing, count)
        return (plus + minus) / 2, (np.abs(plus) ** 2 + np.abs(minus) ** 2) / 2

    def lines(self, rate):
        """Frequency and power in W of every line under the top segment's edge."""
        count = int(self.count * SEGMENT / rate) + 1
        frequency = rate * np.arange(1, count + 1)
        mean, _ = self.moments(rate, rate, count)
        inside = np.round(frequency) < self.count * SEGMENT
        return frequency[inside], (2 / LOAD) * rate**2 * np.abs(mean[inside]) ** 2

    def segments(self, rate, lines=None):
        """Power in W in each segment, continuous part and lines."""
        frequency, power = lines if lines is not None else self.lines(rate)
        index = np.floor(np.round(frequency) / SEGMENT).astype(int)
        return rate * self.continuous + np.bincount(index, power, minlength=self.count)

    def highest_rate(self):
        """Highest mean rate under the mask and what binds it, by bisection on
        log(rate) between rates known to pass and to fail."""
        low, high = LOWEST_RATE, HIGHEST_RATE

        worst = self.excess(low)
        if worst.decibels > 0:
            raise MaskError(f"over the mask even at {low / 1e6:g} MHz, "
                            f"by {worst.decibels:.2f} dB at {worst.frequency / 1e6:.1f} MHz")
        binding = self.excess(high)
        if binding.decibels <= 0:
            raise MaskError(f"under the mask even at {high / 1e6:g} MHz")

        for _ in range(STEPS):
            middle = math.sqrt(low * high)
            found = self.excess(middle)
            if found.decibels <= 0:
                low = middle
            else:
                high, binding = middle, found
        return Limit(low, binding.frequency, binding.gps)

    def excess(self, rate):
        """Worst item over its level, the segments and the GPS lines."""
        frequency, power = self.lines(rate)
        over = dbm(self.segments(rate, (frequency, power))) - self.level
        worst = int(np.argmax(over))
        found = Excess(float(over[worst]), float(self.lower[worst] + SEGMENT / 2), False)

        gps = in_gps_band(np.round(frequency))
        if gps.any():
            line_over = dbm(power[gps]) - GPS_LEVEL
            line = int(np.argmax(line_over))
            if line_over[line] > found.decibels:
                found = Excess(float(line_over[line]), float(frequency[gps][line]), True)
        return found


def checked(v, name):
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size < 2:
        raise MaskError(f"{name}: {v.size} samples")
    if not np.all(np.isfinite(v)):
        raise MaskError(f"{name}: non-finite sample")
    return v


# ------------------------------------------------------------------------------
# Highest rate
# ------------------------------------------------------------------------------

def highest_rate(positive, negative, step, top=TOP):
    """Highest mean rate under the mask of the +1 and -1 pulses."""
    return Spectrum(positive, negative, step, top).highest_rate()
