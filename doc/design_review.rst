=============
Design review
=============

The plan of the pulse generator was reviewed against the specification before
any circuit was drawn. Each finding below names the failing case, its
severity, the fix that the design takes and the test or run that covers it.
Figures are from the sign-off run named in the last column, on the schematic.

1. Findings on the plan
=======================

The table lists every finding in the order it was raised.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - An A·B̄ gate with a regular pass PMOS conducts only once its input
       passes about 1.0 V at ss_cold, so lobes come out near 80 ps with
       40 ps gaps.
     - serious
     - The pass device is a pfet_01v8_lvt with its well tied to its source,
       fed from four-stage tap buffers.
     - Combiner bench, rows pulse_width_0 to 5 and pulse_gap_0 to 4 at every
       corner.
   * - DR2
     - An inverter fed from the Ā+B output, which rests at VDD - Vtn, draws
       crowbar current and ends its pulse late.
     - serious
     - The Ā+B output drives only the gate of an NMOS matching load.
     - Energy bench, row idle_crowbar (idle current with clk high against
       clk low) at every corner.
   * - DR3
     - A non-inverting stage loaded by four combiner inputs takes about
       190 ps at ss_cold, so no vctrl gives 119 ps.
     - serious
     - Tap buffers leave the line with gate loads only. The stage uses lvt
       NMOS devices and reaches 87 ps unstarved at ss_cold.
     - Delay cell bench, row stage_unstarved at every corner, and the trim
       search (make vctrl).
   * - DR4
     - Pass inputs load a tap on its rising edge only, so rise and fall of
       the line differ by 6 % or more.
     - serious
     - Combiners hang on tap buffers. The internal node of each stage carries
       the same load as its output.
     - Delay cell bench, row stage_rise_fall at every corner.
   * - DR5
     - A last combiner on e6 and e0 sees e0 long before e6 rises, so p5
       narrows toward 100 ps.
     - moderate
     - Comb6 takes t6 and t7 from a dummy seventh stage. t0 carries a B load
       and t7 an A load.
     - Combiner bench, rows pulse_width_0 to 5.
   * - DR6
     - With the switch under the mirror the current settles near 5 mA at
       ss_cold.
     - serious
     - The reference leg replicates the lobe stack, with an always-on switch
       under the diode device.
     - Lobe cell bench, row lobe_current at every corner.
   * - DR7
     - R_D = 100 ohm gives 0.45 V, below the 0.5 V schematic target.
     - moderate
     - R_D = 150 ohm. Headroom is checked at ss_cold with the resistors high.
     - Pulse bench prints vdrain_min_pos and vtail_min, row headroom_tail.
   * - DR8
     - +1 and -1 pulses with different history give a 9 to 15 % sum.
     - serious
     - The third and fourth pulses of 1, 0, 1, 0 are compared. Latency is
       printed for both data values.
     - Pulse bench, row bpsk_sum with 30 mismatch samples at each corner,
       figures latency_pos_ps, latency_neg_ps and skew_ps.
   * - DR9
     - The first count after test_en rises spans pulse mode, and a stale tck
       synchroniser makes the first window short.
     - serious
     - test_en clears the divider, synchronisers and counter. The first tck
       edge only arms.
     - Self-checking logic bench (row logic_bench) with test_en raised at
       several tck phases, clk running and stopped; smoke bench of the logic
       and the ringtest bench, which reads the first valid count.
   * - DR10
     - A count of 16 at 64 ring periods moves by one with tck phase, and a
       slow tck saturates 16 bits silently.
     - serious
     - Single ring periods are counted from tck samples in the divider's
       four phases, with a saturated flag.
     - Logic bench and smoke bench: windows of 64, 256 to 259 at four phases,
       65535 and 65536 periods, tck high and low at the start.
   * - DR11
     - Leaving test mode with an edge in the line or clk high launches lobes
       that no clk edge asked for.
     - moderate
     - The select of stage 0 returns at a falling clk edge and dp and dn one
       edge later.
     - Exit bench, rows test_mode_exit_clk_high and _low (no stray lobe at
       any corner) and pulse_after_exit_clk_high and _low.
   * - DR12
     - Three or four ring windows with every combiner switching take 14 to
       43 min a corner.
     - moderate
     - tck is shaped to close after 96 nominal ring periods, then clocks
       valid with short periods, and the transient ends at valid.
     - Ringtest bench, analysis time in its log at each corner: 564 s on
       average and 598 s at most in the sign-off run of the tree committed
       as a4dea8b, with row ring_delay met (0.99 % worst).

2. Findings of the second review
================================

