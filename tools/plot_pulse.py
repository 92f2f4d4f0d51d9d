#!/usr/bin/env python3
# ==============================================================================
# plot_pulse.py         pulse and spectrum plot for the datasheet
# ==============================================================================
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pulsemeas  # noqa: E402


def main(record_path, image_path, label):
    record = pulsemeas.read_record(record_path)
    edges = pulsemeas.rising_edges(record.time, record.clk)
    if edges.size < 4:
        sys.exit("plot_pulse: fewer than four rising clk edges")
    difference = record.outp - record.outn
    positive = pulsemeas.window(record.time, difference, edges[2])
    negative = pulsemeas.window(record.time, difference, edges[3])
    span = round(pulsemeas.SPAN / pulsemeas.STEP)
    frequency, density = pulsemeas.energy_density(positive[:span])
    time_ns = np.arange(span) * pulsemeas.STEP * 1e9
    shown = frequency <= 10e9

    figure, (pulse_axis, spectrum_axis) = plt.subplots(1, 2, figsize=(9, 3.2), dpi=90)
    pulse_axis.plot(time_ns, positive[:span], label="+1")
    pulse_axis.plot(time_ns, negative[:span], label="-1")
    pulse_axis.set_xlabel("time after clk edge (ns)")
    pulse_axis.set_ylabel("outp - outn (V)")
    pulse_axis.legend(loc="upper right")
    pulse_axis.grid(alpha=0.3)

    spectrum_axis.plot(frequency[shown] / 1e9, 10 * np.log10(density[shown] / density.max() + 1e-12))
    spectrum_axis.axvspan(3.1, 4.9, alpha=0.15)
    spectrum_axis.set_ylim(-40, 2)
    spectrum_axis.set_xlabel("frequency (GHz)")
    spectrum_axis.set_ylabel("energy density (dB)")
    spectrum_axis.grid(alpha=0.3)

    figure.suptitle(label, fontsize=10)
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_pulse.py RECORD IMAGE LABEL")
    main(*sys.argv[1:])
