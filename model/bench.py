# ==============================================================================
# bench.py             model against transistors at one corner
# ==============================================================================

import dataclasses
import resource
import sys

import numpy as np

from . import bennett, blocks, records, simulate
from .pulse import jittered_spectrum, pulse
from .records import ModelError
from .simulate import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import fccmask    # noqa: E402
import pulsemeas  # noqa: E402

BENCHES = ROOT / "benches"
DECKS = ROOT / "model" / "decks"

SEEDS = (1, 2, 3, 4, 5)     # mismatch samples of the combiner and lobe cells
LEAD = 0.2e-9               # s, from the window's start to the rise of p0
TOP = 20e9                  # Hz, highest frequency of the density
RATE = 10e6                 # Hz, nominal pulse rate
GRID = bennett.BIN * np.arange(1, round(TOP / bennett.BIN) + 1)


# ------------------------------------------------------------------------------
# One chip: lobe timing and currents
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Chip:
    timing: blocks.Timing
    plus: list              # lobe currents with data 1
    minus: list             # lobe currents with data 0

    # The -1 pulse takes the lobe currents measured with data 0 on the same
    # timing, since the data bit reaches neither the line nor the combiners.
    @property
    def positive(self):
        return blocks.lobes(self.timing, self.plus)

    @property
    def negative(self):
        return blocks.lobes(self.timing, self.minus)


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

class Runs:
    def __init__(self, corner):
        self.corner = corner
        self.folder = corner.folder / "model"
        self.cpu = {}

    def run(self, name, deck, header=None, extra=()):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        text = simulate.assemble(deck, header or self.corner.header, self.corner.netlist, folder, extra)
        done = simulate.ngspice(name, text, folder)
        self.cpu[name] = done.cpu
        return done

    def combiner(self, name, header=None):
        done = self.run(name, BENCHES / "combiner.sp", header, blocks.combiner_measures())
        return blocks.timing(records.figures(done.log, blocks.combiner_names(), name))

    def lobes(self, name, timing, header=None):
        settings = blocks.lobe_settings(timing)
        done = self.run(name, DECKS / "lobe_current.sp", header,
                        [f".param {key}={value:.6g}" for key, value in settings.items()])
        path = done.folder / "lobe_current.dat"
        data = records.table(records.read(path), blocks.LOBE_COLUMNS, str(path))
        plus, minus = (blocks.lobe_currents(data, settings[train], timing) for train in ("train1", "train2"))
        blocks.check_signs(plus, 1)
        blocks.check_signs(minus, -1)
        return plus, minus

    def chip(self, suffix="", header=None):
        timing = self.combiner(f"combiner{suffix}", header)
        return Chip(timing, *self.lobes(f"lobe_current{suffix}", timing, header))

    def output_node(self):
        done = self.run("output_pole", DECKS / "output_pole.sp")
        path = done.folder / "output_pole.dat"
        return blocks.output_node(records.table(records.read(path), blocks.POLE_COLUMNS, str(path)))

    def jitter(self):
        done = self.run("delay_noise", DECKS / "delay_noise.sp")
        return blocks.half_stage_jitter(records.figures(done.log, blocks.NOISE_NAMES, "delay_noise"))

    def transistor_pulse(self):
        done = self.run("pulse", BENCHES / "pulse.sp")
        try:
            figures, _, problems = pulsemeas.measure(pulsemeas.read_record(done.folder / "pulse.dat"))
        except pulsemeas.MeasureError as error:
            raise ModelError(f"pulse: {error}")
        for name in ("fpeak_ghz", "vpp_diff"):
            if name not in figures:
                raise ModelError(f"pulse: no {name}: {'; '.join(problems)}")
        return figures

    def seconds(self, part):
        return sum(cpu for name, cpu in self.cpu.items() if part(name))


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

def waveform(lobes, node):
    """The model pulse on the pulse bench's grid and window."""
    time = pulsemeas.STEP * np.arange(round(pulsemeas.SPAN / pulsemeas.STEP)) - LEAD
    return pulse(lobes, node, time)


def spectral_figures(lobes, node):
    try:
        return pulsemeas.spectral_figures(waveform(lobes, node))
    except pulsemeas.MeasureError as error:
        raise ModelError(f"model pulse: {error}")


def bpsk(chip, node, sigma):
    def moments(lobes):
        return lambda frequency: jittered_spectrum(lobes, node, sigma, frequency)
    return bennett.Pulses(moments(chip.positive), moments(chip.negative), node.load)


def highest_rate(chips, node, sigma):
    """(rate, index) of the chip with the lowest rate that keeps its
    density under the limit."""
    rates = [bennett.max_rate(bpsk(chip, node, sigma), GRID) for chip in chips]
    worst = int(np.argmin(rates))
    return rates[worst], worst


def mask_limit(chip, node):
    """Highest random-BPSK rate under the FCC mask from the chip's +1 and -1
    pulses, on the pulse bench's grid and span."""
    try:
        return fccmask.highest_rate(waveform(chip.positive, node), waveform(chip.negative, node),
                                    pulsemeas.STEP)
    except fccmask.MaskError as error:
        raise ModelError(f"model pulse: {error}")


def mask_figures(chips, node):
    """FCC mask limit of the first chip, and the lowest rate over all."""
    limits = [mask_limit(chip, node) for chip in chips]
    return limits[0], min(limit.rate for limit in limits)


