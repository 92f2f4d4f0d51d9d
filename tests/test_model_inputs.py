# ==============================================================================
# test_model_inputs.py  tests of the block figures that the model reads
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from model import bench, blocks, records, simulate   # noqa: E402
from model.records import ModelError                  # noqa: E402

# ------------------------------------------------------------------------------
# Combiner log
# ------------------------------------------------------------------------------

def combiner(name):
    text = records.read(CASES / name)
    return blocks.timing(records.figures(text, blocks.combiner_names(), name))


def test_combiner_figures():
    found = combiner("model_combiner.log")
    assert found.widths[3] == pytest.approx(122.3e-12)
    assert found.gaps[4] == pytest.approx(-8.9e-12)
    assert found.rises[0] == pytest.approx(36.4e-12)
    assert found.falls[5] == pytest.approx(23.9e-12)
    assert found.tau == pytest.approx(119.994e-12)

    # p1 starts one width plus one gap after p0
    assert found.starts[1] == pytest.approx((121.4 - 0.1) * 1e-12)
    assert found.starts[5] == pytest.approx((121.4 + 124.3 + 126.0 + 122.3 + 124.3
                                             - 0.1 - 3.5 - 4.9 - 5.8 - 8.9) * 1e-12)


@pytest.mark.parametrize("name, reason", [
    ("model_combiner_missing.log", "no figure tau_ps"),
    ("model_combiner_garbled.log", "width3_ps = '1.22.3000e"),
    ("model_combiner_nan.log",     "model_fall2 is not finite"),
])
def test_combiner_bad_log_fails(name, reason):
    with pytest.raises(ModelError, match=reason):
        combiner(name)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        records.read(tmp_path / "combiner.log")


def test_last_value_counts():
    values = records.figures("tau_ps = 100\ntau_ps = 120\n", ["tau_ps"])
    assert values["tau_ps"] == 120


def test_negative_width_fails():
    values = records.figures(records.read(CASES / "model_combiner.log"), blocks.combiner_names())
    values["width2_ps"] = -1.0
    with pytest.raises(ModelError, match="positive width"):
        blocks.timing(values)


def test_lobe_settings_copy_each_pulse():
    found = combiner("model_combiner.log")
    settings = blocks.lobe_settings(found)
    assert settings["start4"] == pytest.approx(found.starts[4])
    assert settings["width2"] == pytest.approx(126.0e-12)
    assert settings["rampr1"] == pytest.approx(46.4e-12 / 0.8)
    assert settings["rampf1"] == pytest.approx(28.7e-12 / 0.8)
    # trains 3 ns apart at a nominal stage, and the record runs past the last lobe
    assert (settings["train1"], settings["train2"]) == (2e-9, 5e-9)
    assert settings["stop"] > 5e-9 + found.starts[5] + found.widths[5] + 3 * found.tau


def test_slow_stage_spaces_trains():
    found = combiner("model_combiner.log")
    slow = blocks.Timing(tuple(2 * width for width in found.widths), tuple(2 * gap for gap in found.gaps),
                         found.rises, found.falls, 2 * found.tau)
    settings = blocks.lobe_settings(slow)
    reach = slow.starts[5] + slow.widths[5] + 3 * slow.tau
    assert settings["train2"] - 1e-9 > settings["train1"] + reach
    assert settings["stop"] > settings["train2"] + reach


# ------------------------------------------------------------------------------
# Mismatch spread
# ------------------------------------------------------------------------------

def shifted(found, start_shift, width_shift):
    widths = tuple(width + width_shift for width in found.widths)
    gaps = tuple(gap + start_shift - width_shift for gap in found.gaps)
    return blocks.Timing(widths, gaps, found.rises, found.falls, found.tau)


def test_mismatch_spread():
    # Two samples whose lobes drift apart by 1 ps a slot and widen by 2 ps:
    # start offsets about the centre are -2.5 ... 2.5 ps in one and 0 in the other.
    found = combiner("model_combiner.log")
    start, width = blocks.mismatch([found, shifted(found, 1e-12, 2e-12)])
    offsets = np.arange(6) - 2.5
    assert start == pytest.approx(math.sqrt(np.mean(offsets**2 / 2)) * 1e-12, rel=1e-6)
    assert width == pytest.approx(math.sqrt(2) * 1e-12, rel=1e-6)


def test_one_sample_fails():
    with pytest.raises(ModelError, match="at least 2"):
        blocks.mismatch([combiner("model_combiner.log")])


# ------------------------------------------------------------------------------
# Lobe current record
# ------------------------------------------------------------------------------

VDD = 1.8


def trapezoid(time, start, width, ramp_rise, ramp_fall):
    rise = np.clip((time - start + ramp_rise / 2) / ramp_rise, 0, 1)
    fall = np.clip((time - start - width + ramp_fall / 2) / ramp_fall, 0, 1)
    return rise - fall


