# ==============================================================================
# records.py           figures and tables from block runs
# ==============================================================================

import math
import re

import numpy as np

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
    exactly `columns`, as a 2-D array. The scale must not go backwards."""
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ModelError(f"{source}: empty file")

    number, header = lines[0]
    if [word.lower() for word in header] != [column.lower() for column in columns]:
        raise ModelError(f"{source}: line {number}: header '{' '.join(header)}', "
                         f"expected '{' '.join(columns)}'")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(columns):
            raise ModelError(f"{source}: line {number}: {len(words)} values, expected {len(columns)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"{source}: line {number}: not a number in '{' '.join(words)}'")
        if not all(map(math.isfinite, row)):
            raise ModelError(f"{source}: line {number}: value not finite")
        rows.append(row)
    if len(rows) < 2:
        raise ModelError(f"{source}: {len(rows)} data rows")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ModelError(f"{source}: scale goes backwards")
    return data


def read(path):
    try:
        with open(path, encoding="ascii") as stream:
            return stream.read()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file")
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not a text file")
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}")
