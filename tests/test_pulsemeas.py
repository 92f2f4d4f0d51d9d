# ==============================================================================
# test_pulsemeas.py   tests of the pulse bench figures
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES   = Path(__file__).resolve().parent / "cases"
SCRIPT  = BENCHES / "pulse_post.py"
sys.path.insert(0, str(BENCHES))

import pulsemeas   # noqa: E402
import pulse_post  # noqa: E402

# ------------------------------------------------------------------------------
# Synthetic bench record
# ------------------------------------------------------------------------------

PERIOD      = 20e-9
FIRST_EDGE  = 5.0004e-9     # s, off the 1 ps grid
RISE        = 40e-12
FALL        = 120e-12
VDD         = 1.8
F0          = 4.2e9         # Hz, lobe spacing 119 ps
CENTRE      = 1e-9          # s, pulse centre after its clk edge
AMPLITUDE   = 0.30          # V
OFFSET      = 0.05          # V, differential baseline
FIGURES     = ("lobes", "vpp_diff", "fpeak_ghz", "bw10_mhz", "inband_pct",
               "sum_pct", "latency_pos_ps", "latency_neg_ps", "skew_ps",
               "fcc_rate_mhz", "fcc_bound_mhz", "fcc_bound_gps")


def sigma_for(ratio, f0=F0):
    # Gaussian width giving (T / sigma)^2 = ratio for the carrier period T.
    return 1 / (f0 * math.sqrt(ratio))


# Ratio 2.3 puts lobes 1 to 6 above 10 % of the peak (18 % for the outer pair)
# and lobes 7 and 8 below it (3 %). Ratio 5 gives four lobes the same way.
SIGMA       = sigma_for(2.3)
SIGMA_FOUR  = sigma_for(5.0)


def shape(tau, amplitude=AMPLITUDE, f0=F0, sigma=SIGMA):
    return -amplitude * np.exp(-tau**2 / (2 * sigma**2)) * np.sin(2 * np.pi * f0 * tau)


def mirror(tau):
    return -shape(tau)


def clock_points(edges):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - RISE / 2, 0.0), (edge + RISE / 2, VDD),
                   (edge + PERIOD / 2 - FALL / 2, VDD), (edge + PERIOD / 2 + FALL / 2, 0.0)]
    return np.array(points).T


def make_record(positive=shape, negative=mirror, stop=86e-9, invert=False):
    edges = FIRST_EDGE + PERIOD * np.arange(4)
    clock_time, clock_level = clock_points(edges)

    # variable step, fine over each pulse as the simulator would take it
    rng = np.random.default_rng(7)
    pieces = [np.arange(0, stop, 25e-12), clock_time, [stop]]
    for edge in edges:
        pieces.append(edge + np.cumsum(rng.uniform(0.5e-12, 1.0e-12, 4000)))
    time = np.unique(np.concatenate(pieces))
    time = time[time <= stop]

    clk = np.interp(time, clock_time, clock_level)
    if invert:
        clk = VDD - clk

    # data 1, 0, 1, 0
    diff = OFFSET + sum((positive if k % 2 == 0 else negative)(time - edge - CENTRE)
                        for k, edge in enumerate(edges))
    return pulsemeas.Record(time, clk, 0.9 + diff / 2, 0.9 - diff / 2)


def write_record(record, path):
    header = "".join(f" {name:<15}" for name in pulsemeas.COLUMNS)
    np.savetxt(path, np.column_stack(record), fmt=" %.8e ", header=header, comments="")


# ------------------------------------------------------------------------------
# Analytic answers
# ------------------------------------------------------------------------------

def dense(function, start=-CENTRE, stop=CENTRE, step=0.01e-12):
    tau = np.arange(start, stop, step)
    return tau, function(tau)


def reference_latency(function):
    tau, v = dense(function)
    level = 0.1 * np.max(np.abs(v))
    return CENTRE + tau[np.argmax(np.abs(v) > level)]


def reference_ptp(function):
    return np.ptp(dense(function)[1])