def density_at(chip, node, sigma, rate):
    return bennett.peak_dbm(bpsk(chip, node, sigma), rate, GRID)


def source(netlist):
    """How the core is simulated, from the title of its netlist."""
    for line in records.read(netlist).splitlines():
        words = line.lower().replace(",", " ").split()
        if words[:2] == ["*", "core"]:
            return "extracted" if "extracted" in words else "schematic"
    raise ModelError(f"{netlist}: no title line of the core")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = simulate.Corner.from_environment()
    core = source(corner.netlist)
    runs = Runs(corner)

    # blocks at the corner
    nominal = runs.chip()
    node = runs.output_node()
    sigma = runs.jitter()

    # mismatch samples
    samples = [runs.chip(f"_seed{seed}", corner.mismatch_header(seed)) for seed in SEEDS]
    sigma_start, sigma_width = blocks.mismatch([sample.timing for sample in samples])

    # model
    positive = nominal.positive
    fpeak, bw10, inband = spectral_figures(positive, node)
    sample_peaks = [spectral_figures(sample.positive, node)[0] for sample in samples]
    chips = [nominal, *samples]
    rate, worst = highest_rate(chips, node, sigma)
    mask, mask_worst = mask_figures(chips, node)

    # transistors
    transistor = runs.transistor_pulse()
    fpeak_tran = transistor["fpeak_ghz"] * 1e9

    density = density_at(chips[worst], node, sigma, RATE)
    cpu_python = sum(resource.getrusage(resource.RUSAGE_SELF)[:2])
    weight_one = [abs(lobe.peak) for lobe in nominal.plus[2:4]]
    figures = {
        "fpeak_ghz":            fpeak / 1e9,
        "fpeak_tran_ghz":       fpeak_tran / 1e9,
        "fpeak_error_pct":      100 * abs(fpeak - fpeak_tran) / fpeak_tran,
        "bw10_mhz":             bw10 / 1e6,
        "inband_pct":           inband,
        "vpp_model_v":          float(np.ptp(waveform(positive, node))),
        "vpp_tran_v":           transistor["vpp_diff"],
        "fpeak_sample_min_ghz": min(sample_peaks) / 1e9,
        "fpeak_sample_max_ghz": max(sample_peaks) / 1e9,
        "max_rate_mhz":         rate / 1e6,
        "psd_10mhz_dbm":        density,
        "fcc_rate_mhz":         mask.rate / 1e6,
        "fcc_bound_mhz":        mask.bound / 1e6,
        "fcc_bound_gps":        int(mask.gps),
        "fcc_rate_worst_mhz":   mask_worst / 1e6,
        "tau_ps":               nominal.timing.tau * 1e12,
        "width_ps":             np.mean(nominal.timing.widths) * 1e12,
        "lobe_width_ps":        np.mean([lobe.width for lobe in positive]) * 1e12,
        "ipeak_ma":             np.mean(weight_one) * 1e3,
        "lobe_rise_ps":         np.mean([lobe.rise_ramp for lobe in positive]) * 1e12,
        "lobe_fall_ps":         np.mean([lobe.fall_ramp for lobe in positive]) * 1e12,
        "r_drain_ohm":          node.drain_resistance,
        "c_out_ff":             node.capacitance * 1e15,
        "sigma_start_ps":       sigma_start * 1e12,
        "sigma_width_ps":       sigma_width * 1e12,
        "jitter_ps":            np.sqrt(2) * sigma * 1e12,
        "cpu_blocks_s":         runs.seconds(lambda name: name != "pulse" and "seed" not in name),
        "cpu_mismatch_s":       runs.seconds(lambda name: "seed" in name),
        "cpu_python_s":         cpu_python,
        "cpu_model_s":          runs.seconds(lambda name: name != "pulse") + cpu_python,
        "cpu_pulse_s":          runs.cpu["pulse"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    print(f"note: from the model, with block runs at {corner.name} and the core {core}: fpeak_ghz, bw10_mhz, "
          f"inband_pct, vpp_model_v, fpeak_sample_min_ghz, fpeak_sample_max_ghz, max_rate_mhz, psd_10mhz_dbm, "
          f"fcc_rate_mhz, fcc_bound_mhz, fcc_bound_gps, fcc_rate_worst_mhz")
    print(f"note: from the transistors, pulse bench with the core {core}: fpeak_tran_ghz, vpp_tran_v")
    print("note: lobe currents are taken from the lobe cells' schematics, since the extracted core is flat")
    print("note: jitter_ps is a sigma for each delay cell estimated from .noise at the trip point, "
          "since ngspice has no periodic noise analysis")
    print(f"note: mismatch from {len(SEEDS)} samples of the combiner and lobe cells, seeds "
          f"{', '.join(map(str, SEEDS))}; max_rate_mhz is the lowest over the nominal chip and the samples, "
          f"and psd_10mhz_dbm the peak density of that chip at 10 Mpulse/s")
    print("note: fcc_rate_mhz is the highest random-BPSK rate under the FCC indoor mask, its GPS-band lines "
          "included, from the nominal chip's +1 and -1 pulses without jitter, fcc_bound_mhz the segment or "
          "line that binds it, and fcc_rate_worst_mhz the lowest over the nominal chip and the samples")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
