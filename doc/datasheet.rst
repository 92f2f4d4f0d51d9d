==========================================
portside-pulse IR-UWB BPSK pulse generator
==========================================

1. Description
==============

portside-pulse is an inductorless impulse-radio UWB pulse generator on SKY130
for the transmitter of a low-rate 802.15.4a ranging radio. Each rising edge of
clk gives one BPSK pulse of six alternating lobes, centred near 4 GHz in the
3.1 to 4.9 GHz band, into a 100 ohm differential antenna load. The data bit
sets the polarity of the pulse, and the -1 pulse is the mirror of the +1
pulse. No inductor is used, and the output draws current only while a pulse is
formed.

The pulse is synthesised by pulse combination. A voltage-controlled delay line
makes seven falling edges spaced by one stage delay τ = 119 ps. Seven edge
combiners built from the two-transistor A·B̄ and Ā+B gates turn each pair of
adjacent taps into a pulse of width τ, and six of these pulses switch the
tails of six differential pairs. The tail currents set the lobe weights (0.2,
0.6, 1, 1, 0.6 and 0.2 of 9 mA), and the odd pairs are cross-connected, so
the lobes alternate in sign. The data driver steers every pair to one side, so
the data bit selects the polarity of the whole pulse.

The taper of the weights is set by the spectrum of random BPSK. The FCC indoor
mask allows -75.3 dBm/MHz from 0.96 to 1.61 GHz, 34 dB under its level in the
band, and that segment meets the lower skirt of the pulse spectrum. With the
weights 0.5, 0.85, 1 the mask held only up to 7.4 to 7.7 Mpulse/s of random
BPSK. The weights 0.2, 0.6, 1 narrow the envelope's spectrum away from that
segment, so on the nominal chip the mask holds beyond 15.6 Mpulse/s, the mean
rate of the HRP UWB mandatory mode, at every corner. With mismatch the worst
of the 90 samples in the sign-off run named in section 4 holds only 16.0
Mpulse/s (ss_cold), and some chips at the slow corner exceed the mask at 15.6
Mpulse/s without a filter. Every lobe cell is the weight-1 cell scaled by
whole fingers of its pair, mirror and tail switch, so the capacitance of
each tail node, which shapes the edges of its lobe, scales with the weight
as well.

In production test mode the delay line closes into a ring of 13 matched
half-stages, whose period is 13 τ, and the test logic counts the ring periods
in a window set by the tester clock tck. The stage delay follows as
τ = T_window / (13 · count).

The blocks are connected as follows.

.. code-block:: text

    clk ──►┌─────────┐ e0  ┌─────┐ e1        e5 ┌─────┐ e6 ─────────►┌─────┐ e7
           │ stage 0 ├──┬─►│ dc1 ├──┬─ ··· ──┬─►│ dc6 ├──┬─►         │ dc7 ├──┬──► ring_tap
    sel ──►└─────────┘  │  └─────┘  │        │  └─────┘  │           └─────┘  │
           ▲ e6 (ring)  │ tap       │ tap    │ tap       │ tap                │ tap
           └────────────┼───────────┼────────┼───────────┘                    │
                        t0          t1       t5          t6                   t7
                    comb0(t0,t1) comb1(t1,t2) ... comb5(t5,t6)   comb6(t6,t7) dummy
                        │ p0         │ p1        │ p5
    iref ─► weight_bias ─► vbias ─► lobe0 ... lobe5 (tail switch, mirror, steered pair)
    data, hold ─► data_driver ─► dp, dn ─► pair gates, odd lobes cross-connected
                        outp, outn ◄── out_load (2 x 150 ohm poly to vdd), 100 ohm antenna

    test_en, clk ─► sequencer ─► sel, hold
    ring_tap, tck ─► ringcount ─► count[15:0], valid, saturated

2. Pins
=======