def normal_cdf(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def reference_spectrum(f0, sigma):
    # |X(f)|^2 of the Gaussian-enveloped sine is a Gaussian in f about f0 with
    # exp(-4 pi^2 sigma^2 (f - f0)^2); the image at -f0 is negligible here.
    bw10 = math.sqrt(math.log(10)) / (math.pi * sigma)
    spread = 1 / (2 * math.sqrt(2) * math.pi * sigma)
    inside = normal_cdf((4.9e9 - f0) / spread) - normal_cdf((3.1e9 - f0) / spread)
    total = normal_cdf(f0 / spread)
    return f0, bw10, 100 * inside / total


# ------------------------------------------------------------------------------
# Clean pulse
# ------------------------------------------------------------------------------

def test_clean_pulse_figures():
    figures, notes, problems = pulsemeas.measure(make_record())
    assert problems == [] and notes == []
    assert tuple(figures) == FIGURES

    fpeak, bw10, inband = reference_spectrum(F0, SIGMA)
    latency = 1e12 * reference_latency(shape)
    assert figures["lobes"] == 6
    assert figures["vpp_diff"] == pytest.approx(reference_ptp(shape), rel=2e-3)
    assert figures["fpeak_ghz"] == pytest.approx(fpeak / 1e9, rel=1e-3)
    assert figures["bw10_mhz"] == pytest.approx(bw10 / 1e6, rel=1e-2)
    assert figures["inband_pct"] == pytest.approx(inband, abs=0.3)
    assert figures["sum_pct"] < 0.1
    assert figures["latency_pos_ps"] == pytest.approx(latency, abs=0.3)
    assert figures["latency_neg_ps"] == pytest.approx(latency, abs=0.3)
    assert figures["skew_ps"] == pytest.approx(0, abs=0.1)


def test_density_grid():
    f, esd = pulsemeas.energy_density(np.ones(3000))
    assert f[1] == 1e6 and f[-1] == 500e9
    assert esd[0] == pytest.approx(3e-9 ** 2, rel=1e-9)


@pytest.mark.parametrize("f0, sigma", [(4.2e9, SIGMA), (3.6e9, 250e-12), (4.6e9, 120e-12)])
def test_spectrum_known_answer(f0, sigma):
    tau = pulsemeas.STEP * np.arange(3000) - CENTRE
    fpeak, bw10, inband = pulsemeas.spectral_figures(shape(tau, f0=f0, sigma=sigma))

    expected = reference_spectrum(f0, sigma)
    assert fpeak == pytest.approx(expected[0], rel=1e-3)
    assert bw10 == pytest.approx(expected[1], rel=1e-2)
    assert inband == pytest.approx(expected[2], abs=0.3)


# ------------------------------------------------------------------------------
# Lobes
# ------------------------------------------------------------------------------

def test_lobe_runs():
    level = 0.1
    assert pulsemeas.lobe_signs(np.array([0, 1, 0.05, 0.8, 0]), level) == [1]
    assert pulsemeas.lobe_signs(np.array([0, 1, -0.05, 0.8, 0]), level) == [1, 1]
    assert pulsemeas.lobe_signs(np.array([0, 1, 0, -1, 0.02, -0.5, 0]), level) == [1, -1, -1]
    assert pulsemeas.lobe_signs(np.array([0, -0.6, 0, 0.7, 0]), level) == [-1, 1]


def test_four_lobes():
    def four(tau):
        return -shape(tau, sigma=SIGMA_FOUR)

    figures, notes, _ = pulsemeas.measure(make_record(four, lambda tau: -four(tau)))
    assert figures["lobes"] == 4 and notes == []


def test_same_sign_lobes_split_by_zero_crossing():
    positive = np.array([0, 1, -0.05, 0.8, 0, -1, 0])
    count, reason = pulsemeas.lobe_count(positive, -positive)
    assert count == 0 and "same sign" in reason


@pytest.mark.parametrize("positive, negative, reason", [
    (mirror, shape, "first lobe of the +1 pulse is negative"),
    (shape, shape, "sign of its +1 partner"),
    (shape, lambda tau: -shape(tau, sigma=1.4 * SIGMA), "lobes against 6"),
])
def test_lobes_fail(positive, negative, reason):
    figures, notes, problems = pulsemeas.measure(make_record(positive, negative))
    assert figures["lobes"] == 0
    assert len(notes) == 1 and reason in notes[0]
    assert problems == []


# ------------------------------------------------------------------------------
# Amplitude, sum and timing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("plus, minus", [(0.30, 0.27), (0.27, 0.30)])
def test_unequal_amplitudes(plus, minus):
    record = make_record(lambda tau: shape(tau, amplitude=plus),
                         lambda tau: -shape(tau, amplitude=minus))
    figures, _, _ = pulsemeas.measure(record)

    unit = reference_ptp(shape) / AMPLITUDE
    assert figures["vpp_diff"] == pytest.approx(min(plus, minus) * unit, rel=2e-3)
    assert figures["sum_pct"] == pytest.approx(100 * abs(plus - minus) / plus, abs=0.05)
    assert figures["lobes"] == 6


@pytest.mark.parametrize("delay", [13.4e-12, -13.4e-12])
def test_skew(delay):
    figures, _, _ = pulsemeas.measure(make_record(negative=lambda tau: mirror(tau - delay)))
    assert figures["skew_ps"] == pytest.approx(1e12 * delay, abs=0.2)
    assert figures["latency_neg_ps"] - figures["latency_pos_ps"] == pytest.approx(1e12 * delay, abs=0.5)


def test_clock_edges():
    record = make_record()
    rising = FIRST_EDGE + PERIOD * np.arange(4)
    edges = pulsemeas.rising_edges(record.time, record.clk)
    assert edges == pytest.approx(rising, abs=1e-15)

    falling = pulsemeas.rising_edges(record.time, VDD - record.clk)
    assert falling == pytest.approx(rising + PERIOD / 2, abs=1e-15)


def test_inverted_clock_changes_answer():
    figures, notes, problems = pulsemeas.measure(make_record(stop=96e-9, invert=True))
    latency = 1e12 * (PERIOD / 2 + reference_latency(shape))
    assert figures["lobes"] == 0 and "negative" in notes[0]
    assert figures["latency_pos_ps"] == pytest.approx(latency, abs=0.3)

    # the last window holds no pulse
    assert any(problem.startswith("latency_neg_ps") for problem in problems)


def test_flat_output_is_not_measured():
    figures, notes, problems = pulsemeas.measure(make_record(lambda tau: 0 * tau, lambda tau: 0 * tau))
    assert figures["lobes"] == 0 and "no lobe" in notes[0]
    assert "fpeak_ghz" not in figures and "skew_ps" not in figures
    assert any(problem.startswith("sum_pct") for problem in problems)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def parse_output(text):
    lines = text.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env)