def lobe_record(found, train_signs, delay_on=35e-12, delay_off=15e-12, weights=(0.5, 0.85, 1, 1, 0.85, 0.5)):
    """A record with each gate a trapezoid at the combiner's timing and each
    lobe's current a trapezoid moved by the given delays, flowing in the dp
    or dn drain by data."""
    time = np.arange(0, 6.5e-9, 1e-12)
    columns = [time]
    gates, dp_sides, dn_sides = [], [], []
    for n in range(6):
        gate = np.zeros_like(time)
        dp_side = np.zeros_like(time)
        dn_side = np.zeros_like(time)
        for train, data in train_signs:
            start = train + found.starts[n]
            gate += VDD * trapezoid(time, start, found.widths[n], found.rises[n] / 0.8, found.falls[n] / 0.8)
            current = 8e-3 * weights[n] * trapezoid(time, start + delay_on, found.widths[n] + delay_off - delay_on,
                                                    20e-12, 40e-12)
            if data:
                dp_side += current
            else:
                dn_side += current
        gates.append(gate)
        dp_sides.append(dp_side)
        dn_sides.append(dn_side)
    return np.column_stack(columns + gates + dp_sides + dn_sides)


def test_lobe_currents_known_answer():
    found = combiner("model_combiner.log")
    data = lobe_record(found, [(2e-9, True), (5e-9, False)])
    plus = blocks.lobe_currents(data, 2e-9, found)
    minus = blocks.lobe_currents(data, 5e-9, found)
    blocks.check_signs(plus, 1)
    blocks.check_signs(minus, -1)

    # lobe 1 is odd, so with data 1 its dp current drives outp - outn negative
    assert plus[1].current == pytest.approx(-0.85 * 8e-3, rel=1e-3)
    assert plus[2].peak == pytest.approx(8e-3, rel=1e-6)
    assert minus[2].current == pytest.approx(-8e-3, rel=1e-3)
    for lobe in plus + minus:
        assert lobe.delay_on == pytest.approx(35e-12, abs=0.1e-12)
        assert lobe.delay_off == pytest.approx(15e-12, abs=0.1e-12)
        assert lobe.rise_ramp == pytest.approx(20e-12, abs=0.1e-12)
        assert lobe.fall_ramp == pytest.approx(40e-12, abs=0.1e-12)

    # the model lobe starts at the combiner's p0 plus the delay
    lobes = blocks.lobes(found, plus)
    assert lobes[3].start == pytest.approx(found.starts[3] + 35e-12, abs=0.1e-12)
    assert lobes[3].width == pytest.approx(found.widths[3] - 20e-12, abs=0.1e-12)
    assert [lobe.tap for lobe in lobes] == list(range(6))


def test_swapped_data_fails_signs():
    found = combiner("model_combiner.log")
    data = lobe_record(found, [(2e-9, False), (5e-9, True)])
    with pytest.raises(ModelError, match="lobe signs"):
        blocks.check_signs(blocks.lobe_currents(data, 2e-9, found), 1)


def test_cut_record_fails():
    found = combiner("model_combiner.log")
    data = lobe_record(found, [(2e-9, True), (5e-9, False)])
    with pytest.raises(ModelError, match="does not cover"):
        blocks.lobe_currents(data[data[:, 0] < 5.5e-9], 5e-9, found)


def test_lobe_without_current_fails():
    found = combiner("model_combiner.log")
    data = lobe_record(found, [(2e-9, True)], weights=(0.5, 0.85, 0, 1, 0.85, 0.5))
    with pytest.raises(ModelError, match="no current"):
        blocks.lobe_currents(data, 2e-9, found)


