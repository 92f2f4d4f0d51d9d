# portside-pulse

portside-pulse is an inductorless impulse-radio UWB pulse generator on SKY130,
built as transistor-level IP for the transmitter of a low-rate 802.15.4a
ranging radio. Each rising clk edge gives one BPSK pulse centred near 4 GHz in
the 3.1 to 4.9 GHz band, into a 100 ohm differential antenna load.

The pulse is synthesised by pulse combination. A voltage-controlled delay line
makes seven edges spaced by one stage delay (119 ps). Two-transistor A·B̄ and
Ā+B combiners turn adjacent taps into six short pulses, which switch the tails
of six cross-connected differential pairs. The tail currents set the lobe
weights (0.2, 0.6, 1, 1, 0.6, 0.2 of 9 mA), and the data bit chooses which
side of every pair conducts, so the -1 pulse is the mirror of the +1 pulse.
With the taper, the nominal chip keeps random BPSK under the FCC indoor mask
beyond 15.6 Mpulse/s, the mean rate of the standard's mandatory mode, at every
corner. With mismatch, the worst of the 90 samples in the sign-off run named
in section 2 holds only 16.0 Mpulse/s (ss_cold), and some chips at the slow
corner exceed the mask at 15.6 Mpulse/s without a filter.
In production test mode the line closes into a ring whose period the test
logic counts against a tester clock.

## 1. Block diagram

Stage 0 inverts clk, so every rising clk edge launches a falling edge down the
line, and each combiner forms its pulse between the falls of two adjacent
taps. With sel high, stage 0 takes e6 in place of clk and the 13 matched
half-stages of stage 0 and dc1 to dc6 ring with a period of 13 stage delays.
hold keeps both pair gates low, so no output current flows in test mode.

```
 clk ──►┌─────────┐ e0  ┌─────┐ e1        e5 ┌─────┐ e6 ──► tap ──►┌─────┐ e7
        │ stage 0 ├──┬─►│ dc1 ├──┬─ ··· ──┬─►│ dc6 ├──┬─►          │ dc7 ├──┬──► ring_tap
 sel ──►└─────────┘  │  └─────┘  │        │  └─────┘  │            └─────┘  │
        ▲ e6 (ring)  │ tap       │ tap    │ tap       │ tap                 │ tap
        └────────────┼───────────┼────────┼───────────┘                     │
                     t0          t1       t5          t6                    t7
                 comb0(t0,t1) comb1(t1,t2) ... comb5(t5,t6)   comb6(t6,t7) dummy
                     │ p0         │ p1        │ p5
 iref ─► weight_bias ─► vbias ─► lobe0 ... lobe5 (tail switch, mirror, data-steered pair)
 data, hold ─► data_driver ─► dp, dn ─► pair gates, odd lobes cross-connected
                     outp, outn ◄── out_load (2 x 150 ohm poly to vdd), 100 ohm antenna

 test_en, clk ─► sequencer ─► sel, hold         (rtl/sequencer.sv)
 ring_tap, tck ─► ringcount ─► count[15:0], valid, saturated   (rtl/ringcount.sv)
```

The sequencer, clocked by the falling clk edge, raises hold and then sel on
entering test mode, and drops sel and then hold on leaving it, so no edge left
in the line reaches the output. ringcount samples tck in the four phases of a
divide-by-four Johnson counter, so one count is one ring period, and
τ = T_window / (13 · count). The datasheet gives the pins,
the operating conditions, the characteristics at each corner and the test
mode.

## 2. Results

The table gives every figure at its worst corner over tt (1.80 V, 27 °C),
ss_cold (1.62 V, -40 °C) and ff_hot (1.98 V, 85 °C), each with the delay
control that `make vctrl` found there. The figures were printed by
`signoff run signoff/pulsegen.toml` in the run of .ci/run on a clean clone of
commit ace8bf7 on 2026-12-23. Pulse, energy, ring and exit figures are from
the whole circuit with the core extracted from its drawn layout (combiners,
lobe cells and load resistors) and the delay line, bias and data driver as
schematics with estimated wire loads. The datasheet gives every row at every
corner. Open rows and their reasons are in signoff/pending.

