#!/usr/bin/env python3
# ==============================================================================
# pulse_post.py       figures of the pulse bench record
# ==============================================================================

import os
import sys

import pulsemeas


def fail(reason):
    print(f"pulse_post: {reason}", file=sys.stderr)
    return 1


def main(argv):
    if len(argv) > 2:
        return fail("usage: pulse_post.py [FILE]")
    if len(argv) == 2:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            return fail("no file named and SIGNOFF_DIR is not set")
        path = os.path.join(folder, "pulse.dat")

    try:
        record = pulsemeas.read_record(path)
        figures, notes, problems = pulsemeas.measure(record)
    except pulsemeas.MeasureError as error:
        return fail(error)

    for note in notes:
        print(f"pulse_post: {note}", file=sys.stderr)
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    for problem in problems:
        print(f"pulse_post: not computed, {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
