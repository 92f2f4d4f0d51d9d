#!/usr/bin/env python3
# ==============================================================================
# energy_post.py      last pulse of the energy bench record
# ==============================================================================

import sys

import numpy as np

import pulsemeas

PULSES = 5


def fail(reason):
    print(f"energy_post: {reason}", file=sys.stderr)
    return 1


# ------------------------------------------------------------------------------
# Last pulse
# ------------------------------------------------------------------------------

def measure_last(record):
    """Return the figures of the last pulse, a +1 pulse after four others."""
    edges = pulsemeas.rising_edges(record.time, record.clk)
    if edges.size != PULSES:
        raise pulsemeas.MeasureError(f"{edges.size} rising clk edges, expected {PULSES}")

    # The window stops at the end of the record, so the run must hold at
    # least one window after the last edge.
    diff = record.outp - record.outn
    pulse = pulsemeas.window(record.time, diff, edges[-1])

    # A -1 pulse here means the outputs or the data are swapped, and its
    # figures would pass for the +1 pulse's, so they are refused.
    signs = pulsemeas.lobe_signs(pulse, pulsemeas.LOBE_LEVEL * pulsemeas.peak(pulse))
    if not signs or signs[0] < 0:
        raise pulsemeas.MeasureError("first lobe of the last pulse is not positive")

    fpeak, _, _ = pulsemeas.spectral_figures(pulse[:round(pulsemeas.SPAN / pulsemeas.STEP)])
    return {"vpp_diff": float(np.ptp(pulse)), "fpeak_ghz": fpeak / 1e9}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    try:
        figures = measure_last(pulsemeas.read_record(pulsemeas.record_path(argv, "energy.dat")))
    except pulsemeas.MeasureError as error:
        return fail(error)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