The analog block has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - clk
     - input
     - One pulse for each rising edge, 10 Mpulse/s nominal
   * - data
     - input
     - 1 gives the +1 pulse and 0 the -1 pulse. Stable from 1 ns before to
       2 ns after the rising clk edge, and changed at the falling clk edge
   * - vctrl
     - input
     - Delay control, one setting for each corner (section 3), driven
       through at most 1 kohm, as in the benches that give section 4.
       Entering test mode draws charge from vctrl, so through a source of
       much higher impedance the ring period stays long over the window and
       the ring count fails ring_delay, although the pulse-mode delay is
       unchanged
   * - iref
     - input
     - Bias reference, 10 µA drawn from vdd
   * - sel
     - input
     - From the sequencer. 1 closes the delay line into a ring
   * - hold
     - input
     - From the sequencer. 1 holds both pair gates low
   * - outp, outn
     - output
     - Differential output into 100 ohm, each node loaded by 0.2 pF
   * - ring_tap
     - output
     - Ring signal for the test logic

The test logic (rtl/test_logic.sv) has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - The pulse clock, also the clock of the sequencer (falling edge)
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - test_en
     - input
     - 1 requests production test mode, asynchronous to every clock
   * - ring_clk
     - input
     - From ring_tap
   * - tck
     - input
     - Tester clock, which sets the counting window
   * - sel, hold
     - output
     - To the analog block
   * - count[15:0]
     - output
     - Ring periods in the last window, in the tck domain
   * - valid
     - output
     - 1 once count holds the result of the window
   * - saturated
     - output
     - 1 when the window held more than 65535 ring periods

3. Operating conditions
=======================

The block is specified over the following conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - °C
   * - Bias reference iref
     -
     - 10
     -
     - µA
   * - Pulse rate
     -
     - 10
     - 50
     - Mpulse/s
   * - Antenna load, differential
     -
     - 100
     -
     - ohm
   * - Pad capacitance, each output
     -
     - 0.2
     -
     - pF

The sign-off corners and the delay control for each are given in the next
table. The settings were found by ``make vctrl`` for a spectral peak of
3993.6 MHz on the extracted core, and are held in benches/vctrl.inc. No other
trim is applied.

After power-up, vbias charges its decoupling of about 290 pF from the 10 µA
reference. In a design-time run of the lobe cell bench at tt it took about
63 µs to settle within 0.5 mV from a cold start (design notes, section 39).
Pulses sent earlier are too small, so the first pulse is to be sent at least
that long after vdd and iref are applied.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - Passives
     - vctrl (V)
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - 0.8647
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - 1.1275
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low
     - 0.7903

4. Characteristics
==================

The characteristics are judged by ``signoff run signoff/pulsegen.toml`` at the
three corners of section 3, with 30 mismatch samples where matching matters.
The pulse, energy, ring and exit figures come from the whole circuit with the
core (combiners, lobe cells and load resistors) extracted from its drawn
layout, and the delay line, bias and data driver as schematics with
estimated wire loads. Block figures come from the block benches, which load
each block with its next stage. The Source column says which netlist or tool
made each figure.

.. include:: datasheet_figures.rst

Random BPSK from the pulse is judged against the FCC indoor UWB mask (US Code
of Federal Regulations, title 47, part 15, section 15.517) by fcc_rate_mhz.
This is the highest mean pulse rate whose one-sided density stays under the
mask in every 1 MHz from 0 to 20 GHz. Every spectral line in the GPS bands
(1164 to 1240 MHz and 1559 to 1610 MHz) is also held to -85.3 dBm on its own.
Below 0.96 GHz the mask is taken as -41.3 dBm/MHz. The figure is
computed with Bennett's formula from the +1 and -1 pulses over 3 ns from
their own clk edges, and the power into the 100 ohm load is taken as the
EIRP of a 0 dBi antenna. The rows fcc_mask and fcc_mask_mismatch ask at least
15.6 Mpulse/s, the mean rate of the HRP UWB mandatory mode (IEEE 802.15.4,
HRP UWB PHY). The nominal chip holds that rate at every corner, but with
mismatch the worst of the 90 samples holds only 16.0 Mpulse/s (ss_cold,
sample 27) in the run named above, so some chips at the slow corner exceed
the mask at 15.6 Mpulse/s without a filter. The nominal chip also holds 62.4
Mpulse/s, the standard's highest mean rate, at every corner, but with
mismatch only 43 of the 90 samples do in the run named above. The density at
15.6 and 62.4 Mpulse/s is plotted in section 7.

