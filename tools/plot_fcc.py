#!/usr/bin/env python3
# ==============================================================================
# plot_fcc.py           random BPSK density against the FCC mask
# ==============================================================================

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fccmask    # noqa: E402
import pulsemeas  # noqa: E402

RATES     = (15.6e6, 62.4e6)        # Hz, mean pulse rates shown
SHOWN     = 12e9                    # Hz
CORNERS   = ("tt", "ss_cold", "ff_hot")
RUN       = "build/signoff/pulsegen/spec/pulse/{}/pulse.dat"
FLOOR_DBM = -140


def pulses(record_path):
    span = round(pulsemeas.SPAN / pulsemeas.STEP)
    return [pulse[:span] for pulse in pulsemeas.judged_pulses(pulsemeas.read_record(record_path))]


def mask_steps():
    edges = np.array([0.0, *fccmask.MASK_EDGES, SHOWN])
    levels = np.array(fccmask.MASK_LEVELS)
    return edges / 1e9, np.append(levels, levels[-1])


def draw(axis, corner, record_path):
    positive, negative = pulses(record_path)
    spectrum = fccmask.Spectrum(positive, negative, pulsemeas.STEP)
    limit = spectrum.highest_rate()
    shown = spectrum.lower < SHOWN
    centre = (spectrum.lower[shown] + fccmask.SEGMENT / 2) / 1e9

    # density of each rate, lines in the GPS bands marked
    for rate in RATES:
        power = spectrum.segments(rate)[shown]
        line, = axis.plot(centre, np.maximum(fccmask.dbm(power), FLOOR_DBM), linewidth=0.6,
                          label=f"{rate / 1e6:g} Mpulse/s")
        frequency, watts = spectrum.lines(rate)
        gps = fccmask.in_gps_band(np.round(frequency))
        axis.plot(frequency[gps] / 1e9, np.maximum(fccmask.dbm(watts[gps]), FLOOR_DBM), "x",
                  markersize=3, color=line.get_color())

    # mask and GPS line level
    edges, levels = mask_steps()
    axis.step(edges, levels, where="post", color="black", linewidth=1, label="mask (dBm/MHz)")
    for low, high in fccmask.GPS_BANDS:
        axis.hlines(fccmask.GPS_LEVEL, low / 1e9, high / 1e9, color="red", linewidth=2)
    axis.plot([], [], color="red", linewidth=2, label="GPS line level (dBm)")

    bound = "GPS line" if limit.gps else "segment"
    axis.set_title(f"{corner}: fcc_rate_mhz {limit.rate / 1e6:.2f}, "
                   f"bound by the {bound} at {limit.bound / 1e6:.1f} MHz", fontsize=9)
    axis.set_xlim(0, SHOWN / 1e9)
    axis.set_ylim(FLOOR_DBM, -30)
    axis.set_ylabel("dBm in 1 MHz")
    axis.grid(alpha=0.3)


def main(image_path, label, cases):
    figure, axes = plt.subplots(len(cases), 1, figsize=(8, 2.4 * len(cases) + 0.6), dpi=90,
                                sharex=True, squeeze=False)
    for axis, (corner, record_path) in zip(axes[:, 0], cases):
        draw(axis, corner, record_path)
    axes[0, 0].legend(loc="upper right", fontsize=7)
    axes[-1, 0].set_xlabel("frequency (GHz)")
    figure.suptitle(label, fontsize=10)
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_fcc.py IMAGE LABEL [CORNER=RECORD...]")
    if len(sys.argv) > 3:
        pairs = [argument.split("=", 1) for argument in sys.argv[3:]]
        if any(len(pair) != 2 for pair in pairs):
            sys.exit("plot_fcc: each record is given as CORNER=RECORD")
    else:
        pairs = [(corner, os.path.join(ROOT, RUN.format(corner))) for corner in CORNERS]
    try:
        main(sys.argv[1], sys.argv[2], pairs)
    except (pulsemeas.MeasureError, fccmask.MaskError) as error:
        sys.exit(f"plot_fcc: {error}")
