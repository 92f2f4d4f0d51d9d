# ==============================================================================
# test_flow_report.py tests of the stock-flow figures
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

FLOW   = Path(__file__).resolve().parents[1] / "flow"
CASES  = Path(__file__).resolve().parent / "cases"
SCRIPT = FLOW / "run_flow.py"
sys.path.insert(0, str(FLOW))

import flow_report  # noqa: E402
import run_flow  # noqa: E402
from flow_report import ReportError  # noqa: E402

FIGURES = ["ring_period_ns", "derate_pct", "setup_slack_slow_ns", "hold_slack_slow_ns",
           "setup_slack_fast_ns", "hold_slack_fast_ns", "route_violations"]


def case(name):
    return (CASES / name).read_text()


def reversed_lines(text):
    return "\n".join(reversed(text.splitlines())) + "\n"


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

def test_period_of_the_named_clock():
    assert flow_report.clock_period(case("flow_final.sdc"), "ring_clk") == pytest.approx(1.4)
    assert flow_report.clock_period(case("flow_final.sdc"), "clk") == pytest.approx(10.0)
    assert flow_report.clock_period(case("flow_final_split_derate.sdc"), "ring_clk") \
        == pytest.approx(2.8)


def test_generated_clock_is_no_period():
    with pytest.raises(ReportError):
        flow_report.clock_period(case("flow_final.sdc"), "quarter0_clk")


def test_quarter_clocks_present():
    flow_report.check_generated_clocks(case("flow_final.sdc"))


@pytest.mark.parametrize("clock", ["quarter0_clk", "quarter1_clk", "window_clk"])
def test_missing_quarter_clock_fails(clock):
    text = "\n".join(line for line in case("flow_final.sdc").splitlines()
                     if "-name %s " % clock not in line)
    with pytest.raises(ReportError, match=clock):
        flow_report.check_generated_clocks(text)


def test_derate():
    assert flow_report.derate_pct(case("flow_final.sdc")) == pytest.approx(5.0)


# The weakest factor is 3 %, late (1.03) in one case and early (0.97) in the other
@pytest.mark.parametrize("order", [str, reversed_lines])
@pytest.mark.parametrize("name", ["flow_final_split_derate.sdc", "flow_final_split_early.sdc"])
def test_split_derate_takes_the_weakest(name, order):
    assert flow_report.derate_pct(order(case(name))) == pytest.approx(3.0)


def test_one_sided_derate_fails():
    with pytest.raises(ReportError):
        flow_report.derate_pct(case("flow_final_early_only.sdc"))


def test_garbled_period_fails():
    with pytest.raises(ReportError):
        flow_report.clock_period(case("flow_final_garbled.sdc"), "ring_clk")


def test_unreadable_derate_fails():
    with pytest.raises(ReportError):
        flow_report.derate_pct("set_timing_derate -early\nset_timing_derate -late 1.05\n")


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

# The worst group stands in the middle, last and first of its section
@pytest.mark.parametrize("corner, check, worst", [
    ("slow", "setup", -1.70),
    ("slow", "hold",   0.05),
    ("fast", "setup",  0.63),
    ("fast", "hold",   0.08),
])
def test_worst_slack(corner, check, worst):
    text = case("flow_corner_slack.rpt")
    assert flow_report.worst_slack(text, corner, check) == pytest.approx(worst)


@pytest.mark.parametrize("rows", [["ring_clk  -0.20", "tck  0.10"],
                                  ["tck  0.10", "ring_clk  -0.20"]])
def test_worse_of_two_in_both_orders(rows):
    text = "\n".join(["=" * 20, "slow setup", "-" * 20, "Group  Slack", "-" * 10, *rows, ""])
    assert flow_report.worst_slack(text, "slow", "setup") == pytest.approx(-0.20)


def test_missing_section_fails():
    text = case("flow_corner_slack_missing.rpt")
    assert flow_report.worst_slack(text, "fast", "setup") == pytest.approx(0.63)
    with pytest.raises(ReportError):
        flow_report.worst_slack(text, "fast", "hold")


def test_garbled_slack_fails():
    with pytest.raises(ReportError):
        flow_report.worst_slack(case("flow_corner_slack_garbled.rpt"), "slow", "setup")


def test_empty_table_fails():
    text = "\n".join(["=" * 20, "fast hold", "-" * 20, "Group  Slack", "-" * 10, ""])
    with pytest.raises(ReportError):
        flow_report.worst_slack(text, "fast", "hold")


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_last_violation_count():
    assert flow_report.route_violations(case("flow_route.log")) == 3
    assert flow_report.route_violations(case("flow_route_clean.log")) == 0


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_garbled.log",
                                  "flow_route_no_count.log"])
def test_bad_routing_log_fails(name):
    with pytest.raises(ReportError):
        flow_report.route_violations(case(name))


# ------------------------------------------------------------------------------
# Timing at one corner
# ------------------------------------------------------------------------------

LIBERTY = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


