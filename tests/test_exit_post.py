# ==============================================================================
# test_exit_post.py   tests of the test mode exit bench's figures
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
SCRIPT  = BENCHES / "exit_post.py"
sys.path.insert(0, str(BENCHES))

import exit_post   # noqa: E402
import pulsemeas   # noqa: E402

# ------------------------------------------------------------------------------
# Synthetic record with the bench's timing
# ------------------------------------------------------------------------------

VDD        = 1.8
STEP       = 5e-12
STOP       = 89.5e-9
PERIOD     = 5e-9
FIRST_EDGE = 1e-9
EDGE       = 100e-12
F0         = 4e9           # Hz
AMPLITUDE  = 0.3           # V, peak of the six-lobe pulse
TEST_EN    = ((2e-9, 21.5e-9), (43e-9, 64.5e-9))
HOLD       = ((13.5e-9, 38.5e-9), (53.5e-9, 83.5e-9))
SEL        = ((18.5e-9, 33.5e-9), (58.5e-9, 78.5e-9))
PULSES     = (1e-9, 41e-9, 86e-9)


def level(time, spans):
    signal = np.zeros_like(time)
    for rise, fall in spans:
        signal += np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1)
    return VDD * signal


def six_lobes(time, start, sign=1):
    # three cycles of a sine, half a cycle per lobe, starting positive
    tau = time - start - 0.4e-9
    inside = (tau >= 0) & (tau < 3 / F0)
    return sign * AMPLITUDE * np.sin(2 * np.pi * F0 * tau) * inside


def blip(time, centre, height):
    return height * AMPLITUDE * np.exp(-((time - centre) / 50e-12) ** 2)


def make_table(blips=(), test_en=TEST_EN, hold=HOLD, after_sign=1):
    time = np.arange(0, STOP, STEP)
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    clk = VDD * ((time >= FIRST_EDGE) & (phase < PERIOD / 2))
    diff = six_lobes(time, PULSES[0])
    for start in PULSES[1:]:
        diff += six_lobes(time, start, after_sign)
    for centre, height in blips:
        diff += blip(time, centre, height)
    columns = [time, clk, level(time, test_en), level(time, SEL), level(time, hold),
               0.9 + diff / 2, 0.9 - diff / 2]
    return np.column_stack(columns)


def write_table(path, table, header=" ".join(exit_post.COLUMNS)):
    lines = [header] + [" ".join(f"{value:.9g}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_exit_has_no_stray_lobe():
    figures = exit_post.measure(make_table())
    assert figures["reference_lobes"] == 6
    assert figures["stray_lobes_clk_high"] == 0
    assert figures["stray_lobes_clk_low"] == 0
    assert figures["lobes_after_clk_high"] == 6
    assert figures["lobes_after_clk_low"] == 6


@pytest.mark.parametrize("centre, high, low", [(30e-9, 1, 0), (75e-9, 0, 1)])
def test_stray_lobe_lands_in_its_own_case(centre, high, low):
    figures = exit_post.measure(make_table(blips=[(centre, 0.12)]))
    assert figures["stray_lobes_clk_high"] == high
    assert figures["stray_lobes_clk_low"] == low


def test_threshold_is_ten_percent_of_the_reference_peak():
    below = exit_post.measure(make_table(blips=[(30e-9, 0.08)]))
    above = exit_post.measure(make_table(blips=[(30e-9, 0.12)]))
    assert below["stray_lobes_clk_high"] == 0
    assert above["stray_lobes_clk_high"] == 1
    assert above["stray_peak_pct_clk_high"] == pytest.approx(12, abs=0.3)


def test_negative_stray_lobe_counts():
    figures = exit_post.measure(make_table(blips=[(70e-9, -0.15)]))
    assert figures["stray_lobes_clk_low"] == 1
    assert figures["stray_peak_pct_clk_low"] == pytest.approx(15, abs=0.3)


def test_two_stray_lobes_of_opposite_sign():
    figures = exit_post.measure(make_table(blips=[(26e-9, 0.2), (27e-9, -0.2)]))
    assert figures["stray_lobes_clk_high"] == 2


def test_inverted_pulse_after_exit_is_refused():
    figures = exit_post.measure(make_table(after_sign=-1))
    assert figures["lobes_after_clk_high"] == 0
    assert figures["lobes_after_clk_low"] == 0


def test_window_ends_at_the_rising_edge_after_hold():
    # a blip just after the 41 ns edge belongs to the next pulse, not the exit
    figures = exit_post.measure(make_table(blips=[(40.8e-9, 0.2)]))
    assert figures["stray_lobes_clk_high"] == 1
    late = exit_post.measure(make_table(blips=[(41.05e-9, 0.2)]))
    assert late["stray_lobes_clk_high"] == 0


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def test_case_with_the_wrong_clk_level_is_refused():
    swapped = ((2e-9, 24.5e-9), (43e-9, 64.5e-9))
    with pytest.raises(pulsemeas.MeasureError, match="clk low, case clk_high"):
        exit_post.measure(make_table(test_en=swapped))


def test_hold_before_sel_is_refused():
    early = ((13.5e-9, 30e-9), (53.5e-9, 83.5e-9))
    with pytest.raises(pulsemeas.MeasureError, match="hold falls before sel"):
        exit_post.measure(make_table(hold=early))


def test_missing_exit_is_refused():
    with pytest.raises(pulsemeas.MeasureError, match="falling test_en"):
        exit_post.measure(make_table(test_en=((2e-9, 21.5e-9),)))


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.dat")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "exit.dat"
    write_table(path, make_table(), header="time v(clk) v(outp) v(outn)")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "header" in result.stderr


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "exit.dat"
    write_table(path, make_table()[:2000])
    text = path.read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[5], "0.9x", 1)
    path.write_text("\n".join(text) + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_script_prints_figures(tmp_path):
    path = tmp_path / "exit.dat"
    write_table(path, make_table(blips=[(30e-9, 0.12)]))
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "stray_lobes_clk_high = 1" in result.stdout
    assert "stray_lobes_clk_low = 0" in result.stdout
