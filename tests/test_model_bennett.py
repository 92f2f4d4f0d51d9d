# ==============================================================================
# test_model_bennett.py  tests of the random BPSK density and highest rate
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, bennett, blocks   # noqa: E402
from model.pulse import OutputNode         # noqa: E402
from model.records import ModelError       # noqa: E402

# ------------------------------------------------------------------------------
# Flat pulses worked by hand
# ------------------------------------------------------------------------------

LOAD      = 100.0           # ohm
AMPLITUDE = 1e-10           # V/Hz, |P(f)| at every frequency
GRID      = bennett.BIN * np.arange(1, 101)


def flat(sign):
    def moments(frequency):
        value = sign * AMPLITUDE * np.ones(np.shape(frequency))
        return value.astype(complex), np.abs(value) ** 2
    return moments


def silent(frequency):
    zero = np.zeros(np.shape(frequency))
    return zero.astype(complex), zero


def test_antipodal_rate_by_hand():
    # E P = 0 and E|P|^2 = 1e-20, so a 1 MHz bin holds
    #   (2 / 100 ohm) * R * 1e-20 * 1e6 = R * 2e-16 W.
    # -41.3 dBm is 10^-4.13 mW = 7.4131e-8 W, so R = 7.4131e-8 / 2e-16 = 370.66 MHz.
    pulses = bennett.Pulses(flat(1), flat(-1), LOAD)
    assert bennett.max_rate(pulses, GRID) == pytest.approx(3.70656e8, rel=1e-4)


def test_antipodal_has_no_lines():
    pulses = bennett.Pulses(flat(1), flat(-1), LOAD)
    density = bennett.density(pulses, 10e6, GRID)
    assert np.allclose(density, 10e6 * 2e-16, rtol=1e-12)


def test_on_off_lines_by_hand():
    # +1 sends P and -1 sends nothing: E P = P/2 and E|P|^2 = |P|^2/2, so the
    # continuous part is R |P|^2 / 4 and each line R^2 |P|^2 / 4.
    # At 10 MHz, with 2 / 100 ohm and |P|^2 = 1e-20:
    #   continuous  0.02 * 1e7  * 0.25e-20 * 1e6 = 5e-10 W in a 1 MHz bin
    #   line        0.02 * 1e14 * 0.25e-20       = 5e-9 W at 10, 20, ... MHz
    pulses = bennett.Pulses(flat(1), silent, LOAD)
    density = bennett.density(pulses, 10e6, GRID)
    on_line = np.isclose(GRID % 10e6, 0)
    assert np.allclose(density[~on_line], 5e-10, rtol=1e-12)
    assert np.allclose(density[on_line], 5.5e-9, rtol=1e-12)


def test_lines_below_one_bin():
    # At 100 kHz a bin holds ten lines, each 0.02 * 1e10 * 0.25e-20 = 5e-13 W,
    # on a continuous 0.02 * 1e5 * 0.25e-20 * 1e6 = 5e-12 W.
    pulses = bennett.Pulses(flat(1), silent, LOAD)
    density = bennett.density(pulses, 1e5, GRID)
    assert np.allclose(density, 1e-11, rtol=1e-12)


def test_dbm():
    assert bennett.dbm(1e-3) == pytest.approx(0.0)
    assert bennett.dbm(7.4131e-8) == pytest.approx(-41.3, abs=1e-4)


def test_density_never_meets_limit_fails():
    pulses = bennett.Pulses(silent, silent, LOAD)
    with pytest.raises(ModelError, match="under"):
        bennett.max_rate(pulses, GRID)


def test_density_over_limit_at_lowest_rate_fails():
    def loud(sign):
        def moments(frequency):
            value = sign * np.ones(np.shape(frequency))
            return value.astype(complex), value**2
        return moments
    with pytest.raises(ModelError, match="over"):
        bennett.max_rate(bennett.Pulses(loud(1), loud(-1), LOAD), GRID)


# ------------------------------------------------------------------------------
# Worst chip
# ------------------------------------------------------------------------------

def chip(scale):
    found = blocks.Timing(widths=(119e-12,) * 6, gaps=(0.0,) * 5, rises=(40e-12,) * 6,
                          falls=(30e-12,) * 6, tau=119e-12)
    weights = (0.5, 0.85, 1.0, 1.0, 0.85, 0.5)

    def currents(sign):
        return [blocks.LobeCurrent(current=sign * (-1) ** n * weight * scale * 8e-3,
                                   peak=sign * (-1) ** n * weight * scale * 8e-3,
                                   rise_ramp=25e-12, fall_ramp=50e-12, delay_on=35e-12, delay_off=15e-12)
                for n, weight in enumerate(weights)]
    return bench.Chip(found, currents(1), currents(-1))


@pytest.mark.parametrize("order", [(1.0, 1.2), (1.2, 1.0)])
def test_worst_chip_in_either_order(order):
    node = OutputNode(drain_resistance=150.0, capacitance=0.6e-12)
    rate, worst = bench.highest_rate([chip(scale) for scale in order], node, 0.1e-12)
    alone = bench.highest_rate([chip(1.2)], node, 0.1e-12)[0]
    assert worst == order.index(1.2)
    assert rate == pytest.approx(alone)


def test_rate_falls_with_amplitude_squared():
    # the continuous density goes with R |P|^2, so 1.2 times the current
    # gives 1 / 1.44 of the rate
    node = OutputNode(drain_resistance=150.0, capacitance=0.6e-12)
    low = bench.highest_rate([chip(1.2)], node, 0.0)[0]
    high = bench.highest_rate([chip(1.0)], node, 0.0)[0]
    assert low / high == pytest.approx(1 / 1.44, rel=1e-4)


# ------------------------------------------------------------------------------
# FCC mask from the model pulses
# ------------------------------------------------------------------------------

NODE = OutputNode(drain_resistance=150.0, capacitance=0.6e-12)


def test_mask_limit_is_the_pulse_bench_figure():
    found = bench.mask_limit(chip(1.0), NODE)
    pulses = [bench.waveform(lobes, NODE) for lobes in (chip(1.0).positive, chip(1.0).negative)]
    assert found == bench.fccmask.highest_rate(*pulses, bench.pulsemeas.STEP)
    assert not found.gps and 960e6 < found.bound < 1610e6


def test_mask_rate_falls_with_amplitude_squared():
    # mirrored pulses give no lines, so the rate goes with 1 / |P|^2
    low = bench.mask_limit(chip(1.2), NODE).rate
    high = bench.mask_limit(chip(1.0), NODE).rate
    assert low / high == pytest.approx(1 / 1.44, rel=1e-6)


@pytest.mark.parametrize("order", [(1.0, 1.2), (1.2, 1.0)])
def test_mask_worst_chip_in_either_order(order):
    nominal, worst = bench.mask_figures([chip(scale) for scale in order], NODE)
    assert nominal == bench.mask_limit(chip(order[0]), NODE)
    assert worst == bench.mask_limit(chip(1.2), NODE).rate


def test_silent_chip_fails_mask():
    with pytest.raises(ModelError, match="model pulse: under the mask"):
        bench.mask_limit(chip(0.0), NODE)