A second reading of the plan raised the case below, which holds for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR1
     - A test started while tck is high takes the release of the cleared tck
       synchroniser as a rising edge. With a 426 ns tck and test_en raised
       100 ns after a rising edge, the count is about 192 instead of 256.
     - serious
     - While test_en is low the tck synchroniser and edge register are preset
       to 1, so only a real low-to-high transition arms.
     - Smoke bench of the logic, free-running tck with test_en raised while
       tck is high and while it is low (count 256 in both). Without the
       preset the first case counts 194 and the bench fails.

3. Findings on the first cut
============================

The first cut was read as a design review, with the waveforms and logs of one
whole sign-off run and one mismatch sample run again. Each finding below has a
measured failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR13
     - Pulses formed by A·B̄ alone on rising taps come out 165 to 190 ps wide
       and neighbours overlap by 45 to 70 ps, because the buffer is skewed
       toward the leading edge to survive ss_cold.
     - serious
     - Pulses are formed on falling taps by the Ā+B gate with a keeper, and
       the pulse buffer is balanced.
     - Combiner bench with the real tail switches, rows pulse_width_0 to 5
       and pulse_gap_0 to 4 at every corner, and the same rows with 30
       mismatch samples at ss_cold.
   * - DR14
     - Stage 0 closes the loop through a minimum inverter and a pass gate,
       so the ring count reads 23 to 37 % above the pulse-mode delay.
     - serious
     - The loop holds 13 matched half-stages and no other gate.
     - Ring bench, row ring_period (period against 13·τ) at every corner,
       and row ring_delay.
   * - DR15
     - Trimmed for τ = 119 ps, the spectral peak sits at 3.76 GHz at
       ss_cold.
     - serious
     - make vctrl trims for a peak at 3993.6 MHz through the sign-off's own
       simulation, on the extracted core.
     - Row fpeak at every corner on the extracted core.
   * - DR16
     - One CI run takes about 70 minutes on 8 cores.
     - serious
     - CPU budget per bench, a 96-period ring window, and the pulse bench's
       step settings chosen by a convergence run.
     - CPU time printed by every bench, the table in the design notes and
       the time that .ci/run prints.
   * - DR17
     - Mismatch sample 26 sums to 12.4 % because its two load resistors are
       8.3 % apart.
     - serious
     - Each R_D is four parallel 3.5 by 42.9 um segments (601 um²), so the
       two loads differ by 0.69 % at one σ. The segments are interdigitated
       with dummies in the drawn core.
     - Row bpsk_sum with 30 samples at every corner.
   * - DR18
     - The combiner bench loads each pulse with an ideal 160 fF.
     - moderate
     - The combiner bench drives the real lobe cells.
     - Combiner bench.
   * - DR19
     - The pulse bench runs at 50 Mpulse/s while the product runs at 10.
     - moderate
     - The energy bench also measures its last pulse.
     - Energy bench figures vpp_diff and fpeak_ghz beside the pulse bench's,
       in the design notes.
   * - DR25
     - A larger step ceiling moves the latency by 15 ps and the sum by
       2.8 % on the nominal circuit.
     - moderate
     - Step settings chosen against a reference run with a tight step.
     - Convergence run of the pulse bench at tt, in the design notes.

4. Findings on the revised plan
===============================

The revised plan was read again against the first cut's measured figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR20
     - On rising taps neither gate has a strong trailing edge, so the end of
       the pulse moves by 20 to 30 ps between ss_cold and ff_hot.
     - serious
     - Pulses form on falling taps (Ā+B with A = tn+1 and B = tn, and a
       keeper).
     - Combiner bench at every corner and the crossings, with the mismatch
       rows.
   * - DR21
     - An odd loop makes stage 0 inverting, so rising-tap combiners would
       fire at the falling clk edge.
     - serious
     - Taps fall on the rising clk edge and the combiners use falling taps.
       τ is measured on the falling edge of e1 to e6.
     - Pulse bench rows function_tt and function. The ringtest bench
       measures τ on the pulse-forming edge.
   * - DR22
     - The CPU budget did not close with 93 pulse runs and three ring runs.
     - serious
     - Ceilings set from one extracted pulse run and one ring run measured
       with eight runs at once.
     - CPU table in the design notes and the time of .ci/run.
   * - DR23
     - Half the line's rise and fall asymmetry enters the ring error.
     - moderate
     - Row stage_rise_fall tightened to 1 %.
     - Delay cell bench, row stage_rise_fall at every corner.
   * - DR24
     - Leaving test mode in order needs state clocked by clk.
     - moderate
     - A sequencer in the test logic, clocked by the falling clk edge,
       drives sel and hold. Every bench runs it through d_cosim.
     - Logic bench cases entering and leaving test mode (row logic_bench),
       reset test (row logic_reset) and the exit bench.

