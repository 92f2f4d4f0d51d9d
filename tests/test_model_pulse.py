# ==============================================================================
# test_model_pulse.py  tests of the model pulse, its spectrum and jitter
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench                                   # noqa: E402
from model.pulse import (Lobe, OutputNode, filtered_step,  # noqa: E402
                         jittered_spectrum, lobe_spectrum, pulse, spectrum)

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

SLOT    = 119e-12           # s
# Edges sit half-way between samples of the 1 ps grid, so rounding of the
# grid cannot move a step by one sample.
OFFSET  = 0.5e-12
CURRENT = 8e-3              # A
BARE    = OutputNode(drain_resistance=150.0, capacitance=0.0)

# Root of tan x = 2x, where sin(x)^2 / x peaks
DOUBLET_ROOT = 1.1655611852072114


def doublet(slot=SLOT, second=-1):
    return [Lobe(start=OFFSET, width=slot, current=CURRENT, rise_ramp=0.0, fall_ramp=0.0, tap=0),
            Lobe(start=OFFSET + slot, width=slot, current=second * CURRENT, rise_ramp=0.0, fall_ramp=0.0, tap=1)]


def six_lobes(rise=30e-12, fall=45e-12):
    weights = (0.5, 0.85, 1.0, 1.0, 0.85, 0.5)
    return [Lobe(start=n * SLOT, width=SLOT, current=(-1) ** n * weight * CURRENT,
                 rise_ramp=rise, fall_ramp=fall, tap=n) for n, weight in enumerate(weights)]


# ------------------------------------------------------------------------------
# Known spectra
# ------------------------------------------------------------------------------

def test_doublet_peak():
    # |P(f)| = 2 I T sin^2(pi f T) / (pi f T), which peaks where tan x = 2x:
    # 1.16556 / (pi * 119 ps) = 3117.8 MHz.
    fpeak, _, _ = bench.spectral_figures(doublet(), BARE)
    assert fpeak == pytest.approx(DOUBLET_ROOT / (math.pi * SLOT), abs=1e6)


def test_doublet_peak_follows_slot():
    # twice the slot halves the peak
    wide, _, _ = bench.spectral_figures(doublet(2 * SLOT), BARE)
    assert wide == pytest.approx(DOUBLET_ROOT / (math.pi * 2 * SLOT), abs=1e6)


def test_same_sign_lobes_peak_at_zero():
    # two lobes of one sign are one rectangle of 2T, whose spectrum falls from DC
    fpeak, _, _ = bench.spectral_figures(doublet(second=1), BARE)
    assert fpeak < 100e6


def test_rectangle_spectrum():
    lobe = doublet()[0]
    f = np.array([0.0, 1e9, 4e9, 1 / SLOT])
    expected = CURRENT * SLOT * np.abs(np.sinc(f * SLOT))
    assert np.allclose(np.abs(lobe_spectrum(lobe, f)), expected, rtol=1e-12, atol=1e-20)


def test_spectrum_matches_waveform():
    node = OutputNode(drain_resistance=150.0, capacitance=0.6e-12)
    lobes = six_lobes()
    step = 1e-12
    time = step * np.arange(-200, 4000)
    v = pulse(lobes, node, time)
    f = np.array([1e9, 3e9, 4e9, 5e9])
    discrete = np.array([np.sum(v * np.exp(-2j * np.pi * fk * time)) * step for fk in f])
    assert np.allclose(discrete, spectrum(lobes, node, f), rtol=2e-3)


def test_peak_near_four_gigahertz():
    # six lobes of 119 ps put the array factor near 1 / (2 T) = 4.2 GHz, and
    # the lobe shape and the pole pull the peak down
    node = OutputNode(drain_resistance=150.0, capacitance=0.4e-12)
    fpeak, bw10, inband = bench.spectral_figures(six_lobes(), node)
    assert 3.7e9 < fpeak < 4.2e9
    assert 1.5e9 < bw10 < 3.5e9
    assert inband > 70


# ------------------------------------------------------------------------------
# Output node and edges
# ------------------------------------------------------------------------------

