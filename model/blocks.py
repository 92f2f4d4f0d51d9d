# ==============================================================================
# blocks.py            model parameters from the block runs
# ==============================================================================

import dataclasses
import math

import numpy as np

from .pulse import Lobe, OutputNode, R_LOAD
from .records import ModelError

LOBES = 6
RAMP_SHARE = 0.8            # 10 to 90 % of a linear ramp
EDGE_LEVELS = (0.2, 0.8)    # of the lobe current's peak
BAND = (3.1e9, 4.9e9)       # Hz, where the output capacitance is read

LOBE_COLUMNS = (["time"] + [f"v(pn{n})" for n in range(LOBES)]
                + [f"i(vd{n})" for n in range(LOBES)] + [f"i(ve{n})" for n in range(LOBES)])
POLE_COLUMNS = ["frequency", "zd", "zd"]


# ------------------------------------------------------------------------------
# Combiner: lobe timing
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Timing:
    widths: tuple           # s, p0 to p5 at vdd/2
    gaps: tuple             # s, next rise less this fall
    rises: tuple            # s, p0 to p5, 10 to 90 %
    falls: tuple            # s, p0 to p5, 90 to 10 %
    tau: float              # s, stage delay from e1 to e6

    @property
    def starts(self):
        """Rise of each p at vdd/2, from that of p0."""
        return tuple(float(start) for start in
                     np.concatenate(([0.0], np.cumsum(np.add(self.widths[:-1], self.gaps)))))


def combiner_names():
    return ([f"width{n}_ps" for n in range(LOBES)] + [f"gap{n}_ps" for n in range(LOBES - 1)]
            + ["tau_ps"] + [f"model_rise{n}" for n in range(LOBES)] + [f"model_fall{n}" for n in range(LOBES)])


def combiner_measures():
    """Edges of each p, which the combiner bench does not print."""
    lines = []
    for n in range(LOBES):
        node = f"v(xcore.p{n})"
        lines.append(f".meas tran model_rise{n} trig {node} val='0.1*vdd' rise=1 targ {node} val='0.9*vdd' rise=1")
        lines.append(f".meas tran model_fall{n} trig {node} val='0.9*vdd' fall=1 targ {node} val='0.1*vdd' fall=1")
    return lines


def timing(values):
    found = Timing(tuple(values[f"width{n}_ps"] * 1e-12 for n in range(LOBES)),
                   tuple(values[f"gap{n}_ps"] * 1e-12 for n in range(LOBES - 1)),
                   tuple(values[f"model_rise{n}"] for n in range(LOBES)),
                   tuple(values[f"model_fall{n}"] for n in range(LOBES)),
                   values["tau_ps"] * 1e-12)
    for name in ("widths", "rises", "falls"):
        if min(getattr(found, name)) <= 0:
            raise ModelError(f"combiner: a pulse has no positive {name[:-1]}")
    if found.tau <= 0:
        raise ModelError("combiner: stage delay is not positive")
    return found


def lobe_settings(found):
    """Parameters of the lobe current deck that copy the combiner's p. The
    data bit changes 1 ns before each train, after the last lobe of the
    train before has settled."""
    reach = found.starts[-1] + found.widths[-1] + 4 * found.tau
    first = 2e-9
    second = first + max(3e-9, reach + 1.5e-9)
    settings = {"train1": first, "train2": second, "stop": second + reach}
    for n in range(LOBES):
        settings |= {f"start{n}": found.starts[n], f"width{n}": found.widths[n],
                     f"rampr{n}": found.rises[n] / RAMP_SHARE, f"rampf{n}": found.falls[n] / RAMP_SHARE}
    return settings


# ------------------------------------------------------------------------------
# Combiner mismatch samples: spread of lobe timing and width
# ------------------------------------------------------------------------------

def mismatch(samples):
    """(sigma of the lobe starts about their own centre, sigma of the widths),
    pooled over the six lobes."""
    if len(samples) < 2:
        raise ModelError(f"{len(samples)} mismatch samples, at least 2 needed")
    starts = np.array([sample.starts for sample in samples])
    starts -= starts.mean(axis=1, keepdims=True)
    widths = np.array([sample.widths for sample in samples])
    return (math.sqrt(np.mean(np.var(starts, axis=0, ddof=1))),
            math.sqrt(np.mean(np.var(widths, axis=0, ddof=1))))


# ------------------------------------------------------------------------------
# Lobe cells: current, edges and delays behind pn
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class LobeCurrent:
    current: float          # A, charge over the 50 % width, signed
    peak: float             # A, signed
    rise_ramp: float        # s, whole linear ramp
    fall_ramp: float        # s, whole linear ramp
    delay_on: float         # s, 50 % of the rise after pn's rise at vdd/2
    delay_off: float        # s, 50 % of the fall after pn's fall at vdd/2