def test_lobe_table_bad_files(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        records.read(tmp_path / "lobe_current.dat")
    header = " ".join(blocks.LOBE_COLUMNS[:-1])
    with pytest.raises(ModelError, match="header"):
        records.table(header + "\n1 2\n3 4\n", blocks.LOBE_COLUMNS)


# ------------------------------------------------------------------------------
# Output node
# ------------------------------------------------------------------------------

def pole_record(drain_resistance, capacitance, load=100.0):
    frequency = np.logspace(7, np.log10(2e10), 200)
    admittance = 1 / drain_resistance + 2 / load + 2j * np.pi * frequency * capacitance
    impedance = 1 / admittance
    return np.column_stack([frequency, impedance.real, impedance.imag])


def test_output_node_known_answer():
    node = blocks.output_node(pole_record(150.0, 0.6e-12))
    assert node.drain_resistance == pytest.approx(150.0, rel=1e-9)
    assert node.capacitance == pytest.approx(0.6e-12, rel=1e-9)
    assert node.resistance == pytest.approx(37.5, rel=1e-9)


def test_output_node_from_file_text():
    data = pole_record(140.0, 0.8e-12)
    text = " frequency zd zd\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in data)
    node = blocks.output_node(records.table(text, blocks.POLE_COLUMNS))
    assert node.drain_resistance == pytest.approx(140.0, rel=1e-6)
    assert node.capacitance == pytest.approx(0.8e-12, rel=1e-6)


@pytest.mark.parametrize("name, reason", [
    ("model_pole_garbled.dat",   "line 3: not a number"),
    ("model_pole_short_row.dat", "line 3: 2 values, expected 3"),
    ("model_pole_header.dat",    "header"),
    ("model_pole_empty.dat",     "empty file"),
])
def test_pole_bad_files_fail(name, reason):
    with pytest.raises(ModelError, match=reason):
        records.table(records.read(CASES / name), blocks.POLE_COLUMNS, name)


def test_pole_sweep_out_of_band_fails():
    data = pole_record(150.0, 0.6e-12)
    with pytest.raises(ModelError, match="misses"):
        blocks.output_node(data[data[:, 0] < 3e9])
    with pytest.raises(ModelError, match="starts too high"):
        blocks.output_node(data[data[:, 0] > 1e9])


def test_negative_capacitance_fails():
    with pytest.raises(ModelError, match="not positive"):
        blocks.output_node(pole_record(150.0, -0.1e-12))


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def test_jitter_known_answer():
    # 1.29098 mV over slopes of 2.47561e10 and 1.75282e10 V/s:
    # 52.15 fs and 73.65 fs, whose rms is 63.81 fs.
    values = records.figures(records.read(CASES / "model_noise.log"), blocks.NOISE_NAMES)
    rise = 0.00129098 / 2.47561e10
    fall = 0.00129098 / 1.75282e10
    assert blocks.half_stage_jitter(values) == pytest.approx(math.sqrt((rise**2 + fall**2) / 2), rel=1e-5)
    assert blocks.half_stage_jitter(values) == pytest.approx(63.81e-15, rel=1e-3)


def test_failed_noise_measure_fails():
    text = records.read(CASES / "model_noise_failed.log")
    assert any("trip" in problem for problem in simulate.errors(text))
    with pytest.raises(ModelError, match="trip_v"):
        records.figures(text, blocks.NOISE_NAMES)


@pytest.mark.parametrize("values", [
    {"noise_v": 0.0, "slope_rise": 1e10, "slope_fall": -1e10},
    {"noise_v": 1e-3, "slope_rise": 0.0, "slope_fall": -1e10},
])
def test_unusable_noise_fails(values):
    with pytest.raises(ModelError, match="not usable"):
        blocks.half_stage_jitter(values)


# ------------------------------------------------------------------------------
# Runs and environment
# ------------------------------------------------------------------------------

def test_clean_log_has_no_errors():
    assert simulate.errors(records.read(CASES / "model_combiner.log")) == []


@pytest.mark.parametrize("line", [
    "Error: measure  w3  (TRIG) : out of interval",
    " .meas tran w3 trig v(xcore.p3) val=0.9 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-21: trouble with node",
    "Error: no such vector v(xcore.p9)",
])
def test_errors_found(line):
    assert simulate.errors(f"width0_ps = 120\n{line}\n")


HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 rshunt=1e12
.temp 27
.param vdd=1.8
"""


def test_mismatch_header():
    corner = simulate.Corner("tt", HEADER, Path("cells.spice"), Path("."), "")
    header = corner.mismatch_header(4)
    assert ".param MC_MM_SWITCH=1" in header.splitlines()
    assert ".option seed=4 rshunt=1e12" in header.splitlines()
    assert ".param MC_PR_SWITCH=0" in header.splitlines()


def test_header_without_switch_fails():
    corner = simulate.Corner("tt", HEADER.replace("MC_MM_SWITCH", "OTHER"), Path("cells.spice"), Path("."), "")
    with pytest.raises(ModelError, match="MC_MM_SWITCH"):
        corner.mismatch_header(4)


def test_environment_missing_fails():
    with pytest.raises(ModelError, match="SIGNOFF_HEADER"):
        simulate.Corner.from_environment({"SIGNOFF_CORNER": "tt"})


def test_bench_outside_signoff_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "is not set" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("title, expected", [
    ("* core, extracted by Magic", "extracted"),
    ("* core", "schematic"),
])
def test_core_source(tmp_path, title, expected):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* The cells of bench model\n{title}\n.subckt core a b\n.ends\n")
    assert bench.source(netlist) == expected


def test_core_source_missing_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* delay_cell\n.subckt delay_cell a y\n.ends\n")
    with pytest.raises(ModelError, match="no title line"):
        bench.source(netlist)


def test_deck_assembly(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt core a b\nr1 a b 1\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck title\n.subckt core a b\nr1 a b 2\n.ends core\n.param x=1\n.end\n")
    text = simulate.assemble(deck, HEADER, netlist, tmp_path, [".param x=2"])
    lines = text.splitlines()
    assert lines[0] == "* deck title"
    assert "r1 a b 2" not in lines
    # the deck's default, then the model's setting, then the corner's parameters again
    last_vdd = len(lines) - 1 - lines[::-1].index(".param vdd=1.8")
    assert lines.index(".param x=1") < lines.index(".param x=2") < last_vdd
    assert lines[-1] == ".end"


def test_deck_without_title_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(".param x=1\n.end\n")
    with pytest.raises(ModelError, match="title"):
        simulate.assemble(deck, HEADER, netlist, tmp_path)


def test_deck_missing_include_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include nowhere.inc\n.end\n")
    with pytest.raises(ModelError, match="nowhere.inc"):
        simulate.assemble(deck, HEADER, netlist, tmp_path)
