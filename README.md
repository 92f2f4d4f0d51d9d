# portside-pulse

portside-pulse is an inductorless impulse-radio UWB pulse generator on SKY130,
built as transistor-level IP for the transmitter of a low-rate 802.15.4a
ranging radio. Each rising clk edge gives one BPSK pulse centred near 4 GHz in
the 3.1 to 4.9 GHz band, into a 100 ohm differential antenna load.

The pulse is synthesised by pulse combination. A voltage-controlled delay line
makes seven edges spaced by one stage delay (119 ps). Two-transistor A·B̄ and
Ā+B combiners turn adjacent taps into six short pulses, which switch the tails
of six cross-connected differential pairs. The tail currents set the lobe
weights (0.5, 0.85, 1, 1, 0.85, 0.5 of 8 mA), and the data bit chooses which
side of every pair conducts, so the -1 pulse is the mirror of the +1 pulse.
In production test mode the line closes into a ring whose period the test
logic counts against a tester clock.

## 1. Block diagram

```
 clk ──►┌─────────┐ e0  ┌─────┐ e1        e5 ┌─────┐ e6  ┌─────┐ e7
        │ stage 0 ├──┬─►│ dc1 ├──┬─ ··· ──┬─►│ dc6 ├──┬─►│ dc7 ├──┬──► ring_tap ──► ringcount
 test_en└─────────┘  │  └─────┘  │        │  └─────┘  │  └─────┘  │     (test logic)
        ▲ inverted e6│ tap       │ tap    │ tap       │ tap       │ tap
        └────────────┼───────────┼────────┼───────────┘           │
                     t0          t1       t5          t6          t7
                 comb0(t0,t1) comb1(t1,t2) ... comb5(t5,t6)   comb6(t6,t7) dummy
                     │ p0         │ p1        │ p5
 iref ─► weight_bias ─► vbias ─► lobe0 ... lobe5 (tail switch, mirror, data-steered pair)
 data ─► data_driver ─► dp, dn ─► pair gates, odd lobes cross-connected
                     outp, outn ◄── out_load (2 x 150 ohm poly to vdd), 100 ohm antenna
```

## 2. Results

The table gives the figures of the pulse generator at the typical corner
(tt, 1.80 V, 27 °C) from the schematic, with estimated wire loads, as printed
by the sign-off run `signoff run signoff/pulsegen.toml` named in the last
column. Figures at the other corners and the open rows are in
signoff/pending and in the run's spec/table.md.

RESULTS_TABLE

## 3. Commands

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells and compiles the test logic for Icarus |
| `make test` | Runs the unit tests, the logic smoke bench and `signoff run` on every configuration in signoff/ |
| `make pulse` | Runs the pulse bench at tt and plots the pulse and its spectrum to doc/pulse_tt.png |
| `make vctrl` | Searches vctrl for a 119 ps stage at each locked corner and writes benches/vctrl.inc |

## 4. Tools

The project needs ngspice 45, xschem with the SKY130 kit at `$PDK_ROOT`,
Icarus Verilog 13, Python 3 with the packages in requirements.txt, and
`signoff`, the sign-off command of this machine. `signoff run` ends with one
verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands in signoff/pending, which lists the rows not yet met and
the parts not yet built.

## 5. Layout of the sources

| Folder | Contents |
|---|---|
| cells/ | Leaf cells, one xschem schematic each |
| netlist/ | vcdl.spice, core.spice and pulsegen.spice, the levels above the cells |
| benches/ | ngspice benches, the pulse measurement and the trim setting |
| rtl/ | ringcount.sv, the production-test counter |
| tests/ | Unit tests of the measurement, the logic smoke bench and test inputs |
| tools/ | The trim search and the plot script |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design review, design notes and plots |
