#!/usr/bin/env python3
# ==============================================================================
# pulse_post.py       figures of the pulse bench record
# ==============================================================================

import sys

import pulsemeas


def fail(reason):
    print(f"pulse_post: {reason}", file=sys.stderr)
    return 1


def main(argv):
    try:
        record = pulsemeas.read_record(pulsemeas.record_path(argv, "pulse.dat"))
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
