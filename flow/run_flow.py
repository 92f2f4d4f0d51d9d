#!/usr/bin/env python3
# ==============================================================================
# run_flow.py         stock OpenROAD flow of the test logic
# ==============================================================================

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import flow_report

FLOW_SOURCE  = Path(__file__).resolve().parent
CONFIG       = FLOW_SOURCE / "config.mk"
CORNER_SLACK = FLOW_SOURCE / "corner_slack.tcl"
TARGET       = "finish"
TOOLS        = ("make", "yosys", "openroad", "klayout")
PRECISION    = {"route_violations": "%d", "derate_pct": "%.2f"}


def fail(message):
    print("flow: " + message, file=sys.stderr)
    sys.exit(1)


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/flow", help="work folder of the flow")
    parser.add_argument("--no-run", action="store_true",
                        help="read the reports of an earlier run only")
    return parser.parse_args()


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        fail("FLOW_HOME does not point at the flow's Makefile")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            fail("%s is not on PATH" % tool)
    return home


def stage(work_home, kind):
    return work_home / kind / flow_report.PLATFORM / flow_report.DESIGN / flow_report.VARIANT


# A parent make passes its flags and overrides on through MAKEFLAGS
def clean_environment(**extra):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.update(extra)
    return environment


def make_command(home, work_home, *goals):
    return ["make", "-C", home, "DESIGN_CONFIG=%s" % CONFIG, "WORK_HOME=%s" % work_home,
            "FLOW_VARIANT=%s" % flow_report.VARIANT, "NUM_CORES=1", *goals]


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

# The flow decides by file dates what to rebuild, so the variant's folders are
# cleared first and no figure can come from an earlier run.
def clear(work_home):
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(stage(work_home, kind), ignore_errors=True)


def run_logged(command, log_path, environment):
    with open(log_path, "a") as log:
        log.write("\n$ %s\n" % " ".join(str(word) for word in command))
        log.flush()
        return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment).returncode


def stopped(log_path, what, status):
    tail = log_path.read_text(errors="replace").splitlines()[-30:]
    print("\n".join(tail), file=sys.stderr)
    fail("%s stopped with status %d, see %s" % (what, status, log_path))


def run_flow(home, work_home, log_path):
    status = run_logged(make_command(home, work_home, TARGET), log_path, clean_environment())
    if status != 0:
        stopped(log_path, "the flow", status)


# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------

def flow_variables(home, work_home, names):
    command = make_command(home, work_home, "-s", *["print-" + name for name in names])
    result = subprocess.run(command, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=clean_environment())
    if result.returncode != 0:
        fail("the flow's settings cannot be read: %s" % result.stderr.strip())
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        fail("the flow does not set %s" % ", ".join(missing))
    return values


def time_corners(home, work_home, log_path):
    names = ["CORNERS"] + ["%s_LIB_FILES" % corner.upper() for corner in flow_report.CORNERS]
    settings = flow_variables(home, work_home, names)
    if tuple(settings["CORNERS"]) != flow_report.CORNERS:
        fail("the flow times corners %s, not %s" % (settings["CORNERS"], flow_report.CORNERS))

    results = stage(work_home, "results")
    report = stage(work_home, "reports") / flow_report.SLACK_REPORT
    inputs = {"SLACK_ODB": results / "6_final.odb", "SLACK_SDC": results / "6_final.sdc",
              "SLACK_SPEF": results / "6_final.spef"}
    for path in inputs.values():
        if not path.is_file():
            fail("the flow left no %s" % path)
    report.unlink(missing_ok=True)

    for corner in flow_report.CORNERS:
        libraries = settings["%s_LIB_FILES" % corner.upper()]
        status = time_corner(corner, libraries, inputs, report, log_path)
        if status != 0:
            stopped(log_path, "timing at the %s corner" % corner, status)


# Appends the corner's sections to the report; SLACK_SPEF may be empty
def time_corner(corner, libraries, inputs, report, log_path):
    environment = clean_environment(SLACK_CORNER=corner, SLACK_REPORT=str(report),
                                    SLACK_LIBS=" ".join(str(path) for path in libraries),
                                    **{name: str(path) for name, path in inputs.items()})
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(CORNER_SLACK)]
    return run_logged(command, log_path, environment)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    options = arguments()
    work_home = Path(options.out).resolve()

    if not options.no_run:
        home = flow_home()
        work_home.mkdir(parents=True, exist_ok=True)
        clear(work_home)
        log_path = work_home / "flow.log"
        log_path.write_text("")

        start_wall = time.monotonic()
        start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        run_flow(home, work_home, log_path)
        time_corners(home, work_home, log_path)
        end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)
        print("flow CPU time %.0f s, wall time %.0f s, log %s"
              % (cpu, time.monotonic() - start_wall, log_path))

    try:
        values = flow_report.figures(work_home)
    except flow_report.ReportError as error:
        fail(str(error))

    for name, value in values.items():
        print("%s = %s" % (name, PRECISION.get(name, "%.3f") % value))


if __name__ == "__main__":
    main()
