# ==============================================================================
# test_energy_post.py  tests of the energy bench's last-pulse figures
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES   = Path(__file__).resolve().parent / "cases"
SCRIPT  = BENCHES / "energy_post.py"
sys.path.insert(0, str(BENCHES))

import energy_post  # noqa: E402
import pulsemeas    # noqa: E402

# ------------------------------------------------------------------------------
# Synthetic record: five pulses at 10 Mpulse/s
# ------------------------------------------------------------------------------

PERIOD      = 100e-9
FIRST_EDGE  = 1.0503e-9     # s, off the 1 ps grid
EDGE        = 60e-12
VDD         = 1.8
F0          = 4.0e9         # Hz
CENTRE      = 1e-9          # s, pulse centre after its clk edge
SIGMA       = 1 / (F0 * math.sqrt(2.3))
AMPLITUDE   = 0.28          # V
DATA        = (1, 0, 0, 1, 1)


def shape(tau, amplitude=AMPLITUDE, f0=F0):
    return -amplitude * np.exp(-tau**2 / (2 * SIGMA**2)) * np.sin(2 * np.pi * f0 * tau)


def make_record(pulses=5, last=None, stop=None, swap=False):
    edges = FIRST_EDGE + PERIOD * np.arange(pulses)
    stop = edges[-1] + 25e-9 if stop is None else stop

    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, VDD),
                   (edge + PERIOD / 2 - EDGE / 2, VDD), (edge + PERIOD / 2 + EDGE / 2, 0.0)]
    clock_time, clock_level = np.array(points).T

    rng = np.random.default_rng(11)
    pieces = [np.arange(0, stop, 50e-12), clock_time[clock_time < stop], [stop]]
    for edge in edges:
        pieces.append(edge + np.cumsum(rng.uniform(0.5e-12, 1.5e-12, 3000)))
    time = np.unique(np.concatenate(pieces))
    time = time[time <= stop]
    clk = np.interp(time, clock_time, clock_level)

    diff = np.zeros_like(time)
    for index, edge in enumerate(edges):
        sign = 1 if DATA[index % len(DATA)] else -1
        pulse = shape if last is None or index < pulses - 1 else last
        diff += sign * pulse(time - edge - CENTRE)
    if swap:
        diff = -diff
    return pulsemeas.Record(time, clk, 0.9 + diff / 2, 0.9 - diff / 2)


def write_record(record, path):
    header = "".join(f" {name:<15}" for name in pulsemeas.COLUMNS)
    np.savetxt(path, np.column_stack(record), fmt=" %.8e ", header=header, comments="")


def reference_ptp(function):
    tau = np.arange(-CENTRE, CENTRE, 0.01e-12)
    return np.ptp(function(tau))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_last_pulse_figures():
    figures = energy_post.measure_last(make_record())
    assert tuple(figures) == ("vpp_diff", "fpeak_ghz")
    assert figures["vpp_diff"] == pytest.approx(reference_ptp(shape), rel=2e-3)
    assert figures["fpeak_ghz"] == pytest.approx(F0 / 1e9, rel=1e-3)


def test_only_the_last_pulse_counts():
    def last(tau):
        return shape(tau, amplitude=AMPLITUDE / 2, f0=3.6e9)

    figures = energy_post.measure_last(make_record(last=last))
    assert figures["vpp_diff"] == pytest.approx(reference_ptp(last), rel=2e-3)
    assert figures["fpeak_ghz"] == pytest.approx(3.6, rel=1e-3)


# ------------------------------------------------------------------------------
# Refused records
# ------------------------------------------------------------------------------

def test_swapped_outputs_fail():
    with pytest.raises(pulsemeas.MeasureError, match="not positive"):
        energy_post.measure_last(make_record(swap=True))


@pytest.mark.parametrize("pulses", [4, 6])
def test_wrong_pulse_count_fails(pulses):
    with pytest.raises(pulsemeas.MeasureError, match=f"{pulses} rising clk edges"):
        energy_post.measure_last(make_record(pulses=pulses))


def test_cut_record_fails():
    record = make_record(stop=FIRST_EDGE + 4 * PERIOD + 10e-9)
    with pytest.raises(pulsemeas.MeasureError, match="runs past the end"):
        energy_post.measure_last(record)


def test_flat_last_pulse_fails():
    with pytest.raises(pulsemeas.MeasureError):
        energy_post.measure_last(make_record(last=lambda tau: 0 * tau))


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def test_script_on_file(tmp_path, capsys, monkeypatch):
    write_record(make_record(), tmp_path / "energy.dat")
    result = run_script(tmp_path / "energy.dat")
    assert result.returncode == 0 and result.stderr == ""
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["vpp_diff", "fpeak_ghz"]
    printed = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert printed["vpp_diff"] == pytest.approx(reference_ptp(shape), rel=2e-3)
    assert printed["fpeak_ghz"] == pytest.approx(F0 / 1e9, rel=1e-3)

    # default file in the run folder
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert energy_post.main(["energy_post.py"]) == 0
    assert capsys.readouterr().out == result.stdout


@pytest.mark.parametrize("name, reason", [
    ("pulse_empty.dat",    "empty file"),
    ("pulse_garbled.dat",  "line 7: not a number"),
    ("pulse_cut_row.dat",  "line 9: 3 values"),
    ("pulse_nan.dat",      "line 11: non-finite"),
    ("pulse_header.dat",   "header"),
    ("pulse_short.dat",    "3 rising clk edges, expected 5"),
    ("energy_missing.dat", "no such file"),
])
def test_bad_input_fails(name, reason, capsys):
    assert energy_post.main(["energy_post.py", str(CASES / name)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.splitlines()) == 1 and reason in output.err


def test_bad_run_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert energy_post.main(["energy_post.py"]) == 1
    assert "no such file" in capsys.readouterr().err

    monkeypatch.delenv("SIGNOFF_DIR")
    assert energy_post.main(["energy_post.py"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bad_input_exit_status():
    result = run_script(CASES / "pulse_garbled.dat")
    assert result.returncode != 0 and result.stdout == ""
    assert "line 7" in result.stderr