| Figure | Worst value | Limit | Row | Source |
|---|---|---|---|---|
| Lobes, alternating and inverting with data | 6 at every corner and in all 90 mismatch samples | exactly 6 | function_tt, function, met | extracted core |
| Differential output vpp_diff | 0.639 V (ff_hot) | at least 0.4 V | vpp, met | extracted core |
| Differential output, stretch | 0.639 V (ff_hot) | at least 0.6 V | vpp_stretch, met | extracted core |
| Spectral peak fpeak_ghz | 3.994 to 3.995 GHz | 3.7 to 4.3 GHz | fpeak, met | extracted core |
| Bandwidth at -10 dB bw10_mhz | 2918 MHz (ff_hot) | at least 500 MHz | bw10, met | extracted core |
| Energy within 3.1 to 4.9 GHz inband_pct | 79.6 % (ff_hot) | at least 70 % | inband, met | extracted core |
| Sum of +1 and -1 pulses sum_pct, 30 mismatch samples a corner | 2.27 % (ff_hot, sample 24) | at most 10 % (bpsk_sum) and 3 % (sum_margin) | bpsk_sum, sum_margin, met | extracted core |
| Energy per pulse at 10 Mpulse/s pulse_pj | 28.5 pJ (tt) | at most 40 pJ (energy) and 30 pJ (energy_margin) | energy, energy_margin, met | extracted core |
| Highest random-BPSK rate under the FCC indoor mask fcc_rate_mhz | 129.8 Mpulse/s nominal (tt), 16.0 Mpulse/s over 90 samples (ss_cold, sample 27); some chips at the slow corner exceed the mask at 15.6 Mpulse/s without a filter | at least 15.6 Mpulse/s | fcc_mask, fcc_mask_mismatch, met | extracted core |
| Capacitance of each output node, pad included | 658 fF (ss_cold) | at most 600 fF | output_cap, open | model's run of the extracted core |
| Ring count against pulse-mode delay delay_error_pct | 0.60 % (ff_hot) | at most 5 % | ring_delay, met | extracted core |
| Spectral peak of the model against the transistors | 0.43 % (ss_cold) | at most 3 % | model_fpeak, met | model |
| Highest random-BPSK rate under -41.3 dBm/MHz | 400 MHz (tt) | reported | printed by the model bench | model |
| Logic bench failures, unknown outputs after reset | 0 of 645 checks, 0 in 104 steps | 0 | logic_bench, logic_reset, met | Icarus |
| Stock flow at ring_clk 1.5 ns with a 5 % derate | setup 0.072 ns (slow), hold 0.173 ns (fast), 0 route violations | at least 0 ns, no violation | flow_*, met | OpenROAD |
| Lobes after leaving test mode before the next rising clk edge | 0 with clk high and with clk low | none | test_mode_exit_clk_high, _low, met | extracted core |

dp and dn cross at the middle of the lobe row, so each data edge couples
equally into outp and outn and the sum stays small (design notes, section
37). The drawn core on its own is judged by `signoff run signoff/core.toml`,
which passes with zero DRC errors, an LVS match and a swing of 0.615 to
0.682 V on the extracted core over the three corners. The pulses and spectra
at the three corners are plotted in doc/pulse.png (make pulse), the density of
random BPSK against the FCC mask in doc/fcc_mask.png (make fcc-plot), and
the drawn core in doc/core_layout.png (make layout-png).

## 3. Commands

The Makefile builds and checks everything from source. `make pulse` and
`make test` install the Python packages of requirements.txt first.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells, compiles the test logic for Icarus and draws the core in Magic |
| `make pulse` | Runs the pulse bench at tt, ss_cold and ff_hot and plots the pulses and their spectra to doc/pulse.png |
| `make test` | Runs the unit tests, the logic smoke bench and `signoff run` on every configuration in signoff/ |
| `make model` | Runs the model against the transistors at one corner (MODEL_CORNER, tt by default) |
| `make logic-bench` | Runs the self-checking logic bench and the reset test in Icarus |
| `make flow` | Places and routes the test logic with the stock OpenROAD flow and prints its slack at the slow and fast corners |
| `make vctrl` | Searches vctrl at each locked corner for a spectral peak at 3993.6 MHz and writes benches/vctrl.inc |
| `make curves RUN=...` | Runs the delay cell and ringtest benches over vctrl and plots doc/tau_vctrl.png and doc/ring_count.png, naming the run |
| `make cost` | Prints the runs, time points and ngspice analysis time of every bench of the last `signoff run` of each configuration |
| `make crossings` | Trims vctrl and runs each block's bench once at the crossing corners of crossings/crossings.toml |
| `make layout-png` | Draws doc/core_layout.png from the built layout |
| `make fcc-plot RUN=...` | Plots the density of random BPSK at 15.6 and 62.4 Mpulse/s against the FCC indoor mask to doc/fcc_mask.png from the last sign-off run's pulse records |
| `make datasheet RUN=...` | Writes the datasheet's tables of characteristics from the last `signoff run signoff/pulsegen.toml`, naming that run |

## 4. Tools

The project needs ngspice 45, xschem with the SKY130 kit at `$PDK_ROOT`,
Magic for the drawn core, Icarus Verilog 13, OpenROAD, Yosys and KLayout with
the OpenROAD flow scripts at `$FLOW_HOME` for the test logic, Python 3 with the
packages in requirements.txt, and `signoff`, the sign-off command of this
machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands in signoff/pending,
which lists the rows not yet met and the parts not yet built.

## 5. Layout of the sources

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| cells/ | Leaf cells, one xschem schematic each |
| netlist/ | vcdl.spice, core.spice and pulsegen.spice, the levels above the cells |
| layout/ | core.tcl and parts.tcl, which draw the core in Magic with the PDK's device generators |
| benches/ | ngspice benches, the pulse and energy measurements and the trim setting |
| rtl/ | The test logic: sequencer.sv, ringcount.sv and test_logic.sv |
| model/ | The behavioural model of the pulse, its block decks and its command bench |
| flow/ | Settings, constraints and script of the stock OpenROAD flow for the test logic |
| tests/ | Unit tests, the logic benches, test inputs and the planted faults |
| tools/ | The trim search, the crossing runs, the datasheet tables and the plot scripts |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| crossings/ | The configuration of the crossing corners, which CI does not run |
| doc/ | Datasheet, design review, design notes, crossings and plots |
