# ==============================================================================
# pulse.py             lobes, output node and spectrum of one pulse
# ==============================================================================

import dataclasses

import numpy as np

R_LOAD = 100.0              # ohm, differential antenna load


@dataclasses.dataclass(frozen=True)
class Lobe:
    start: float            # s, middle of the rising ramp
    width: float            # s, middle of the rising ramp to middle of the falling one
    current: float          # A, signed as it drives outp - outn
    rise_ramp: float        # s, whole linear ramp, 0 to 100 %
    fall_ramp: float        # s, whole linear ramp, 100 to 0 %
    tap: int = 0            # tap whose falling edge starts the lobe


@dataclasses.dataclass(frozen=True)
class OutputNode:
    drain_resistance: float     # ohm, R_D of each side
    capacitance: float          # F, each output node to ground
    load: float = R_LOAD

    @property
    def resistance(self):
        """Differential load seen by the lobe currents, R_D || R_L/2."""
        return self.drain_resistance * self.load / (2 * self.drain_resistance + self.load)

    @property
    def time_constant(self):
        # In differential mode each node sees R_D || R_L/2 and its own capacitance.
        return self.resistance * self.capacitance


# ------------------------------------------------------------------------------
# Pulse in time
# ------------------------------------------------------------------------------

def filtered_step(time, ramp, tau):
    """Unit step with a linear ramp of the given duration starting at time 0,
    through a first-order pole of time constant tau."""
    t = np.asarray(time, dtype=float)
    if ramp <= 0 and tau <= 0:
        return (t >= 0).astype(float)
    if tau <= 0:
        return np.clip(t / ramp, 0.0, 1.0)
    after = np.clip(t, 0.0, None)
    if ramp <= 0:
        return np.where(t > 0, -np.expm1(-after / tau), 0.0)
    inside = np.clip(t, 0.0, ramp)
    on_ramp = inside / ramp + (tau / ramp) * np.expm1(-inside / tau)
    # past the ramp: 1 - (tau/ramp)(exp(ramp/tau) - 1) exp(-t/tau), written without overflow
    beyond = np.maximum(after, ramp)
    past = 1.0 - (tau / ramp) * (np.exp((ramp - beyond) / tau) - np.exp(-beyond / tau))
    return np.where(t <= 0, 0.0, np.where(t <= ramp, on_ramp, past))


def lobe_voltage(lobe, node, time):
    rising = lobe.start - lobe.rise_ramp / 2
    falling = lobe.start + lobe.width - lobe.fall_ramp / 2
    tau = node.time_constant
    return node.resistance * lobe.current * (filtered_step(time - rising, lobe.rise_ramp, tau)
                                             - filtered_step(time - falling, lobe.fall_ramp, tau))


def pulse(lobes, node, time):
    """Differential output v(outp) - v(outn) of one pulse."""
    return sum(lobe_voltage(lobe, node, time) for lobe in lobes)


# ------------------------------------------------------------------------------
# Spectrum of one pulse
# ------------------------------------------------------------------------------

def node_response(node, frequency):
    return node.resistance / (1 + 2j * np.pi * np.asarray(frequency) * node.time_constant)


def lobe_spectrum(lobe, frequency):
    """Fourier transform of the lobe current, I (rise - fall) / (j omega),
    where each ramp's derivative gives a sinc."""
    f = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * f
    rise = np.sinc(f * lobe.rise_ramp) * np.exp(-1j * omega * lobe.start)
    fall = np.sinc(f * lobe.fall_ramp) * np.exp(-1j * omega * (lobe.start + lobe.width))
    safe = np.where(omega == 0, 1.0, omega)
    return np.where(omega == 0, lobe.current * lobe.width, lobe.current * (rise - fall) / (1j * safe))


def spectrum(lobes, node, frequency):
    return node_response(node, frequency) * sum(lobe_spectrum(lobe, frequency) for lobe in lobes)


# ------------------------------------------------------------------------------
# Jitter of the delay line
# ------------------------------------------------------------------------------

def half_stages(tap):
    """Half-stages between clk and tap n: stage 0, then two for each delay cell."""
    return 1 + 2 * tap


def edges(lobes, frequency):
    """Each lobe as its two current steps: (spectrum, tap) for the rise on
    tap n and the fall on tap n + 1."""
    f = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * f
    found = []
    for lobe in lobes:
        rise = np.sinc(f * lobe.rise_ramp) * np.exp(-1j * omega * lobe.start)
        fall = np.sinc(f * lobe.fall_ramp) * np.exp(-1j * omega * (lobe.start + lobe.width))
        found.append((lobe.current * rise / (1j * omega), lobe.tap))
        found.append((-lobe.current * fall / (1j * omega), lobe.tap + 1))
    return found


def jittered_spectrum(lobes, node, sigma, frequency):
    """Mean E V(f) and mean square E |V(f)|^2 of the pulse when every
    half-stage of the line adds an independent Gaussian delay of sigma. Tap k
    then moves by the sum over its h_k half-stages, so
        E exp(-j w J_k)            = exp(-w^2 sigma^2 h_k / 2)
        E exp(-j w (J_k - J_l))    = exp(-w^2 sigma^2 |h_k - h_l| / 2).
    Frequency must be above zero."""
    f = np.asarray(frequency, dtype=float)
    if np.any(f <= 0):
        raise ValueError("jittered spectrum needs frequencies above zero")
    spread = (2 * np.pi * f * sigma) ** 2 / 2
    terms = edges(lobes, f)

    mean = sum(step * np.exp(-spread * half_stages(tap)) for step, tap in terms)
    square = np.zeros(f.shape)
    for first, (step, tap) in enumerate(terms):
        square = square + np.abs(step) ** 2
        for other, other_tap in terms[first + 1:]:
            keep = np.exp(-spread * abs(half_stages(tap) - half_stages(other_tap)))
            square = square + 2 * np.real(step * np.conj(other)) * keep

    response = node_response(node, f)
    return response * mean, np.abs(response) ** 2 * square
