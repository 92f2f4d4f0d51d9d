# ==============================================================================
# test_fccmask.py     tests of the random BPSK rate under the FCC mask
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASES   = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import fccmask     # noqa: E402
import pulse_post  # noqa: E402
from model.pulse import Lobe, OutputNode, pulse   # noqa: E402

STEP   = 1e-12      # s
SPAN   = 3000       # samples
LOAD   = 100.0      # ohm
FIGURES = ("fcc_rate_mhz", "fcc_bound_mhz", "fcc_bound_gps")

# Mask restated: (lowest MHz, highest MHz, dBm in 1 MHz)
MASK = ((0, 960, -41.3), (960, 1610, -75.3), (1610, 1990, -53.3),
        (1990, 3100, -51.3), (3100, 10600, -41.3), (10600, 20000, -51.3))
GPS_WATTS = 1e-3 * 10 ** (-85.3 / 10)


def watts(dbm):
    return 1e-3 * 10 ** (np.asarray(dbm) / 10)


def levels():
    """Level in W of each 1 MHz segment up to 20 GHz."""
    return np.concatenate([np.full(high - low, watts(level)) for low, high, level in MASK])


# ------------------------------------------------------------------------------
# Pulses with known spectra
# ------------------------------------------------------------------------------

def rectangle(amplitude, first, count):
    v = np.zeros(SPAN)
    v[first:first + count] = amplitude
    return v


def rectangle_square(amplitude, count, frequency):
    """|P(f)|^2 of count samples of amplitude, the Dirichlet kernel."""
    x = np.pi * np.asarray(frequency) * STEP
    return (amplitude * STEP * np.sin(count * x) / np.sin(x)) ** 2


def segment_energy(square, points=40):
    """(2 / R_L) times the integral of square(f) over each 1 MHz segment,
    by the midpoint rule on a fine grid."""
    offsets = (np.arange(points) + 0.5) / points
    f = 1e6 * (np.arange(20000)[:, None] + offsets[None, :])
    return (2 / LOAD) * square(f).mean(axis=1) * 1e6


def six_lobes(scale=1.0, delay=0.0):
    node = OutputNode(drain_resistance=150.0, capacitance=0.6e-12)
    weights = (0.5, 0.85, 1.0, 1.0, 0.85, 0.5)
    lobes = [Lobe(start=0.4e-9 + delay + n * 119e-12, width=119e-12,
                  current=scale * (-1) ** n * weight * 8e-3, rise_ramp=30e-12, fall_ramp=50e-12)
             for n, weight in enumerate(weights)]
    return pulse(lobes, node, STEP * np.arange(SPAN))


# ------------------------------------------------------------------------------
# Fourier transform and mask
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start, spacing, count", [(0.0, 0.5e6, 801), (1.234e6, 7.77e6, 300), (3e9, 1e6, 1)])
def test_transform_matches_direct_sum(start, spacing, count):
    v = np.random.default_rng(5).normal(size=SPAN)
    f = start + spacing * np.arange(count)
    direct = STEP * np.exp(-2j * np.pi * np.outer(f, np.arange(SPAN)) * STEP) @ v
    fast = fccmask.transform(v, STEP, start, spacing, count)
    assert np.max(np.abs(fast - direct)) < 1e-12 * np.max(np.abs(direct))


def test_mask_levels_at_edges():
    for low, high, level in MASK:
        assert fccmask.mask_level(low * 1e6) == level
        assert fccmask.mask_level((high - 1) * 1e6) == level
    assert fccmask.mask_level(25e9) == -51.3


def test_gps_bands():
    inside = [1164e6, 1200e6, 1240e6, 1559e6, 1610e6]
    outside = [1163e6, 1241e6, 1558e6, 1611e6, 1400e6]
    assert fccmask.in_gps_band(inside).all()
    assert not fccmask.in_gps_band(outside).any()


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def rectangle_answer(amplitude, count):
    # antipodal, so E P = 0 and the continuous part R |P|^2 alone meets the mask
    energy = segment_energy(lambda f: rectangle_square(amplitude, count, f))
    ratio = levels() / energy
    worst = int(np.argmin(ratio))
    return ratio[worst], (worst + 0.5) * 1e6


