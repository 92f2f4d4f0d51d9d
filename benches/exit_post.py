#!/usr/bin/env python3
# ==============================================================================
# exit_post.py        stray lobes of the test mode exit bench
# ==============================================================================

import sys

import numpy as np

import pulsemeas

COLUMNS = ("time", "v(clk)", "v(test_en_in)", "v(sel)", "v(hold)", "v(outp)", "v(outn)")
CASES   = ("clk_high", "clk_low")


def fail(reason):
    print(f"exit_post: {reason}", file=sys.stderr)
    return 1


def falling_edges(time, signal):
    return pulsemeas.rising_edges(time, -signal)


def first_after(edges, start, what):
    later = edges[edges > start]
    if not later.size:
        raise pulsemeas.MeasureError(f"no {what} after {start * 1e9:.3f} ns")
    return later[0]


# ------------------------------------------------------------------------------
# Exit cases
# ------------------------------------------------------------------------------

def measure(table):
    time, clk, test_en, sel, hold, outp, outn = table.T
    diff = outp - outn
    clk_rises = pulsemeas.rising_edges(time, clk)
    test_en_falls = falling_edges(time, test_en)
    sel_falls = falling_edges(time, sel)
    hold_falls = falling_edges(time, hold)
    if test_en_falls.size != len(CASES):
        raise pulsemeas.MeasureError(f"{test_en_falls.size} falling test_en edges, "
                                     f"expected {len(CASES)}")

    # reference pulse, the first after reset
    reference = pulsemeas.window(time, diff, clk_rises[0], pulsemeas.SPAN)
    reference_peak = pulsemeas.peak(reference)
    level = pulsemeas.LOBE_LEVEL * reference_peak
    figures = {"reference_lobes": len(pulsemeas.lobe_signs(reference, level))}

    middle = (clk.min() + clk.max()) / 2
    for case, start in zip(CASES, test_en_falls):
        # The case is named by the clk level when test_en falls, so a bench
        # whose timing drifted would test the other case under this name.
        clk_high = np.interp(start, time, clk) > middle
        if clk_high != (case == "clk_high"):
            raise pulsemeas.MeasureError(f"test_en falls at {start * 1e9:.3f} ns with clk "
                                         f"{'high' if clk_high else 'low'}, case {case}")

        # sequencer order, then the window up to the next rising clk edge
        sel_fall = first_after(sel_falls, start, "falling sel edge")
        hold_fall = first_after(hold_falls, start, "falling hold edge")
        if hold_fall < sel_fall:
            raise pulsemeas.MeasureError(f"{case}: hold falls before sel")
        stop = first_after(clk_rises, hold_fall, "rising clk edge")

        stray = pulsemeas.window(time, diff, start, stop - start)
        figures[f"stray_lobes_{case}"] = len(pulsemeas.lobe_signs(stray, level))
        figures[f"stray_peak_pct_{case}"] = 100 * np.max(np.abs(stray)) / reference_peak

        # the first pulse after the exit
        after = pulsemeas.window(time, diff, stop, pulsemeas.SPAN)
        signs = pulsemeas.lobe_signs(after, level)
        alternating = all(first != second for first, second in zip(signs, signs[1:]))
        good = signs and signs[0] > 0 and alternating
        figures[f"lobes_after_{case}"] = len(signs) if good else 0
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    try:
        path = pulsemeas.record_path(argv, "exit.dat")
        table = pulsemeas.parse_table(pulsemeas.read_text(path).splitlines(), COLUMNS, path)
        figures = measure(table)
    except pulsemeas.MeasureError as error:
        return fail(error)

    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
