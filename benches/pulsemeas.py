# ==============================================================================
# pulsemeas.py        figures of the pulse generator transient bench
# ==============================================================================

import math
import os
from typing import NamedTuple

import numpy as np

import fccmask

STEP        = 1e-12             # s, resampling grid
WINDOW      = 20e-9             # s, one clock period for each pulse
SPAN        = 3e-9              # s, DFT span from the clk edge
RESOLUTION  = 1e6               # Hz, zero-padded DFT bin
LOBE_LEVEL  = 0.1               # of the pulse peak |v|
BW_LEVEL    = 0.1               # of the peak density, -10 dB
BAND        = (3.1e9, 4.9e9)    # Hz
COLUMNS     = ("time", "v(clk)", "v(outp)", "v(outn)")


class MeasureError(Exception):
    pass


class Record(NamedTuple):
    time: np.ndarray
    clk: np.ndarray
    outp: np.ndarray
    outn: np.ndarray


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record_path(argv, default_name):
    """The record named on the command line, else default_name in the run
    folder that signoff gives in SIGNOFF_DIR."""
    if len(argv) > 2:
        raise MeasureError(f"usage: {os.path.basename(argv[0])} [FILE]")
    if len(argv) == 2:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no file named and SIGNOFF_DIR is not set")
    return os.path.join(folder, default_name)


def read_text(path):
    try:
        with open(path, encoding="ascii") as stream:
            return stream.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")


def read_record(path):
    return parse_record(read_text(path).splitlines(), path)


def parse_record(lines, name="record"):
    return Record(*parse_table(lines, COLUMNS, name).T)


def parse_table(lines, columns, name="record"):
    """Rows of a wrdata file whose header names exactly `columns`."""
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{name}: empty file")

    # header
    number, header = numbered[0]
    if tuple(word.lower() for word in header) != tuple(columns):
        raise MeasureError(f"{name}: line {number}: header is '{' '.join(header)}', "
                           f"expected '{' '.join(columns)}'")

    # rows
    rows = []
    for number, words in numbered[1:]:
        if len(words) != len(columns):
            raise MeasureError(f"{name}: line {number}: {len(words)} values, expected {len(columns)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{name}: line {number}: not a number in '{' '.join(words)}'")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{name}: line {number}: non-finite value")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{name}: {len(rows)} data rows")

    # time order
    data = np.array(rows)
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        raise MeasureError(f"{name}: time goes backwards after data row {backwards[0] + 1}")
    return data


# ------------------------------------------------------------------------------
# Clock edges and windows
# ------------------------------------------------------------------------------