5. Production test mode
=======================

Test mode is entered by raising test_en. The sequencer synchronises test_en
to the falling edge of clk in two registers. At the next falling edge it
raises hold, which holds both pair gates low, and one falling edge later it
raises sel, which makes stage 0 take e6 in place of clk, so the line rings.
Leaving test mode runs the same steps in reverse: sel falls at a falling clk
edge, and hold one falling edge later, so any edge still in the line passes
while the pairs are off. clk must therefore keep running for four falling
edges after test_en changes. The combiners keep switching in test mode, so
the line carries the same loads as in pulse mode while no output current
flows.

ringcount is enabled by sel, so it stays cleared until the ring runs. A
two-bit Johnson counter divides ring_clk by four. Its two outputs rise on
consecutive ring periods and fall on the next two, so their four edges fall
on four consecutive ring periods, and tck is sampled on each of them by a
two-register synchroniser. Once every four ring periods the window logic
takes the four samples, finds a rising tck edge between two of them, and
keeps the position of that edge in the four periods. The first rising tck
edge arms the count and the next closes it. The count is four times the
number of windows between them plus the difference of the two positions, so
one count is one ring period. The close is set 9 to 12 ring periods after
the closing tck edge is sampled, valid rises on the third rising tck edge
after that, and count and saturated are then static. The window must hold at
least 64 ring periods (about 100 ns at τ = 119 ps), which keeps the
quantisation under 1.6 %.

tck must be low for at least two ring periods (3.2 ns) before the arming and
the closing edge and high for at least two ring periods after each of them,
so that a sample falls on each side of the edge at every phase of the ring.
Apart from these edges, tck may run with a period down to 4.5 ns to clock
valid. A window of 64 ring periods or more holds no other rising tck edge.

The registers of the test logic are listed below. All are cleared by rst_n,
and those of ringcount also while sel is low.

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - Register
     - Clock
     - Function
   * - request_sync[1:0]
     - clk, falling
     - Synchroniser of test_en
   * - hold, sel
     - clk, falling
     - Entry and exit order of test mode
   * - release_sync[2:0]
     - ring_clk
     - Release of the divider after a clear
   * - divider[1:0]
     - ring_clk
     - Johnson counter, divide by four
   * - sample_a to sample_d [1:0]
     - divider[0] and divider[1], both edges
     - Synchronisers of tck, one for each ring period of four
   * - taken_a to taken_d [1:0]
     - as the samples
     - Mark the samples taken since the release
   * - window[3:0], window_taken[3:0]
     - divider[1], rising
     - The four samples of the last four ring periods
   * - last_sample, last_taken
     - divider[1], rising
     - The newest sample of the window before
   * - armed, closed
     - divider[1], rising
     - Window state
   * - phase_arm, phase_close
     - divider[1], rising
     - Position of the arming and closing edges in their four ring periods
   * - quarters[14:0]
     - divider[1], rising
     - Count of four-period windows, saturating
   * - done_sync[1:0], valid
     - tck
     - Synchroniser of closed, result flag
   * - count[15:0], saturated
     - tck
     - Result, loaded once when valid rises

The test logic is placed and routed by the stock OpenROAD flow for sky130hd
(``make flow``) with ring_clk constrained at 1.5 ns, shorter than the
1.55 to 1.57 ns of the trimmed ring at every corner, clk at 10 ns, tck at
4.5 ns and a 5 % derate. It is timed at the slow (ss, -40 °C, 1.60 V) and fast
(ff, -40 °C, 1.95 V) Liberty corners, each alone. Its figures are the
flow_* rows of section 4.

A reset while in test mode drops sel and hold together, so lobes can follow
it before the next rising clk edge.