5. Findings on the revised ring count
=====================================

The ring count was rebuilt so that ring_clk clocks only the divider (design
notes, section 34), and the revised logic and its constraints were reviewed
in the same way. In the review the logic bench, the smoke bench and a sweep
of 1836 windows of 64 to 200001 ring periods at 16 tck phases and two ring
periods with jitter were run in Icarus, all exact, and the arithmetic, the
first window, the clears and the sequencer were found sound. The findings
below were raised against the first revision and are fixed as stated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR26
     - A late second release stage can cut a short pulse on divider[0] at
       start-up, which clocks two samplers once more. A preset sample then
       follows a real low one, and a rise is found while tck is low (count
       43 for a window of 96).
     - moderate
     - A third release stage, and a taken flag with every sample. A rise
       counts only between two samples taken since the release.
     - Logic bench cases with tck rising after the first to fourth ring
       edge.
   * - DR27
     - With tck at 3 ns after the close, as in the ringtest bench, the load
       of count needs 3.96 ns at the slow corner, while tck was constrained
       at 10 ns.
     - moderate
     - tck is constrained at 4.5 ns, and the ringtest bench clocks valid at
       4.8 ns.
     - Row flow_setup_slow.
   * - DR28
     - A tck high phase of 1.5 ns after the closing edge can fall between
       two samples at 1.58 ns ring periods, so the close moves to a later
       edge (count 95 for 94 in 4 of 64 phases).
     - moderate
     - tck stays low and high for two ring periods around the arming and
       closing edges, as the datasheet requires and the ringtest bench does.
     - Ringtest bench at every corner, row ring_delay.
   * - DR29
     - rst_n drops sel and hold together while the ring holds an edge, so
       lobes can follow a reset in test mode.
     - minor
     - None. A reset aborts the test, and the lobes end before the next
       rising clk edge. The datasheet says so.
     - Logic bench case with a reset inside the window.
   * - DR30
     - The buffer of divider[1] drove 30 registers and that of divider[0]
       four, so the four sampling instants lay 1.24 to 1.80 ns apart and a
       count could be off by 1.2 periods (1.9 % at 64 periods).
     - minor
     - The samplers of divider[1] have a buffer of their own, so each
       sampler buffer drives eight registers. The instants were not
       measured again.
     - Flow log, registers on each quarter-rate clock.
   * - DR31
     - The quarter-rate clocks were created only if their buffers were
       found, so a missing buffer would leave those registers untimed with
       every row met.
     - minor
     - The constraints stop the flow when the buffers are missing after
       the floorplan, and the report reader requires the three clocks.
     - Unit tests of the report reader.

6. Findings on the signed-off generator
=======================================

The run of .ci/run on a clean clone of commit 113c6b7 met every row of the
specification with the core extracted. That run was read as a design review:
its netlists, its pulse records at every corner and sample, the model's
figures, the datasheet and the layout. The findings below go beyond the
specification's rows and are held by the project's own rows, or stand in
signoff/pending where the work that answers them is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR32
     - Random BPSK from the pulse stays under the FCC indoor mask only up to
       7.4 to 7.7 Mpulse/s on the nominal circuit and 3.8 Mpulse/s in the
       worst sample, bound by -75.3 dBm/MHz below 1.61 GHz.
     - serious
     - Lobe weights 0.2, 0.6, 1, chosen with the model and judged on the
       transistor records (design notes, section 36).
     - The pulse bench prints fcc_rate_mhz at every corner and sample. Rows
       fcc_mask and fcc_mask_mismatch (at least 15.6 Mpulse/s), fault
       fault_taper. The model prints the same figure.
   * - DR33
     - The drawn dp line couples 21.5 fF into outp and 5.9 fF into outn,
       and dn the reverse, so each data edge puts a 21 mV glitch on the
       antenna and the sum reads 5 to 9 %.
     - serious
     - dp and dn cross at the middle of the lobe row, so each couples
       equally into both outputs (design notes, section 37).
     - Rows bpsk_sum and sum_margin (at most 3 %) with 30 samples at every
       corner, and the sum over 16 samples at ff_hot_passives_high in the
       crossings.
   * - DR34
     - Each output node carries 855 to 909 fF against its 0.6 pF budget,
       and vpp reads 0.552 V against the 0.6 V stretch row.
     - moderate
     - Narrower pairs for the lighter lobes, a shorter drawing of the
       output wiring and 9 mA at weight 1 (design notes, section 38). The
       nodes still carry 614 to 658 fF, so row output_cap stands in
       signoff/pending.
     - Rows output_cap (c_out_ff of the model bench) and vpp_stretch at
       every corner.
   * - DR35
     - 37.2 pJ a pulse at tt against 40 pJ, 9 pJ of it in the 50 uA
       reference.
     - moderate
     - A 10 uA reference at a mirror ratio of 45, and the lighter taper
       (design notes, section 39).
     - Rows energy and energy_margin (at most 30 pJ at tt). The energy
       bench prints pulse_pj at every corner.
   * - DR36
     - In a burst at 499.2 MHz the data edge at the falling clk edge reaches
       the pairs at the end of lobe 5.
     - serious
     - Not yet fixed. Data is to be retimed inside the generator (Pulse
       generator architecture, section 8.3).
     - The burst bench, not built yet. The item stands in signoff/pending.
   * - DR37
     - Only the core is drawn, so the line, taps, bias and data driver
       carry wire estimates, and a straight line would put the loop's
       return wire on one half-stage only.
     - serious
     - Not yet fixed. The whole generator is to be drawn with the line
       folded (Pulse generator architecture, section 8.4).
     - The drawn generator's configuration, not built yet. The item stands
       in signoff/pending.
   * - DR38
     - The run took 189 CPU-minutes, which puts a machine with 2 cores at
       about 102 minutes against the 100-minute budget.
     - moderate
     - CPU time of each bench held to the budget and recorded.
     - CPU time of every bench in the design notes (section 41) and the
       time that .ci/run prints. The last three runs give 95, 102 and 107 minutes,
       so the item stands in signoff/pending.