def rising_edges(time, clk):
    level = (clk.min() + clk.max()) / 2
    below = clk < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - clk[index]) / (clk[index + 1] - clk[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window(time, signal, start, span=WINDOW):
    # Each window is resampled on its own 1 ps grid from its clk edge, so
    # latency and skew carry no rounding of the edge to a global grid.
    grid = start + STEP * np.arange(round(span / STEP))
    if grid[-1] > time[-1]:
        raise MeasureError(f"window from {start * 1e9:.3f} ns runs past the end "
                           f"of the data at {time[-1] * 1e9:.3f} ns")
    v = np.interp(grid, time, signal)
    return v - np.median(v)


def peak(v):
    value = np.max(np.abs(v))
    if value == 0:
        raise MeasureError("flat pulse, peak |v| is zero")
    return value


# ------------------------------------------------------------------------------
# Lobes
# ------------------------------------------------------------------------------

def lobe_signs(v, level):
    beyond = np.where(v > level, 1, np.where(v < -level, -1, 0))
    bounds = np.concatenate(([0], np.flatnonzero(np.diff(beyond)) + 1, [len(v)]))

    signs = []
    last_stop = 0
    for start, stop in zip(bounds[:-1], bounds[1:]):
        sign = beyond[start]
        if sign == 0:
            continue

        # same-sign runs with no zero crossing between them are one lobe
        between = v[last_stop:start]
        if signs and signs[-1] == sign and not np.any(between * sign < 0):
            last_stop = stop
            continue
        signs.append(int(sign))
        last_stop = stop
    return signs


def lobe_count(positive, negative):
    plus = lobe_signs(positive, LOBE_LEVEL * np.max(np.abs(positive)))
    minus = lobe_signs(negative, LOBE_LEVEL * np.max(np.abs(negative)))

    if not plus:
        return 0, "no lobe in the +1 pulse"
    if plus[0] < 0:
        return 0, "first lobe of the +1 pulse is negative"
    for index in range(1, len(plus)):
        if plus[index] == plus[index - 1]:
            return 0, f"lobes {index} and {index + 1} of the +1 pulse have the same sign"
    if len(minus) != len(plus):
        return 0, f"-1 pulse has {len(minus)} lobes against {len(plus)} in the +1 pulse"
    for index, (first, second) in enumerate(zip(plus, minus), 1):
        if first != -second:
            return 0, f"lobe {index} of the -1 pulse has the sign of its +1 partner"
    return len(plus), None


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def energy_density(v, step=STEP, resolution=RESOLUTION):
    size = round(1 / (step * resolution))
    spectrum = np.fft.rfft(v, n=size) * step
    frequency = resolution * np.arange(spectrum.size)
    return frequency, np.abs(spectrum) ** 2


def crossing(f1, e1, f2, e2, level):
    return f1 + (level - e1) / (e2 - e1) * (f2 - f1)


def spectral_figures(v):
    f, esd = energy_density(v)
    if esd[1:].max() == 0:
        raise MeasureError("+1 pulse has no energy in its first 3 ns")

    # peak over f > 0
    top = 1 + np.argmax(esd[1:])
    level = BW_LEVEL * esd[top]

    # -10 dB band around the peak
    below = np.flatnonzero(esd[:top] < level)
    if below.size:
        k = below[-1]
        low = crossing(f[k], esd[k], f[k + 1], esd[k + 1], level)
    else:
        low = f[0]
    above = np.flatnonzero(esd[top:] < level)
    if above.size:
        k = top + above[0]
        high = crossing(f[k - 1], esd[k - 1], f[k], esd[k], level)
    else:
        high = f[-1]

    # share in the band, 0 to Nyquist
    band = (f >= BAND[0]) & (f <= BAND[1])
    share = esd[band].sum() / esd.sum()

    return f[top], high - low, 100 * share


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def latency(v):
    magnitude = np.abs(v)
    level = LOBE_LEVEL * peak(v)
    k = np.flatnonzero(magnitude > level)[0]
    if k == 0:
        return 0.0
    return STEP * crossing(k - 1, magnitude[k - 1], k, magnitude[k], level)


def skew(positive, negative):
    # refuse flat pulses
    peak(positive), peak(negative)

    # c[k] = sum over t of a(t) b(t + k), zero padded to 2n against wrap-around
    a, b = positive, -negative
    n = a.size
    c = np.fft.irfft(np.conj(np.fft.rfft(a, 2 * n)) * np.fft.rfft(b, 2 * n), 2 * n)
    correlation = np.concatenate((c[n + 1:], c[:n]))
    lags = np.arange(-(n - 1), n)

    # parabola through the peak and its neighbours
    k = np.argmax(correlation)
    shift = 0.0
    if 0 < k < correlation.size - 1:
        left, middle, right = correlation[k - 1:k + 2]
        curvature = left - 2 * middle + right
        if curvature < 0:
            shift = 0.5 * (left - right) / curvature
    return STEP * (lags[k] + shift)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def judged_pulses(record):
    """The +1 and -1 pulses, v(outp) - v(outn) in the windows of the third
    and fourth rising clk edges, which have the same history."""
    edges = rising_edges(record.time, record.clk)
    if edges.size < 4:
        raise MeasureError(f"{edges.size} rising clk edges, at least 4 needed")
    diff = record.outp - record.outn
    return window(record.time, diff, edges[2]), window(record.time, diff, edges[3])


def measure(record):
    """Return (figures, notes, problems): figures in print order, notes on
    figures that were computed, problems for figures that could not be."""
    positive, negative = judged_pulses(record)
    span = round(SPAN / STEP)

    figures, notes, problems = {}, [], []

    def attempt(names, compute):
        try:
            values = compute()
        except MeasureError as error:
            problems.append(f"{', '.join(names)}: {error}")
            return
        figures.update((name, float(value)) for name, value in zip(names, values))

    def mask():
        try:
            limit = fccmask.highest_rate(positive[:span], negative[:span], STEP)
        except fccmask.MaskError as error:
            raise MeasureError(error)
        return limit.rate / 1e6, limit.bound / 1e6, int(limit.gps)

    def spectrum():
        fpeak, bw10, inband = spectral_figures(positive[:span])
        return fpeak / 1e9, bw10 / 1e6, inband

    # lobes
    figures["lobes"], reason = lobe_count(positive, negative)
    if reason:
        notes.append(f"lobes = 0: {reason}")

    # amplitude and spectrum
    attempt(["vpp_diff"], lambda: [min(np.ptp(positive), np.ptp(negative))])
    attempt(["fpeak_ghz", "bw10_mhz", "inband_pct"], spectrum)
    attempt(["sum_pct"], lambda: [100 * np.max(np.abs(positive + negative)) / peak(positive)])

    # timing
    attempt(["latency_pos_ps"], lambda: [1e12 * latency(positive)])
    attempt(["latency_neg_ps"], lambda: [1e12 * latency(negative)])
    attempt(["skew_ps"], lambda: [1e12 * skew(positive, negative)])

    # FCC indoor mask
    attempt(["fcc_rate_mhz", "fcc_bound_mhz", "fcc_bound_gps"], mask)
    return figures, notes, problems