@pytest.mark.parametrize("amplitude, count", [(0.1, 500), (0.3, 100), (0.05, 1000)])
def test_rectangle_rate_by_hand(amplitude, count):
    rate, bound = rectangle_answer(amplitude, count)
    plus = rectangle(amplitude, 1000, count)
    found = fccmask.highest_rate(plus, -plus, STEP)
    assert found.rate == pytest.approx(rate, rel=1e-4)
    assert found.bound == bound and not found.gps


def test_rectangle_binds_at_first_segment_of_strict_band():
    # sinc^2 falls through 960 MHz, so the -75.3 dBm band binds at its bottom
    rate, bound = rectangle_answer(0.1, 500)
    assert bound == 960.5e6

    plus = rectangle(0.1, 1000, 500)
    spectrum = fccmask.Spectrum(plus, -plus, STEP)
    assert (spectrum.segments(0.9995 * rate) <= levels()).all()
    over = np.flatnonzero(spectrum.segments(1.0005 * rate) > levels())
    assert over.tolist() == [960]
    assert spectrum.excess(1.0005 * rate).frequency == 960.5e6


def test_gps_line_rate_by_hand():
    # +1 and -1 differ by one sample of 2 h, so |E P| = h step at every
    # frequency and each line carries (2 / R_L) R^2 (h step)^2
    spike = 0.6
    plus = rectangle(0.01, 1000, 200)
    minus = -plus
    minus[1600] += 2 * spike
    expected = math.sqrt(GPS_WATTS * LOAD / 2) / (spike * STEP)

    for first, second in ((plus, minus), (minus, plus)):
        found = fccmask.highest_rate(first, second, STEP)
        assert found.rate == pytest.approx(expected, rel=1e-6)
        assert found.gps and fccmask.in_gps_band(found.bound)
        assert found.bound / found.rate == pytest.approx(round(found.bound / found.rate), abs=1e-6)


def test_only_excess_is_one_gps_line():
    # At 110 MHz only the line at 1210 MHz falls in a GPS band. Set it 0.3 dB
    # over -85.3 dBm. Every line and segment outside the bands passes.
    rate = 110e6
    area = math.sqrt(watts(-85.0) * LOAD / 2) / rate
    plus = rectangle(0.01, 1000, 200)
    minus = -plus
    minus[1600] += 2 * area / STEP

    spectrum = fccmask.Spectrum(plus, minus, STEP)
    frequency, power = spectrum.lines(rate)
    gps = fccmask.in_gps_band(frequency)
    assert frequency[gps] == pytest.approx([1210e6])
    assert power[gps] == pytest.approx([watts(-85.0)], rel=1e-6)
    assert (spectrum.segments(rate) <= levels()).all()

    found = spectrum.excess(rate)
    assert found.gps and found.frequency == pytest.approx(1210e6)
    assert found.decibels == pytest.approx(0.3, abs=1e-4)


def test_lines_at_their_own_frequency():
    # +1 a rectangle and -1 silent: E P = P / 2 at k R, not at the nearest 1 MHz
    rate = 7.3e6
    plus = rectangle(0.1, 1000, 500)
    frequency, power = fccmask.Spectrum(plus, np.zeros(SPAN), STEP).lines(rate)
    expected = (2 / LOAD) * rate**2 * rectangle_square(0.1, 500, frequency) / 4
    assert frequency[0] == rate and frequency[-1] < 20e9 <= frequency[-1] + rate
    assert power == pytest.approx(expected, rel=1e-9, abs=1e-30)


def test_continuous_part_one_sided():
    # antipodal flat spike: E|P|^2 = (a step)^2, so R = 1 MHz puts
    # (2 / 100) 1e6 (a step)^2 1e6 W in every segment
    spike = rectangle(0.5, 1500, 1)
    segments = fccmask.Spectrum(spike, -spike, STEP).segments(1e6)
    expected = (2 / LOAD) * 1e6 * (0.5 * STEP) ** 2 * 1e6
    assert segments == pytest.approx(np.full(20000, expected), rel=1e-9)