def test_script_on_file(tmp_path, capsys, monkeypatch):
    record = make_record()
    write_record(record, tmp_path / "pulse.dat")
    expected, _, _ = pulsemeas.measure(record)

    result = run_script(tmp_path / "pulse.dat")
    assert result.returncode == 0 and result.stderr == ""
    printed = parse_output(result.stdout)
    assert tuple(printed) == FIGURES
    for name in FIGURES:
        assert printed[name] == pytest.approx(expected[name], rel=1e-4, abs=0.01)

    # default file in the run folder
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulse_post.main(["pulse_post.py"]) == 0
    assert parse_output(capsys.readouterr().out) == printed


@pytest.mark.parametrize("name, reason", [
    ("pulse_empty.dat",    "empty file"),
    ("pulse_garbled.dat",  "line 7: not a number"),
    ("pulse_cut_row.dat",  "line 9: 3 values"),
    ("pulse_nan.dat",      "line 11: non-finite"),
    ("pulse_header.dat",   "header"),
    ("pulse_short.dat",    "3 rising clk edges"),
    ("pulse_past_end.dat", "runs past the end"),
    ("pulse_missing.dat",  "no such file"),
])
def test_bad_input_fails(name, reason, capsys):
    assert pulse_post.main(["pulse_post.py", str(CASES / name)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.splitlines()) == 1 and reason in output.err


def test_bad_run_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulse_post.main(["pulse_post.py"]) == 1
    assert "no such file" in capsys.readouterr().err

    monkeypatch.delenv("SIGNOFF_DIR")
    assert pulse_post.main(["pulse_post.py"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bad_input_exit_status():
    result = run_script(CASES / "pulse_garbled.dat")
    assert result.returncode != 0 and result.stdout == ""
    assert "line 7" in result.stderr


def test_flat_output_fails(capsys, tmp_path):
    write_record(make_record(lambda tau: 0 * tau, lambda tau: 0 * tau), tmp_path / "pulse.dat")
    assert pulse_post.main(["pulse_post.py", str(tmp_path / "pulse.dat")]) == 1
    output = capsys.readouterr()
    assert "fpeak_ghz" not in output.out and "not computed" in output.err
