# ==============================================================================
# test_run_cost.py     tests of the sign-off run's cost table
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import run_cost  # noqa: E402


def deck_log(seconds, rows=None):
    lines = ["Circuit: * pulse bench", ""]
    if rows is not None:
        lines.append(f"No. of Data Rows : {rows}")
    lines += [f"Total analysis time (seconds) = {value}" for value in seconds]
    return "\n".join(lines) + "\n"


def write(folder, relative, text):
    path = folder / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def run(tmp_path):
    write(tmp_path, "spec/pulse/tt/run.log", deck_log([10.0], 100))
    write(tmp_path, "spec/pulse/ss_cold/run.log", deck_log([30.0], 300))
    write(tmp_path, "spec/model/tt/command.log", "cpu_blocks_s = 1\ncpu_model_s = 5\ncpu_pulse_s = 7\n")
    write(tmp_path, "spec/flow/tt/command.log", "route_violations = 0\n")
    write(tmp_path, "faults/fault_taper/run/spec/pulse/tt/run.log", deck_log([4.0], 90))
    write(tmp_path, "faults/fault_taper/run.log", "caught\n")
    return tmp_path


def by_bench(table):
    return {cost.bench: cost for cost in table}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_bench_figures(run):
    table = by_bench(run_cost.costs(run_cost.collect(run, ["flow"])))
    pulse = table["pulse"]
    assert (pulse.runs, pulse.points, pulse.mean, pulse.longest, pulse.total) == (2, 200, 20, 30, 40)
    assert pulse.longest_run == "ss_cold"
    assert table["model"].mean == 12
    assert table["fault_taper pulse"].total == 4
    assert "flow" not in table


def test_longest_in_either_order(run):
    write(run, "spec/pulse/tt/run.log", deck_log([30.0], 300))
    write(run, "spec/pulse/ss_cold/run.log", deck_log([10.0], 100))
    pulse = by_bench(run_cost.costs(run_cost.collect(run, ["flow"])))["pulse"]
    assert (pulse.longest, pulse.longest_run) == (30, "tt")


def test_analyses_of_one_run_add(run):
    write(run, "spec/pulse/tt/run.log", deck_log([2.0, 3.0], 100))
    pulse = by_bench(run_cost.costs(run_cost.collect(run, ["flow"])))["pulse"]
    assert pulse.total == 35


def test_accepted_points_before_rows(run):
    write(run, "spec/pulse/tt/run.log", deck_log([10.0], 100) + "Accepted timepoints = 500\n")
    pulse = by_bench(run_cost.costs(run_cost.collect(run, ["flow"])))["pulse"]
    assert pulse.points == 400


def test_run_without_points(run):
    write(run, "spec/pulse/tt/run.log", deck_log([10.0]))
    pulse = by_bench(run_cost.costs(run_cost.collect(run, ["flow"])))["pulse"]
    assert pulse.points == 300
    model = by_bench(run_cost.costs(run_cost.collect(run, ["flow"])))["model"]
    assert model.points is None


def test_render_totals(run):
    text = run_cost.render(run_cost.costs(run_cost.collect(run, ["flow"])))
    assert text.splitlines()[-1].split()[-1] == "56"


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_bench_without_time_fails(run):
    with pytest.raises(run_cost.CostError, match="no CPU time"):
        run_cost.collect(run)


def test_garbled_time_fails(run):
    write(run, "spec/pulse/tt/run.log", "Total analysis time (seconds) = 1.2.3\n")
    with pytest.raises(run_cost.CostError, match="not a number"):
        run_cost.collect(run, ["flow"])


def test_half_of_command_figures_fails(run):
    write(run, "spec/model/tt/command.log", "cpu_model_s = 5\n")
    with pytest.raises(run_cost.CostError, match="no CPU time"):
        run_cost.collect(run, ["flow"])


def test_missing_log_fails(run):
    (run / "spec/pulse/tt/run.log").unlink()
    with pytest.raises(run_cost.CostError, match="0 of run.log"):
        run_cost.collect(run, ["flow"])


def test_missing_spec_fails(tmp_path):
    with pytest.raises(run_cost.CostError, match="no spec folder"):
        run_cost.collect(tmp_path)


def test_command_line_fails_on_garbled(run, capsys):
    write(run, "spec/pulse/tt/run.log", "Total analysis time (seconds) = abc\n")
    assert run_cost.main([str(run), "--skip", "flow"]) == 1
    assert "no CPU time" in capsys.readouterr().err
