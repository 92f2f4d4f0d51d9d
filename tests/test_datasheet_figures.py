# ==============================================================================
# test_datasheet_figures.py  characteristics tables from a sign-off run
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_figures  # noqa: E402


def rows_of(text):
    """{row: [cells]} from the list-tables of the generated text."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = line[7:]
            rows[current] = []
        elif line.startswith("     - ") and current is not None:
            rows[current].append(line[7:])
    return rows


def generate(tmp_path, spec=CASES / "datasheet_run"):
    out = tmp_path / "figures.rst"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet_figures.py"),
                             "--config", "tests/cases/datasheet_rows.toml",
                             "--spec", str(spec),
                             "--run", "the test run", "--out", str(out),
                             "--model-out", str(tmp_path / "model.rst")],
                            cwd=ROOT, capture_output=True, text=True)
    return result, out


# ------------------------------------------------------------------------------
# Known figures
# ------------------------------------------------------------------------------

def test_corners_min_typ_max(tmp_path):
    result, out = generate(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = rows_of(out.read_text())
    # unit, tt, ss_cold, ff_hot, min, typ, max, limit, source
    assert rows["vpp"][1:] == ["V", "0.577", "0.587", "0.552", "0.552", "0.577",
                               "0.587", "≥ 0.4", "extracted core"]
    assert rows["tap_edge"][-2:] == ["≤ 30", "schematic"]
    assert "the test run" in out.read_text()


def test_samples_give_their_range_in_both_orders(tmp_path):
    result, out = generate(tmp_path)
    assert result.returncode == 0, result.stderr
    bpsk = rows_of(out.read_text())["bpsk_sum"]
    # tt samples come high then low, ff_hot low then high
    assert bpsk[2] == "6.25 to 7.5 (2 samples)"
    assert bpsk[4] == "8 to 9.5 (2 samples)"
    assert bpsk[5:8] == ["6.25", "", "9.5"]


def test_locked_rows_come_first(tmp_path):
    result, out = generate(tmp_path)
    text = out.read_text()
    assert text.index("* - vpp") < text.index("block rows") < text.index("* - tap_edge")


def test_model_figures_keep_their_corner(tmp_path):
    result, out = generate(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = rows_of((tmp_path / "model.rst").read_text())
    # unit, tt, ss_cold, ff_hot
    assert rows["Highest random-BPSK rate under -41.3 dBm/MHz"] == ["MHz", "349.4", "303.5", "381.9"]
    assert rows["Model against transistors"] == ["%", "0.3004", "0.451", "0.325"]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_values_fail(tmp_path):
    result, out = generate(tmp_path, tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not out.exists()


def test_garbled_value_fails(tmp_path):
    result, out = generate(tmp_path, CASES / "datasheet_run_garbled")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_unknown_netlist_fails():
    row = {"name": "vpp", "figure": "pulse.vpp_diff"}
    with pytest.raises(datasheet_figures.FigureError):
        datasheet_figures.source(row, {"vpp": "guess"}, CASES / "datasheet_run")


def test_bench_without_cells_fails(tmp_path):
    row = {"name": "vpp", "figure": "pulse.vpp_diff"}
    with pytest.raises(datasheet_figures.FigureError):
        datasheet_figures.source(row, {"vpp": "schematic"}, tmp_path)


def test_missing_model_figure_fails(tmp_path):
    result, out = generate(tmp_path, CASES / "datasheet_run_missing_model")
    assert result.returncode != 0
    assert "max_rate_mhz" in result.stderr
    assert not out.exists()


def test_garbled_model_figure_fails(tmp_path):
    result, out = generate(tmp_path, CASES / "datasheet_run_garbled_model")
    assert result.returncode != 0
    assert "max_rate_mhz" in result.stderr


def test_missing_model_run_fails(tmp_path):
    spec = tmp_path / "run"
    spec.mkdir()
    (spec / "values.csv").write_text((CASES / "datasheet_run" / "values.csv").read_text())
    result, out = generate(tmp_path, spec)
    assert result.returncode != 0
    assert "missing" in result.stderr