7. Findings on the plan beyond the specification
================================================

The plan of this work (Pulse generator architecture, section 8) was reviewed
in the same way before any circuit was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR39
     - The GPS bands (1164 to 1240 and 1559 to 1610 MHz) are limited to
       -85.3 dBm in any bandwidth of 1 kHz or more, so a single line of
       Bennett's formula there can fail while a 1 MHz mask check passes.
     - serious
     - Every line in the GPS bands is judged on its own against -85.3 dBm,
       on the 3 ns spans of the spectral rows. The data-edge glitch, outside
       those spans, is removed at its cause (DR33).
     - Unit tests of the mask measurement with a record whose only excess
       is one GPS line. Rows fcc_mask and fcc_mask_mismatch.
   * - DR40
     - A burst bench with one burst and its negation after the same lead-in
       gives the two bursts different histories.
     - serious
     - Bursts c, -c, c, -c at equal spacing, the third and fourth judged.
     - The burst bench, not built yet.
   * - DR41
     - A burst bench at the pulse bench's step settings with a microsecond
       of idle, on the whole extracted generator, would break the CPU
       budget.
     - serious
     - Burst energy from one burst plus the idle current over the gap, and
       the decoupling drawn as a few wide fingers.
     - The burst bench, not built yet. CPU time in the design notes.
   * - DR42
     - Listing only a drawn top would hide the core's layout from the block
       benches and the model's block runs.
     - moderate
     - The drawn blocks are listed as leaf cells, or their benches run in
       configurations that list them.
     - The drawn generator's configuration, not built yet. Today the core
       is the listed cell and signoff's notes name no drawn block as a
       schematic.
   * - DR43
     - Per-chip figures from the pulse bench's 20 ns window and 3 ns span
       would hold the next chips of a burst.
     - moderate
     - One chip period a window, and the spectral span ended before the
       next chip's first lobe.
     - The burst bench's post script and its tests, not built yet.
   * - DR44
     - A bias that sleeps between pulses cannot lower the counted energy,
       since the bench's reference is an ideal source from vdd.
     - moderate
     - No sleeping bias. The reference is 10 uA at a ratio of 45.
     - Rows energy and energy_margin.
   * - DR45
     - The output pole takes only 5 to 8 % of the swing in the time domain,
       so bringing the nodes to 0.6 pF cannot reach 0.6 V at 8 mA.
     - moderate
     - 9 mA at weight 1, with the tail's headroom at ss_cold rechecked.
     - Rows vpp_stretch and headroom_tail at every corner, row lobe_current
       (8.1 to 9.9 mA).

8. Findings on the documents
============================

The findings below are on the README and the datasheet. DR46 to DR58, the
findings on the plan of section 9 of Pulse generator architecture, are not
listed in this document yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR59
     - The FCC mask was claimed for every chip at 15.6 Mpulse/s; vctrl's
       source and the power-up wait were missing.
     - moderate
     - Claim held to the nominal chip; vctrl through 1 kohm at most; 63 µs
       wait.
     - Datasheet, README.
