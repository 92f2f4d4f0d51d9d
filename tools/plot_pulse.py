#!/usr/bin/env python3
# ==============================================================================
# plot_pulse.py         pulse and spectrum at the corners, datasheet plot
# ==============================================================================

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pulsemeas  # noqa: E402

SHOWN_GHZ = 10


def plus_pulse(record_path):
    positive, _ = pulsemeas.judged_pulses(pulsemeas.read_record(record_path))
    return positive[:round(pulsemeas.SPAN / pulsemeas.STEP)]


def main(image_path, label, cases):
    figure, (pulse_axis, spectrum_axis) = plt.subplots(1, 2, figsize=(9, 3.2), dpi=90)
    for corner, record_path in cases:
        pulse = plus_pulse(record_path)
        frequency, density = pulsemeas.energy_density(pulse)
        shown = frequency <= SHOWN_GHZ * 1e9
        time_ns = np.arange(pulse.size) * pulsemeas.STEP * 1e9
        pulse_axis.plot(time_ns, pulse, label=corner, linewidth=1)
        spectrum_axis.plot(frequency[shown] / 1e9,
                           10 * np.log10(density[shown] / density.max() + 1e-12),
                           label=corner, linewidth=1)

    pulse_axis.set_xlabel("time after clk edge (ns)")
    pulse_axis.set_ylabel("outp - outn, +1 pulse (V)")
    pulse_axis.legend(loc="upper right", fontsize=8)
    pulse_axis.grid(alpha=0.3)

    spectrum_axis.axvspan(3.1, 4.9, alpha=0.15)
    spectrum_axis.set_ylim(-40, 2)
    spectrum_axis.set_xlabel("frequency (GHz)")
    spectrum_axis.set_ylabel("energy density (dB)")
    spectrum_axis.grid(alpha=0.3)

    figure.suptitle(label, fontsize=10)
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: plot_pulse.py IMAGE LABEL CORNER=RECORD...")
    pairs = [argument.split("=", 1) for argument in sys.argv[3:]]
    if any(len(pair) != 2 for pair in pairs):
        sys.exit("plot_pulse: each record is given as CORNER=RECORD")
    try:
        main(sys.argv[1], sys.argv[2], pairs)
    except pulsemeas.MeasureError as error:
        sys.exit(f"plot_pulse: {error}")