def crossing(time, signal, level, start, rising, forward):
    """Time at which signal crosses level in the given direction, searching
    from index start forward or backward."""
    above = signal >= level
    edges = np.flatnonzero(above[1:] != above[:-1])
    edges = edges[above[edges + 1] == rising]
    edges = edges[edges >= start] if forward else edges[edges < start]
    if edges.size == 0:
        raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    k = edges[0] if forward else edges[-1]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def lobe_current(time, gate, current):
    """Figures of one lobe's differential drain current in one window."""
    half = gate.max() / 2
    top = int(np.argmax(gate))
    gate_rise = crossing(time, gate, half, top, True, False)
    gate_fall = crossing(time, gate, half, top, False, True)

    charge = np.trapezoid(current, time)
    sign = 1.0 if charge >= 0 else -1.0
    magnitude = sign * current
    peak_index = int(np.argmax(magnitude))
    peak = magnitude[peak_index]
    if peak <= 0:
        raise ModelError("lobe carries no current")

    def edge(share, rising):
        return crossing(time, magnitude, share * peak, peak_index, rising, not rising)

    # The current creeps over its last tenth, which a 10 to 90 % edge would
    # read as a slow ramp, so the ramps are taken from 20 to 80 %.
    low, high = EDGE_LEVELS
    on = edge(0.5, True)
    off = edge(0.5, False)
    return LobeCurrent(current=charge / (off - on), peak=sign * peak,
                       rise_ramp=(edge(high, True) - edge(low, True)) / (high - low),
                       fall_ramp=(edge(low, False) - edge(high, False)) / (high - low),
                       delay_on=on - gate_rise, delay_off=off - gate_fall)


def lobe_currents(data, train, found):
    """Each lobe of the train that starts at time train. The current that
    drives outp - outn is the one drawn from outn less the one from outp."""
    time = data[:, 0]
    slot = found.tau
    currents = []
    for n in range(LOBES):
        gate = data[:, 1 + n]
        dp_side, dn_side = data[:, 1 + LOBES + n], data[:, 1 + 2 * LOBES + n]
        drive = dp_side - dn_side if n % 2 == 0 else dn_side - dp_side
        begin = train + found.starts[n] - slot
        end = train + found.starts[n] + found.widths[n] + 3 * slot
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 10 or time[0] > begin or time[-1] < end:
            raise ModelError(f"lobe {n}: record does not cover {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
        currents.append(lobe_current(time[inside], gate[inside], drive[inside]))
    return currents


def check_signs(currents, first):
    signs = [1 if lobe.current > 0 else -1 for lobe in currents]
    expected = [first * (-1) ** n for n in range(len(currents))]
    if signs != expected:
        raise ModelError(f"lobe signs {signs}, expected {expected}")


def lobes(found, currents):
    """The model's lobes: each p of the combiner, moved by the lobe cell's
    delays and carrying its current and edges."""
    return [Lobe(start=start + current.delay_on,
                 width=width + current.delay_off - current.delay_on,
                 current=current.current, rise_ramp=current.rise_ramp, fall_ramp=current.fall_ramp, tap=n)
            for n, (start, width, current) in enumerate(zip(found.starts, found.widths, currents, strict=True))]


# ------------------------------------------------------------------------------
# Output node: resistance and capacitance
# ------------------------------------------------------------------------------

def output_node(data, load=R_LOAD):
    """R_D from the differential impedance at the lowest frequency, and the
    node capacitance as Im(1/Z_d)/omega averaged over the band."""
    frequency = data[:, 0]
    admittance = 1 / (data[:, 1] + 1j * data[:, 2])
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if not band.any():
        raise ModelError("output pole sweep misses 3.1 to 4.9 GHz")
    if frequency[0] > BAND[0] / 10:
        raise ModelError("output pole sweep starts too high for the resistance")

    resistance = 1 / admittance[0].real
    if not 0 < 2 * resistance < load:
        raise ModelError(f"differential resistance {resistance:.1f} ohm is outside 0 to {load / 2:g}")
    capacitance = float(np.mean(admittance[band].imag / (2 * np.pi * frequency[band])))
    if capacitance <= 0:
        raise ModelError("output capacitance is not positive")
    return OutputNode(resistance * load / (load - 2 * resistance), capacitance, load)


# ------------------------------------------------------------------------------
# Delay cell noise: jitter
# ------------------------------------------------------------------------------

NOISE_NAMES = ["slope_rise", "slope_fall", "noise_v", "trip_v"]


def half_stage_jitter(values):
    """Timing sigma of one half-stage, its rms noise from .noise over the
    slope of its rising and falling edges. This is an estimate, since
    ngspice has no periodic noise analysis."""
    noise = values["noise_v"]
    slopes = abs(values["slope_rise"]), abs(values["slope_fall"])
    if noise <= 0 or min(slopes) == 0:
        raise ModelError("delay cell noise or slope is not usable")
    return math.sqrt(sum((noise / slope) ** 2 for slope in slopes) / 2)