@pytest.fixture(scope="module")
def pair_design(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    lef = Path(os.environ["FLOW_HOME"], "platforms", "sky130hd", "lef")
    script = folder / "load.tcl"
    script.write_text("\n".join([
        "read_lef %s" % (lef / "sky130_fd_sc_hd.tlef"),
        "read_lef %s" % (lef / "sky130_fd_sc_hd_merged.lef"),
        "read_verilog %s" % (CASES / "flow_pair.v"),
        "link_design flow_pair",
        "write_db %s" % (folder / "pair.odb"), ""]))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "pair.odb"


def time_pair(odb, folder, period, corners=("slow", "fast"), spef=""):
    sdc = folder / ("pair_%g.sdc" % period)
    sdc.write_text("create_clock -name clk -period %g [get_ports clk]\n" % period)
    report = folder / ("pair_%g.rpt" % period)
    inputs = {"SLACK_ODB": odb, "SLACK_SDC": sdc, "SLACK_SPEF": spef}
    libraries = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    for corner in corners:
        status = run_flow.time_corner(corner, [libraries / LIBERTY[corner]], inputs, report,
                                      folder / "pair.log")
        assert status == 0, (folder / "pair.log").read_text()
    return report.read_text()


# One register pair: setup slack moves with the period one for one, hold
# slack does not move, and the slow corner has the least setup slack
def test_pair_slack_follows_the_period(pair_design, tmp_path):
    short = time_pair(pair_design, tmp_path, 2.0)
    long = time_pair(pair_design, tmp_path, 3.0)
    for corner in ("slow", "fast"):
        setup = [flow_report.worst_slack(text, corner, "setup") for text in (short, long)]
        hold = [flow_report.worst_slack(text, corner, "hold") for text in (short, long)]
        assert setup[1] - setup[0] == pytest.approx(1.0, abs=0.002)
        assert hold[1] == pytest.approx(hold[0], abs=0.002)


def test_pair_corners_in_order(pair_design, tmp_path):
    text = time_pair(pair_design, tmp_path, 2.0)
    slow_setup = flow_report.worst_slack(text, "slow", "setup")
    fast_setup = flow_report.worst_slack(text, "fast", "setup")
    assert 0.5 < slow_setup < fast_setup - 0.3
    assert flow_report.worst_slack(text, "fast", "hold") \
        < flow_report.worst_slack(text, "slow", "hold") - 0.2


def test_pair_without_parasitics_fails(pair_design, tmp_path):
    sdc = tmp_path / "pair.sdc"
    sdc.write_text("create_clock -name clk -period 2 [get_ports clk]\n")
    inputs = {"SLACK_ODB": pair_design, "SLACK_SDC": sdc, "SLACK_SPEF": tmp_path / "none.spef"}
    libraries = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    report = tmp_path / "pair.rpt"
    status = run_flow.time_corner("slow", [libraries / LIBERTY["slow"]], inputs, report,
                                  tmp_path / "pair.log")
    assert status != 0
    with pytest.raises(ReportError):
        flow_report.worst_slack(report.read_text() if report.exists() else "", "slow", "setup")


def test_pair_garbled_constraints_fail(pair_design, tmp_path):
    sdc = tmp_path / "pair.sdc"
    sdc.write_text("create_clock -name clk -period [get_ports clk]\n")
    inputs = {"SLACK_ODB": pair_design, "SLACK_SDC": sdc, "SLACK_SPEF": ""}
    libraries = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    status = run_flow.time_corner("slow", [libraries / LIBERTY["slow"]], inputs,
                                  tmp_path / "pair.rpt", tmp_path / "pair.log")
    assert status != 0


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def work_tree(root):
    stage = Path(flow_report.PLATFORM, flow_report.DESIGN, flow_report.VARIANT)
    for kind, source, target in [("results", "flow_final.sdc", "6_final.sdc"),
                                 ("reports", "flow_corner_slack.rpt", "6_corner_slack.rpt"),
                                 ("logs", "flow_route.log", "5_2_route.log")]:
        folder = root / kind / stage
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, folder / target)
    return root / "reports" / stage / "6_corner_slack.rpt"


def test_figures_of_a_run(tmp_path):
    work_tree(tmp_path)
    values = flow_report.figures(tmp_path)
    assert list(values) == FIGURES
    assert values["ring_period_ns"] == pytest.approx(1.4)
    assert values["setup_slack_slow_ns"] == pytest.approx(-1.70)
    assert values["route_violations"] == 3


def test_missing_report_fails(tmp_path):
    work_tree(tmp_path).unlink()
    with pytest.raises(ReportError):
        flow_report.figures(tmp_path)


def script(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True,
                          text=True, env=environment)


def printed_figures(stdout):
    return [line.split(" = ")[0] for line in stdout.splitlines() if " = " in line]


def test_script_prints_figures(tmp_path):
    work_tree(tmp_path)
    result = script("--out", str(tmp_path), "--no-run")
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout) == FIGURES
    assert "setup_slack_slow_ns = -1.700" in result.stdout.splitlines()


def test_script_fails_on_missing_report(tmp_path):
    work_tree(tmp_path).unlink()
    result = script("--out", str(tmp_path), "--no-run")
    assert result.returncode != 0
    assert printed_figures(result.stdout) == []


# A stand-in flow that stops at once, with reports of an earlier run in place
def test_script_fails_when_the_flow_fails(tmp_path):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\t@echo stand-in flow stops\n\t@exit 2\n")
    work_tree(tmp_path / "work")
    environment = dict(os.environ, FLOW_HOME=str(home), PDK_ROOT=os.environ.get("PDK_ROOT", "/"))
    result = script("--out", str(tmp_path / "work"), environment=environment)
    assert result.returncode != 0
    assert printed_figures(result.stdout) == []
    assert "stand-in flow stops" in (tmp_path / "work" / "flow.log").read_text()
