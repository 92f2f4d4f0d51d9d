#!/usr/bin/env python3
# ==============================================================================
# crossings.py          block benches at the crossing corners
# ==============================================================================

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CONFIG = "crossings/crossings.toml"
SUPPLY = {"ss_hot_low": 1.62, "ff_cold_high": 1.98, "ff_hot_low": 1.62,
          "ss_cold_passives_low": 1.62, "ff_hot_passives_high": 1.98}
# First guesses near the settings found in earlier runs of this search
START = {"ss_hot_low": 1.25, "ff_cold_high": 0.805, "ff_hot_low": 0.78,
         "ss_cold_passives_low": 1.10, "ff_hot_passives_high": 0.785}
CROSSINGS = list(SUPPLY)
BENCHES = ["delay_cell", "combiner", "ring", "lobe_cell", "pulse"]
# The output stage has no delay line, so its bench takes no vctrl
NO_VCTRL = {"lobe_cell"}
TABLE = "build/crossings/vctrl.txt"
RESULTS = "build/crossings/results.txt"
JOBS = 2


def trimmed():
    command = [sys.executable, "tools/vctrl_search.py", "--config", CONFIG, "--table", TABLE,
               "--jobs", str(JOBS), "--corners", *CROSSINGS,
               "--supply", *("%s=%.2f" % item for item in SUPPLY.items()),
               "--start", *("%s=%.3f" % item for item in START.items())]
    if subprocess.run(command).returncode != 0:
        sys.exit("crossings: the trim search failed")
    return read_table()


def run(corner, bench, vctrl):
    out = "build/crossings/%s/%s" % (corner, bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", out]
    if bench not in NO_VCTRL:
        command += ["--at", "vctrl=%.5f" % vctrl]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(out + ".log", "w") as log:
        log.write(result.stdout + result.stderr)

    # signoff names the run "BENCH CORNER vctrl=...", and each row ends "at CORNER vctrl=..."
    figures = re.search(r"^%s %s\b[^:]*: (.*)$" % (bench, corner), result.stdout, re.M)
    rows = re.findall(r"^row (\S+), (met|missed)[^:]*: (.*) at %s\b.*$" % corner, result.stdout, re.M)
    # A bench that printed no figures could not run, which is a failure of the
    # crossing and not a missed row.
    if figures is None:
        return corner, bench, None, rows, result.stdout[-1500:] + result.stderr[-1500:]
    return corner, bench, figures.group(1), rows, ""


def read_table():
    settings = {}
    for line in open(TABLE):
        corner, vctrl, mhz = line.split()
        settings[corner] = (float(vctrl), float(mhz))
    if set(settings) != set(CROSSINGS):
        sys.exit("crossings: %s lacks a corner" % TABLE)
    return settings


def main(argv):
    # --keep-trim reruns the benches on the settings of the last trim search,
    # and names of the form CORNER/BENCH leave those runs out.
    keep = "--keep-trim" in argv
    skipped = {name for name in argv[1:] if "/" in name}
    settings = read_table() if keep else trimmed()
    jobs = [(corner, bench, settings[corner][0]) for corner in CROSSINGS for bench in BENCHES
            if "%s/%s" % (corner, bench) not in skipped]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    broken = 0
    with open(RESULTS, "w") as report:
        for corner in CROSSINGS:
            vctrl, mhz = settings[corner]
            report.write("== %s  vctrl %.4f V  fpeak %.1f MHz\n" % (corner, vctrl, mhz))
            for bench in BENCHES:
                if "%s/%s" % (corner, bench) in skipped:
                    report.write("%-10s left out of this run\n" % bench)
            for found_corner, bench, figures, rows, failure in results:
                if found_corner != corner:
                    continue
                if figures is None:
                    broken += 1
                    report.write("%-10s did not run:\n%s\n" % (bench, failure))
                    continue
                report.write("%-10s %s\n" % (bench, figures))
                for row, verdict, value in rows:
                    report.write("           %-18s %-6s %s\n" % (row, verdict, value))
    print(open(RESULTS).read())
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
