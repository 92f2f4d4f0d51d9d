#!/usr/bin/env python3
# ==============================================================================
# run_cost.py           CPU time and time points of a sign-off run
# ==============================================================================

import argparse
import re
import statistics
import sys
from pathlib import Path
from typing import NamedTuple

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$", re.M)
ROWS     = re.compile(r"^No\. of Data Rows : (\d+)\s*$", re.M)
ACCEPTED = re.compile(r"^Accepted timepoints = (\d+)\s*$", re.M)
# The model bench runs its decks itself and prints their CPU time as figures.
COMMAND  = re.compile(r"^(cpu_model_s|cpu_pulse_s) = ([-+0-9.eE]+)\s*$", re.M)


class CostError(Exception):
    pass


class Run(NamedTuple):
    bench: str
    name: str
    cpu: float          # s, ngspice analysis time, or the command's own figures
    points: int         # accepted time points, None where the log gives none


class Cost(NamedTuple):
    bench: str
    runs: int
    points: float       # None where no run gives them
    mean: float
    longest: float
    longest_run: str
    total: float


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CostError(f"{where}: '{text}' is not a number")
    if not value >= 0:
        raise CostError(f"{where}: CPU time {text} is negative or not a number")
    return value


def read_run(bench, name, log):
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise CostError(f"{log}: {error.strerror}")

    times = [number(value, log) for value in ANALYSIS.findall(text)]
    command = {key: number(value, log) for key, value in COMMAND.findall(text)}
    if times and command:
        raise CostError(f"{log}: both an analysis time and command CPU figures")
    if times:
        cpu = sum(times)
    elif len(command) == 2:
        cpu = sum(command.values())
    else:
        raise CostError(f"{log}: no CPU time")

    # A run ended by 'stop when' prints no data rows, so rusage's count comes first.
    points = ACCEPTED.findall(text) or ROWS.findall(text)
    return Run(bench, name, cpu, int(points[-1]) if points else None)


# ------------------------------------------------------------------------------
# A sign-off run's folder
# ------------------------------------------------------------------------------

def collect(folder, skipped=()):
    """Runs under FOLDER/spec/BENCH/RUN and FOLDER/faults/FAULT/run/spec/BENCH/RUN,
    a fault's runs under the bench name 'FAULT BENCH'. Benches in skipped print no
    CPU time (the logic and the flow) and are left out by name."""
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise CostError(f"{folder}: no spec folder")

    places = [("", spec)]
    places += [(f"{fault.name} ", fault / "run" / "spec")
               for fault in sorted((folder / "faults").glob("*")) if (fault / "run" / "spec").is_dir()]

    runs = []
    for prefix, place in places:
        for bench in sorted(path for path in place.iterdir() if path.is_dir()):
            if bench.name in skipped:
                continue
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                logs = [log for log in (run / "run.log", run / "command.log") if log.is_file()]
                if len(logs) != 1:
                    raise CostError(f"{run}: {len(logs)} of run.log and command.log, expected one")
                log = logs[0]
                runs.append(read_run(prefix + bench.name, run.name, log))
    if not runs:
        raise CostError(f"{folder}: no runs")
    return runs


def costs(runs):
    table = []
    for bench in dict.fromkeys(run.bench for run in runs):
        own = [run for run in runs if run.bench == bench]
        longest = max(own, key=lambda run: run.cpu)
        counted = [run.points for run in own if run.points is not None]
        table.append(Cost(bench, len(own), statistics.mean(counted) if counted else None,
                          statistics.mean(run.cpu for run in own), longest.cpu, longest.name,
                          sum(run.cpu for run in own)))
    return table


def render(table):
    lines = [f"{'bench':<28} {'runs':>5} {'points':>8} {'mean s':>8} {'longest s':>10} "
             f"{'sum s':>8}  longest run"]
    for cost in table:
        points = "-" if cost.points is None else f"{cost.points:.0f}"
        lines.append(f"{cost.bench:<28} {cost.runs:>5} {points:>8} {cost.mean:>8.1f} "
                     f"{cost.longest:>10.1f} {cost.total:>8.0f}  {cost.longest_run}")
    total = sum(cost.total for cost in table)
    lines.append(f"{'all':<28} {sum(cost.runs for cost in table):>5} {'':>8} {'':>8} "
                 f"{max(cost.longest for cost in table):>10.1f} {total:>8.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of each bench in a sign-off run")
    parser.add_argument("folder", help="build/signoff/NAME of a finished run")
    parser.add_argument("--skip", action="append", default=[],
                        help="a bench that prints no CPU time, left out by name")
    arguments = parser.parse_args(argv)
    try:
        print(render(costs(collect(arguments.folder, arguments.skip))))
    except CostError as error:
        print(f"run_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