6. Behavioural model
====================

The Python model (model/) builds the pulse from figures that its own block
runs give at each corner: the stage delay and pulse widths from the combiner
bench, the lobe currents and their edges from the lobe cells, the output
node's resistance and capacitance from a small-signal run of the extracted
core, the mismatch of widths and starts from five seeded samples, and the
jitter from a .noise run of the delay cell (an estimate, since ngspice has no
periodic noise analysis). Each lobe is a trapezoid of current into the
output pole. The spectrum of the pulse gives the spectral peak, which the
model bench compares with its own run of the transistor pulse bench (row
model_fpeak, at most 3 %).

For random BPSK at a pulse rate R, Bennett's formula gives the power spectral
density of the pulse train as a continuous part ``R·(E|P|² − |E P|²)`` and
lines ``R²·|E P(kR)|²`` at multiples of R, where P is the spectrum of one pulse and the
expectations run over the data and the jitter. The highest rate that keeps
every 1 MHz bin under -41.3 dBm/MHz into the 100 ohm load is reported, not
bound, as the lowest over the nominal chip and the five samples. The model
also gives fcc_rate_mhz from its own +1 and -1 pulses with the pulse bench's
measurement, for the nominal chip and as the lowest over the five samples.

.. include:: datasheet_model.rst

7. Plots
========

The pulse and its energy spectrum at the three corners, from the pulse bench
on the extracted core, are shown below (``make pulse``, tools/plot_pulse.py).

.. image:: pulse.png

The density of random BPSK at mean rates of 15.6 and 62.4 Mpulse/s against
the FCC indoor mask, from the nominal pulse records of the same sign-off run
at the three corners, is shown below (``make fcc-plot``, tools/plot_fcc.py).
Each 1 MHz segment holds the continuous part and the lines of Bennett's
formula that fall in it, and the lines in the GPS bands are marked against
their own -85.3 dBm.

.. image:: fcc_mask.png

The stage delay against vctrl, from the delay cell bench at the three corners
(``make curves``, tools/curves.py), is shown below. The fast corner's curve
is taken at ff_hot, since the bench's operating point fails at ff, -40 °C and
1.98 V (design notes, section 31).

.. image:: tau_vctrl.png

The ring count against the pulse-mode stage delay at tt, from the ringtest
bench with the window of 148.5 ns (``make curves``), is shown below with the
count that the window gives for a ring period of 13 τ.

.. image:: ring_count.png

The drawn core (``make layout-png``, tools/plot_layout.py) is shown below.

.. image:: core_layout.png

8. Limitations
==============

The following rows of the design are not met in the sign-off run named in
section 4, and stand in the pending list of the sign-off with their reasons
and recorded attempts.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Best figure and reason
   * - stage_unstarved
     - 112.6 ps at ss_cold against 95 ps. τ = 119 ps is still reached at
       every locked corner.
   * - tap_edge
     - Tap rise 34.6 ps at ss_cold on the extracted core against 30 ps,
       from the drawn tap wiring.
   * - pulse_width_0 to 5 with mismatch
     - 1 to 5 of 30 samples at ss_cold outside 109.5 to 128.5 ps (103.1 to
       133.0 ps), since one tap moving in time widens one pulse and narrows
       the next.
   * - output_cap
     - 614 to 658 fF on each output node, pad included, against 600 fF. The
       six pair drains and the 0.2 pF pad held 556 fF of the 675 fF that
       the nodes carried before the pair fingers were narrowed.

At the crossing corners outside the locked set, in the runs given in
Crossings, sections 2 and 3, the tap fall reaches 35.6 ps and the dp and dn
edges part by up to 7.4 ps, and the delay cell bench does not converge at ff,
-40 °C, 1.98 V. Those block runs were made before the core was redrawn and
tapered. The block is drawn only in its core, so the delay line, the bias and
the data driver carry estimated wire loads, and data must still be changed at
the falling clk edge, which bursts at 499.2 Mpulse/s do not allow.
