# ==============================================================================
# records.py           figures and tables from block runs
# ==============================================================================

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pulsemeas  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def figures(text, names, source="log"):
    """{name: value} of the lines 'name = number' for each name asked for.
    The last line of a name counts, as in ngspice's own reading."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]

    values = {}
    for name in names:
        if name not in found:
            raise ModelError(f"{source}: no figure {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise ModelError(f"{source}: {name} = '{found[name]}' is not a number")
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is not finite")
        values[name] = value
    return values


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def table(text, columns, source="table"):
    """Rows of a wrdata file (wr_singlescale, wr_vecnames) whose header holds
    exactly `columns`, as a 2-D array, read as the pulse measurement reads
    its record. The scale must not go backwards."""
    try:
        return pulsemeas.parse_table(text.splitlines(), [column.lower() for column in columns],
                                     source)
    except pulsemeas.MeasureError as error:
        raise ModelError(str(error))


def read(path):
    try:
        return pulsemeas.read_text(path)
    except pulsemeas.MeasureError as error:
        raise ModelError(str(error))