def test_node_resistance_and_pole():
    node = OutputNode(drain_resistance=150.0, capacitance=1e-12)
    assert node.resistance == pytest.approx(37.5)
    assert node.time_constant == pytest.approx(37.5e-12)

    # a long lobe with a sharp edge reaches 1 - 1/e after one time constant
    lobe = Lobe(start=0.0, width=1e-9, current=CURRENT, rise_ramp=0.0, fall_ramp=0.0)
    v = pulse([lobe], node, np.array([node.time_constant, 0.9e-9]))
    assert v[0] == pytest.approx(37.5 * CURRENT * (1 - math.exp(-1)), rel=1e-9)
    assert v[1] == pytest.approx(37.5 * CURRENT, rel=1e-9)


def test_ramp_is_centred_on_start():
    lobe = Lobe(start=100e-12, width=200e-12, current=-CURRENT, rise_ramp=40e-12, fall_ramp=80e-12)
    v = pulse([lobe], BARE, np.array([80e-12, 100e-12, 120e-12, 300e-12, 340e-12]))
    assert v == pytest.approx(-37.5 * CURRENT * np.array([0.0, 0.5, 1.0, 0.5, 0.0]), abs=1e-12)


def test_filtered_step_is_continuous():
    ramp, tau = 30e-12, 20e-12
    t = np.array([ramp - 1e-18, ramp, ramp + 1e-18])
    values = filtered_step(t, ramp, tau)
    assert np.ptp(values) < 1e-6
    assert filtered_step(np.array([1e-9]), ramp, tau)[0] == pytest.approx(1.0)
    assert filtered_step(np.array([15e-12]), ramp, 1e-18)[0] == pytest.approx(0.5, rel=1e-6)


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def test_no_jitter_is_the_plain_spectrum():
    node = OutputNode(drain_resistance=150.0, capacitance=0.6e-12)
    f = np.array([1e6, 2e9, 4e9])
    mean, square = jittered_spectrum(six_lobes(), node, 0.0, f)
    plain = spectrum(six_lobes(), node, f)
    assert np.allclose(mean, plain, rtol=1e-9)
    assert np.allclose(square, np.abs(plain) ** 2, rtol=1e-6)


def test_jitter_against_random_walk():
    # Each half-stage adds its own Gaussian delay, so tap k moves by the sum
    # over its 1 + 2k half-stages. A seeded Monte Carlo of that walk must
    # give the closed form's mean and mean square.
    sigma = 12e-12
    node = OutputNode(drain_resistance=150.0, capacitance=0.6e-12)
    lobes = six_lobes()
    f = np.array([2e9, 4e9, 6e9])
    mean, square = jittered_spectrum(lobes, node, sigma, f)

    generator = np.random.default_rng(7)
    trials = 40000
    steps = generator.normal(0.0, sigma, size=(trials, 1 + 2 * len(lobes)))
    taps = np.cumsum(steps, axis=1)[:, 0::2]
    omega = 2 * np.pi * f
    total = np.zeros((trials, f.size), dtype=complex)
    for lobe in lobes:
        rise_time = lobe.start + taps[:, [lobe.tap]]
        fall_time = lobe.start + lobe.width + taps[:, [lobe.tap + 1]]
        rise = np.sinc(f * lobe.rise_ramp) * np.exp(-1j * omega * rise_time)
        fall = np.sinc(f * lobe.fall_ramp) * np.exp(-1j * omega * fall_time)
        total += lobe.current * (rise - fall) / (1j * omega)
    total *= node.resistance / (1 + 1j * omega * node.time_constant)

    assert np.allclose(total.mean(axis=0), mean, rtol=0.03, atol=0.03 * np.abs(mean).max())
    assert np.allclose((np.abs(total) ** 2).mean(axis=0), square, rtol=0.03)


def test_jitter_moves_power_from_mean():
    node = OutputNode(drain_resistance=150.0, capacitance=0.6e-12)
    f = np.array([4e9])
    mean, square = jittered_spectrum(six_lobes(), node, 10e-12, f)
    assert np.abs(mean[0]) ** 2 < square[0]
    assert np.abs(mean[0]) < np.abs(spectrum(six_lobes(), node, f)[0])


def test_jitter_needs_positive_frequency():
    with pytest.raises(ValueError):
        jittered_spectrum(six_lobes(), BARE, 1e-12, np.array([0.0, 1e9]))