# ------------------------------------------------------------------------------
# Orders, top frequency and failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale, delay", [(0.97, 0.0), (1.0, 2e-12)])
def test_pulses_in_either_order(scale, delay):
    plus, minus = six_lobes(), -six_lobes(scale, delay)
    forward = fccmask.highest_rate(plus, minus, STEP)
    backward = fccmask.highest_rate(minus, plus, STEP)
    assert forward == backward

    # the pulses differ, so the answer is not that of a mirrored pair
    assert forward.rate != pytest.approx(fccmask.highest_rate(plus, -plus, STEP).rate, rel=1e-5)


def test_content_above_top_cannot_bind():
    plus, minus = six_lobes(), -six_lobes(0.97, 2e-12)
    assert fccmask.highest_rate(plus, minus, STEP) == fccmask.highest_rate(plus, minus, STEP, top=60e9)

    # above 20 GHz the density stays far under its -51.3 dBm
    rate = fccmask.highest_rate(plus, minus, STEP).rate
    segments = fccmask.Spectrum(plus, minus, STEP, top=60e9).segments(rate)
    assert fccmask.dbm(segments[20000:]).max() < -51.3 - 20


def test_no_bracket_fails():
    silent = np.zeros(SPAN)
    with pytest.raises(fccmask.MaskError, match="under the mask even at 1000 MHz"):
        fccmask.highest_rate(silent, silent, STEP)

    loud = np.ones(SPAN)
    with pytest.raises(fccmask.MaskError, match="over the mask even at 0.1 MHz"):
        fccmask.highest_rate(loud, -loud, STEP)


@pytest.mark.parametrize("plus, minus, reason", [
    (np.zeros(SPAN), np.zeros(SPAN - 1), "3000 samples, -1 pulse 2999"),
    (np.full(SPAN, np.nan), np.zeros(SPAN), "non-finite"),
    (np.zeros(1), np.zeros(1), "1 samples"),
])
def test_bad_pulses_fail(plus, minus, reason):
    with pytest.raises(fccmask.MaskError, match=reason):
        fccmask.highest_rate(plus, minus, STEP)


# ------------------------------------------------------------------------------
# Pulse bench records
# ------------------------------------------------------------------------------

def printed(text):
    lines = text.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_record_of_rectangles(capsys):
    # 500 samples of 0.1 V from 1 ns after each clk edge
    assert pulse_post.main(["pulse_post.py", str(CASES / "fcc_rectangle.dat")]) == 0
    figures = printed(capsys.readouterr().out)
    rate, bound = rectangle_answer(0.1, 500)
    assert figures["fcc_rate_mhz"] == pytest.approx(rate / 1e6, rel=1e-4)
    assert figures["fcc_bound_mhz"] == bound / 1e6
    assert figures["fcc_bound_gps"] == 0


def test_record_with_gps_line(capsys):
    # the -1 pulse holds one extra sample of 1.2 V, so |E P| = 0.6e-12 V s
    assert pulse_post.main(["pulse_post.py", str(CASES / "fcc_gps_line.dat")]) == 0
    figures = printed(capsys.readouterr().out)
    expected = math.sqrt(GPS_WATTS * LOAD / 2) / 0.6e-12
    assert figures["fcc_rate_mhz"] == pytest.approx(expected / 1e6, rel=1e-5)
    assert figures["fcc_bound_gps"] == 1
    assert fccmask.in_gps_band(1e6 * figures["fcc_bound_mhz"])


def test_record_over_mask_fails(capsys):
    # 1 V for the whole 3 ns span exceeds 960 to 1610 MHz at any rate
    assert pulse_post.main(["pulse_post.py", str(CASES / "fcc_loud.dat")]) == 1
    output = capsys.readouterr()
    assert not set(FIGURES) & set(printed(output.out))
    assert "not computed, fcc_rate_mhz" in output.err and "over the mask" in output.err


@pytest.mark.parametrize("name, reason", [
    ("fcc_missing.dat", "no such file"),
    ("fcc_garbled.dat", "not a number"),
])
def test_bad_record_fails(name, reason, capsys):
    assert pulse_post.main(["pulse_post.py", str(CASES / name)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and reason in output.err
