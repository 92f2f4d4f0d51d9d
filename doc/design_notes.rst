============
Design notes
============

Each entry records a design failure met while building the circuit, with its
cause and the fix taken. Figures are from ngspice runs of the schematic at the
corner named.

1. Delay cell rise and fall mismatch
====================================

The first delay cell starved only the pull-down of its two inverters. At
ff, 1.98 V, -40 °C and vctrl = 0.8 V the rising delay was 125 ps and the
falling delay 142 ps (12 %). The internal node saw only the second inverter
while the output carried the next stage, a tap input and the dummy load, so
the starved fall of the heavy node fell into the falling path alone. The fix
is two tap-input replicas and the same wire estimate on the internal node,
which makes both inverters see the same load. Rise and fall then agree within
0.5 % across the tuning range.

2. Stage too slow at ss_cold
============================

With regular NMOS devices in the starved inverters the unstarved stage took
117 ps at ss_cold (1.62 V, -40 °C) against the 95 ps that the trim range needs.
The stack of the starve device and the inverter NMOS dominated. The NMOS
devices of both are now nfet_01v8_lvt, and the inverters were widened to
8/4 um with a 10 um starve device. The unstarved stage now takes 87 ps at
ss_cold with the real tap loads.

3. Pulses lost in the combiner at ss_cold
=========================================

At ss_cold the pulse buffer outputs p0 to p5 never passed 0.6 V. Two causes
added up. The two-inverter tap buffer had a minimum first stage driving a
fanout of four, so the taps rose in 80 to 150 ps. The pass PMOS of the A·B̄
gate had its well at vdd, so with its source rising from 0 V the body effect
held it off until the tap passed about 1 V, and the pulse at its output was
both late and narrow. The tap buffer is now a four-inverter taper, the pass
device's well is tied to its source, the pass device is 4 um wide, and the
pulse buffer is skewed toward a fast leading edge.

4. Pulse widening from the pull-down fight
==========================================

Widening the pass device to 4 um made the pulses 330 ps wide at ff_hot. The
1 um pull-down of the A·B̄ gate could not pull the output low while the pass
device was still on, so the trailing edge waited until the pass device turned
off. The pull-down is now 3 um.

5. First lobe negative
======================

The first pulse at tt gave a negative first lobe for data 1. A conducting pair
device pulls its own drain low, so the side driven by dp must sit on outn for
the even lobes. The even lobes now put the dp drain on outn and the odd lobes
on outp.

6. Trim search stopped on a starved line
========================================

The first trim search failed at ss_cold when a bisection step reached
vctrl = 0.705 V, where no edge reached e6 and the bench gave no delay. The
search now takes such a point as infinitely slow and moves up, and it uses
regula falsi on the logarithm of the delay, which settles in six to nine
simulations a corner.

7. Pulse bench too slow with unit devices
=========================================

With every 50 uA mirror finger, pair unit and switch finger drawn as its own
instance, the lobe cells held 1128 devices and one pulse bench run took five
CPU minutes, so the 93 runs of the mismatch rows did not fit a CI run. Each
role of a lobe cell is now one device with one finger per unit finger, which
keeps the ratios between lobes. Binning in the kit uses the total width, so
the mirror no longer sits in the bin of the single reference finger. MREF was
trimmed from 1.43 um to 1.48 um, which gives 7.6 to 7.8 mA at weight 1 over
the three corners, and a run now takes about 40 s at tt. A single 6400 um
decoupling device has no model bin, so the decoupling is sixteen 400 um
devices.

8. Lobes lost under mismatch at ss_cold
=======================================

In the first mismatch run at ss_cold some samples lost lobes or the whole
pulse (bpsk_sum 39.6 % on one sample). Probing a failing sample showed vbias
at 0.74 V against 1.0 V nominal. The operating point had failed, because the
output of an A·B̄ gate floats while both of its taps are low, and ngspice's
transient fallback left the 96 pF vbias line, whose time constant is about
0.3 us, far from its bias during the 80 ns transient. The benches now run
with a 1 Tohm shunt on every node (rshunt), and the operating point converges
by source stepping. Note that plain ngspice runs without the sign-off's
compatibility settings draw different mismatch samples, so failing samples
were reproduced with the sign-off's own initialisation file.

9. Pulse buffer at ss_cold
==========================

At ss_cold the PMOS devices of the pulse buffer are slow enough that a
balanced four-stage buffer loses a 119 ps pulse entirely. Mild skews toward
the leading edge kept the pulse at nominal ss_cold (p reached 1.1 to 1.4 V)
but were at a cliff, so mismatch in the small first stages lost single lobes
in 5 of the first 15 samples and in 5 of the first 7 samples of two sizings.
The buffer is now skewed strongly toward the leading edge (2/1.5, 8/2, 8/4
and 50/18 um), and p swings fully at ss_cold. Every sample of the ss_cold
mismatch run but one then gave six lobes. The cost is width: the pulses come
out 165 to 190 ps wide against 119 ps within 8 %, adjacent tails overlap, and
the spectral peak moves down to 3.76 to 3.85 GHz over the corners. The pulse
width and gap rows stay open.

10. Ring slower than the line
=============================

The first ring test at ss_cold counted 187 ring periods in a window of 256
nominal ones, which reads 162.9 ps per stage against 119.2 ps in pulse mode
(36.7 %). The loop therefore adds about 0.3 ns in each half period beyond
seven stage delays. Stage 0 closes the loop through a minimum-size inverter
(1/0.5 um, sized to load e6 like a tap input) that drives a pass gate and the
12 um input of a starved inverter, a fanout near 12, so the feedback edge is
slow at every corner. The fix is to buffer the feedback path inside stage 0,
with a loop delay equal to a delay cell, while its input stays equal to the
dummy load on the other edges. It is not made yet, and the ring_delay row is
open.

11. Ring test run time
======================

The first ring test with 1128 lobe devices did not finish in 20 minutes. With
fingered lobe devices, a shorter arming delay and eight 6 ns tck periods after
the window, it takes 29 to 38 minutes of analysis a corner (1752 s at ss_cold,
2269 s at tt), against the plan's 8 minutes. At ff_hot it did not finish
within the 40-minute time-out, which is now 60 minutes. The ring test is
listed first in the configuration, but the tool starts it after the pulse
bench, so CI takes more than an hour.

12. Matched stage 0 too slow
============================

The first inverting stage 0 stacked three NMOS devices (enable, input and
starve) and every half-stage carried a full copy of the feedback input, so the
unstarved stage took 380 ps at ss_cold. Each half-stage now has a PMOS header,
the input pair and an lvt starve device at the rails, with the starve gate
switched. The disabled clk branch, copied on every half-stage output, has a
pull-up of a fifth of full size and a full-size pull-down. dc7 takes e6 through
a tap buffer, so stage 0's feedback branch is the only other half-stage on e6
and no feedback copies are needed. The unstarved stage is now 112.6 ps at
ss_cold, against 95 ps in the stage_unstarved row, and τ = 119 ps is still
reached there. Seven sizings are recorded below with the row.

13. Starve gate kicked by its own switch
========================================

With the enable and starve devices on the output side, the starve gate was
kicked from 0.9 V to 0.73 V through the weak gate switch on every edge, and
the stage took 189 ps. Both devices were moved to the rails.

14. Pulses lost in the new combiner at ss_cold
==============================================

The first Ā+B combiner drove the tail switch through three inverters at a
fanout near 4. At ss_cold those inverters were slower than the 119 ps pulse,
which peaked at 0.03 to 0.09 V. The chain was changed to five inverters at a
fanout near 2 with lvt NMOS devices.

15. Combiner width set by a ratioed trailing edge
=================================================

On falling taps the trailing edge of the Ā+B output is a fight between the
pull-up and the still-conducting pass device, so the width moved by about
13 ps for each micron of pull-up and came out 148 ps at tt. The pull-up was
sized to centre the width over the three corners.

16. Short last pulse and stage-0 Miller charge
==============================================

p5 came out 9 to 10 ps short. In pulse mode the disabled feedback branch of
stage 0 loads e6 without the Miller charge of an active next stage, so e6 fell
early. A small kit MIM capacitor is switched onto e6 in pulse mode only.

17. Ring error from the delay control
=====================================

At ff_hot the ring error was 1.1 %, because the pulse-mode edges kicked vctrl
through the bench's 1 kohm and made τ fast. A 2 pF kit MIM capacitor now
decouples vctrl inside stage 0, and the ring bench skips the first seven
periods while it settles.

18. Pulse width mismatch
========================

The first 30-sample run of the combiner bench at ss_cold gave widths from 37
to 145 ps (σ about 15 ps). The tap buffer had a minimum first stage with
330 ps of latency, whose mismatch moved each tap, and the combiner's front was
small. The tap buffer's first stage is now 2/1 um and the combiner's front was
doubled, which brought σ to 4.5 to 6.6 ps.

19. Weight mirror reference
===========================

With the lobe mirrors re-fingered to 12/0.25 um for a small extracted netlist,
the single 1.5 um reference finger sat in another model bin and its mismatch
gave σ = 3.6 % of the lobe current (9.10 mA on one sample at ss_cold). One
12 um finger in series eight times moved by ±10 % over the corners. The
reference is now four 1.78/0.25 um fingers, two parallel pairs in series,
which tracks the mirror within ±0.5 % over the corners and gives σ = 1.5 to
1.7 % with mismatch.

20. Kick on vbias
=================

vbias_kick_down was 5.3 mV at tt and 5.7 mV at ff_hot with 96 pF of
decoupling. It is charge sharing, since a longer decoupling device of the same
area gave 5.6 mV. The decoupling is now 24 devices of 400/2 um (about
144 pF), and the kick is 2.8 to 3.8 mV.

21. Data driver edges
=====================

The first data driver's NOR outputs rose through two series 32 um PMOS devices
into about 0.8 pF, which gave 300 ps edges at ss_cold and 13 to 53 ps between
dp and dn. Hold now enters in a NAND stage, followed by an inverter of
104/26 um, and the two stages have equal delay, so each path holds one rising
and one falling edge. The skew is 1.0 to 3.2 ps over the corners. Under
mismatch at ss_cold it reaches 9.2 ps on 6 of 30 samples, which no row judges
yet.

22. Drawn core
==============

Integer division in the drawing script turned W = 100 um at nf = 8 into 12 um
fingers, and LVS reported the size. Stale generated cells left in the build
folder were reused under the same names and shorted every net. Rows of stubs
collided on metal3, short fingers had no room for two metal2 straps, half-grid
via centres gave 0.275 um cuts, and body ties lacked metal1 over their
contacts. Each was fixed in the script, which now deletes its generated cells
before a build and snaps wire and via centres to the grid.

23. Energy of the rebuilt front end
===================================

The first falling-tap combiner drove the tail switch through five inverters at
a fanout near 2 (up to 96/38 um), and the tap buffers ended in 80/64 um, so
the energy bench gave 51.1 pJ a pulse at tt against the 40 pJ limit. The
combiner is now the Ā+B gate at 8/4.8 um with three inverters (8/4, 20/10 and
48/26 um), and the tap buffer ends in 28/16.8 um. The energy fell to 35.8 pJ
at tt with the widths still within their window. A first inverter at a
fanout of 3.5 lost the pulse at ss_cold (zb peaked at 1.23 V), and a heavier
second stage made the lvt pull-downs shift the width by 20 to 35 ps a stage at
ss_cold, so the first two stages stay near a fanout of 2 with N at half of P.

24. Idle current that depends on the clk phase
==============================================

At ff_hot, 85 °C, PMOS leakage is about 43 nA/um against about 1 nA/um for
the NMOS devices, and the tap buffers leak through different PMOS devices with
the taps high and low. One sizing gave 10.2 uA between the phases, against
the 10 uA of the idle_crowbar row. The third PMOS of the tap buffer was raised
to 18 um, which gives 8.0 uA.

25. Combiner lost in its drawn wiring
=====================================

The first drawing of the combiner gave its inner nets one track across the
cell, 10 to 28 fF each, while the schematic estimated 1 fF on z. On the
extracted core z then fell only to 0.30 V and the pulse died in the chain, so
vpp_core read about 1e-7 V at tt. The combiner is now drawn stage by stage in
signal order with short straps, which halved the wiring (z 8.1 fF, zb 8.6 fF,
pb 13.1 fF, p 20 to 22 fF), and the schematic carries estimates near those
figures. Most of what remains is inside the PDK's generated transistors.

26. Core bench drivers at ss_cold
=================================

With the core's taps driven by the PDK's buffer alone, vpp_core was 5e-8 V at
ss_cold on the extracted core while the whole circuit gave full pulses. Each
falling tap takes the charge of z through the pass device, and the buffer then
needed about 150 ps to pull the tap down. The core bench now drives each tap
through the line's own tap buffer, as the product does, and gives 0.52 V at
ss_cold.

27. Data edge in the pulse window
=================================

On the extracted core the nominal sum of the +1 and -1 pulses reads 5.2 to
8.5 % over the corners, against 0.15 % on the schematic at tt. Within 3 ns of
the rising clk edge the two pulses cancel to 0.27 % of the peak. The rest is
a 21 mV differential step at the falling clk edge 10 ns later, where data
changes. The drawn dp line couples 21.5 fF into outp and 5.9 fF into outn, and
dn the reverse, so each data edge puts a short differential glitch on the
antenna. The pulse bench's +1 window holds the 1 to 0 data edge, and its -1
window holds no data edge, so the glitch enters the sum once. The bpsk_sum row
still holds (8.62 % worst, ff_hot sample 17), but with little margin. The
cure is a crossover of dp and dn half way along the lobe row, so that each
couples equally into outp and outn. It is not drawn yet.

28. Pulse bench step settings
=============================

The step ceiling of the pulse bench was chosen against a reference run at tt
with a 1 ps ceiling, on the schematic of one frozen netlist, by running the
sign-off's own deck and initialisation file under ngspice. The table gives
the CPU time of one run with two runs at once and the figures that moved.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU (s)
     - vpp_diff (V)
     - sum_pct
     - Latency shift (ps)
   * - 1 ps (reference)
     - 304
     - 0.55671
     - 0.014
     - 0
   * - 5 ps
     - 71
     - 0.55659
     - 0.014
     - +0.37
   * - 10 ps (first cut)
     - 32
     - 0.55554
     - 0.017
     - +1.62
   * - 20 ps, trtol 0.5 (chosen)
     - 43
     - 0.55653
     - 0.020
     - +0.53
   * - 20 ps, trtol 0.3
     - 34
     - 0.55653
     - 0.319
     - +0.26
   * - 50 ps, trtol 1
     - 22
     - 0.55659
     - 0.905
     - +1.05

The latency shift is common to both pulses (their skew stayed under 0.1 ps),
so it does not enter the sum. The chosen setting keeps the nominal sum at the
reference's level at a seventh of its cost. fpeak_ghz, bw10_mhz and
inband_pct moved by at most 2 MHz, 1 MHz and 0.1 % in every setting.

29. Pulses at 10 and 50 Mpulse/s
================================

The energy bench runs at 10 Mpulse/s and measures its last pulse with the
pulse bench's measurement. In the sign-off run of the tree committed as
a4dea8b (extracted core) the last pulse at 10 Mpulse/s gave vpp_diff of
0.570, 0.567 and 0.539 V and fpeak of 3.986, 3.984 and 3.992 GHz at tt,
ss_cold and ff_hot. The pulse bench at 50 Mpulse/s gave 0.577, 0.587 and
0.552 V and 3.995, 3.995 and 3.994 GHz. The idle tail and foot nodes
therefore change the swing by at most 3.5 % and the peak by at most 11 MHz.

30. CPU time of the benches
===========================

The table gives the ngspice analysis time of every run of the sign-off run of
the tree committed as a4dea8b, with eight runs at once (six of the sign-off
and two of the crossing runs). The delay cell and ring benches printed no
time in that run, and their figures are from single runs while designing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Mean (s)
     - Longest (s)
     - Sum (s)
   * - pulse (extracted core)
     - 93
     - 66
     - 97
     - 6169
   * - ringtest (extracted core)
     - 3
     - 564
     - 598
     - 1692
   * - combiner (extracted core)
     - 33
     - 16
     - 24
     - 531
   * - energy (extracted core)
     - 3
     - 104
     - 115
     - 313
   * - delay_cell
     - 3
     - about 30
     - 34
     - about 90
   * - ring
     - 3
     - about 40
     - 44
     - about 120
   * - lobe_cell
     - 3
     - 4
     - 4
     - 12
   * - core (signoff/core.toml)
     - 3
     - 3
     - 3
     - 9

The sum is about 8,940 s (149 minutes), and DRC, LVS, extraction, the two
faults and the build add about two minutes. On a machine with 2 cores the run
would take about half the CPU time plus the longest run, 75 + 10 = 85
minutes, within the 100-minute budget. The runs would be faster there, since
the table's times include the contention of eight runs at once.

The whole .ci/run in a clean clone of commit 750d9d5 with an empty HOME took
1806 s on 8 cores, with two crossing runs sharing the machine for most of
it, and its child processes used 158 minutes of CPU. Run again alone on a
clean clone of commit 9ea98ff, it took 1200 s and 135 minutes of CPU, with
the same figures. Half of that CPU time plus the longest run gives
78 minutes for a machine with 2 cores.

With the sequencer in every bench, the exit bench, the model bench, the flow
and the third planted fault, the run of .ci/run on a clean clone of commit
3fd43a5 took 1467 s on 8 cores with nothing else running, and its child
processes used 176.5 minutes of CPU. The ringtest runs took 483 to 608 s of
analysis each, the model bench 103 to 131 s a corner besides its own pulse
run of 81 to 90 s, and the flow 127 s. Half the CPU time plus the longest run
gives 98 minutes for a machine with 2 cores, within the 100-minute budget but
with little margin. The run of .ci/run on a clean clone of commit 41f826f,
after the revision of the ring count, took 1219 s on 8 cores and 144.5
minutes of CPU, with ringtest runs of 420 to 448 s and the flow at 97 s,
which gives 80 minutes for a machine with 2 cores. The two runs hold the same
benches, and the cause of the difference in CPU time was not found.

The run of .ci/run on a clean clone of commit abb3057 took 1209 s on
8 cores and 145.1 minutes of CPU (80 minutes for a machine with 2 cores),
with every figure equal to those of the run of 41f826f. The table gives the
ngspice analysis time of each bench in that run, and the CPU time that the
command benches print.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Mean (s)
     - Longest (s)
     - Sum (s)
   * - pulse (extracted core)
     - 93
     - 52
     - 71
     - 4822
   * - ringtest (extracted core)
     - 3
     - 455
     - 464
     - 1366
   * - exit (extracted core)
     - 3
     - 178
     - 184
     - 535
   * - combiner (extracted core)
     - 33
     - 13
     - 20
     - 417
   * - energy (extracted core)
     - 3
     - 83
     - 96
     - 248
   * - ring
     - 3
     - 76
     - 80
     - 228
   * - delay_cell
     - 3
     - 32
     - 39
     - 96
   * - lobe_cell
     - 3
     - 6
     - 6
     - 18
   * - model, block runs (command, its own CPU)
     - 3
     - 95
     - 106
     - 284
   * - model, its pulse run
     - 3
     - 65
     - 80
     - 194
   * - flow (command)
     - 1
     - 106
     - 106
     - 106

The logic bench and the smoke bench print no CPU time. Run alone, the logic
bench with the reset test took 5.4 s of CPU and the smoke bench 0.8 s, each
with its compile.

31. Operating point of the delay cell bench at ff, -40 °C
=========================================================

At ff, -40 °C and 1.98 V the delay cell bench's operating point fails for
vctrl of 0.80 V and above (gmin and source stepping both fail), and the
transient operating point that ngspice falls back on did not converge within
30 minutes. At 0.75 V it converges. The bench holds two lines, one at the
corner's vctrl and one at vctrl = vdd, and the inner nodes of the disabled
stage-0 copies are held only by the 1 Tohm shunts. So the figures of the
delay cell bench at ff_cold_high are missing from the crossings, and the
curve of τ against vctrl (make curves) could not be redrawn for the rebuilt
line, so the first cut's curve was removed. The cause is not found yet. The
curve is now drawn at the three locked corners, with ff_hot for the fast end
(make curves).

32. Test mode sequencer in the benches
======================================

The benches drove sel and hold from sources in the sequencer's order until
the sequencer was built. Every bench now runs the test logic through d_cosim
with Icarus, and sel and hold reach the circuit through the PDK's
sky130_fd_sc_hd__buf_4, as the pulse benches' clk and data do. The nominal
figures at tt moved by less than the step setting's error (pulse widths within
0.25 ps, vpp_10mhz from 0.570 to 0.579 V). The 30 mismatch samples of the
combiner bench at ss_cold gave other widths with the sequencer and its buffers
in the netlist (pulse_width_0 to 5 between 104.4 and 135.9 ps), and
pulse_width_4 with mismatch is now met at 128.4 ps, within 0.1 ps of its
limit. The pending list was brought in line after a CI run failed on the row
that no longer failed.

33. Leaving test mode
=====================

The exit bench leaves test mode once with clk high and once with clk low and
counts the lobes before the next rising clk edge. With the sequencer's order
(sel falls at a falling clk edge and hold one falling edge later) no lobe
passes 10 % of the peak at any corner. The largest stray excursion is 2.2 %
of the peak at ss_cold and 3.9 % at ff_hot, from the line's last edges while
the pairs are still held. The first pulse after the exit has all six lobes.

34. Ring count at the slow corner
=================================

The first ring count ran its divider, the tck synchroniser, the arming and
closing logic and the phase capture on ring_clk. Through the stock flow, with
ring_clk at 1.4 ns, the slow Liberty (ss, -40 °C, 1.60 V) and a 5 % derate, its
setup slack was -0.878 ns. At that corner a flip-flop alone takes about
1.08 ns of the period (clock to output and setup), so only an inverter or a
single inverting gate fits between two registers at the ring rate, and an
enable multiplexer does not. A second cut kept four samples of tck in a shift
register on ring_clk and copied them once every four periods into registers
on the divided clock. Its setup slack was -0.08 ns, and its hold slack
-0.33 ns, since at the slow corner the divided clock arrives about 1.6 ns late
(the divider's clock to output and its buffer), past the next ring_clk edge
that moves the samples.

In the design now, ring_clk clocks only a two-bit Johnson divider and its
release synchroniser. tck is sampled by four two-register synchronisers on
the rising and falling edges of both divider outputs, which fall on four
consecutive ring periods, and all decisions are taken once every four ring
periods from the four samples. The divider is cleared with every other
register and released through its data input, since the removal time of the
reset flip-flop (0.78 ns at the slow corner) exceeds the synchroniser's clock
to output. That input takes a nor2b gate, which needs 1.5 ns. ring_clk is
therefore constrained at 1.5 ns, the limit of the flow_period row, still
shorter than the 1.55 to 1.57 ns that the trimmed ring gives at every corner.

The review of this revision (Design review, section 5) found that a late
release could cut a short pulse on divider[0] and arm the count on a preset
sample, that the result registers needed 3.96 ns of tck period where the
ringtest bench gave 3 ns, that a 1.5 ns tck high phase could fall between two
samples, and that the sampler buffers were unequally loaded. The release now
has three stages, every sample carries a flag that marks it as taken after
the release, tck is constrained at 4.5 ns, the ringtest bench holds tck high
for 3.2 ns after the closing edge and clocks valid at 4.8 ns, and the
samplers of each divider output have a clock buffer of their own. The flow
then gives 0.072 ns of setup slack at the slow corner, 0.173 ns of hold
slack at the fast corner and no routing violation (make flow on the revised
design). The close reaches the tck domain 9 to 12 ring periods after the
sampling edge, against 7 before.

35. Model of the pulse
======================

In the first cut of the model, the lobe edges were read at 10 and 90 % of the
lobe current. The current creeps over its last tenth, so at ff_hot the edges
read as 80 ps ramps and the model's spectral peak sat 0.6 to 1.1 % below the
transistors'. Reading the ramps at 20 and 80 % brought the error to 0.3 to
0.45 %. Mismatch was first spread over the pulses like jitter, which is wrong
for one chip. Five seeded samples of the combiner and lobe cells are now run,
and the highest rate is the lowest over the nominal chip and those samples.
The output pole deck reads 855 to 909 fF on each output node of the
extracted core between 3.1 and 4.9 GHz, with lobe 2 conducting, against the
0.6 pF of the budget in the architecture (section 3). No row judges it, and
the swing still meets its row.

36. Random BPSK under the FCC indoor mask
=========================================

The pulse measurement now gives fcc_rate_mhz, the highest mean rate of random
BPSK whose density stays under the FCC indoor mask, the lines in the two GPS
bands included, from the +1 and -1 pulses over their 3 ns spans. With the
first weights 0.5, 0.85, 1 it read 7.38, 7.70 and 7.53 Mpulse/s at tt,
ss_cold and ff_hot, each bound by the top 1 MHz of the -75.3 dBm/MHz segment
at 1609.5 MHz, which the lower skirt of the pulse spectrum reaches. Random
BPSK at the 15.6 MHz mean rate of the standard's mandatory mode was therefore
out of the mask.

The model of the chip at tt, with its lobe currents scaled to each candidate
taper, ranked the candidates first. It gave 97 to 167 Mpulse/s for 0.2, 0.6, 1
over its nominal chip and five mismatch samples, against 6.6 to 10.9 for the
first weights. The transistor pulse bench then judged each taper, one
nominal run a corner with the vctrl of the last trim, in design-time runs of
signoff sim on a copy of the tree for each attempt. The table gives the
mirror fingers of the outer and inner lobes (20 for weight 1) and the rate
that the pulse measurement read. Attempts 1 to 8 ran at 8 mA for weight 1
with the 50 uA reference, and attempts 9 to 16 at 9 mA with the 10 uA
reference (section 39). In attempts 2 to 10 the pair and switch widths of the
lighter lobes were rounded to whole 12.5 um and 10 um fingers, and from
attempt 11 on every lobe cell is the weight-1 cell scaled by whole fingers
(ten pair and ten switch fingers at weight 1). Attempts 15 and 16 ran on the
redrawn core with dp and dn crossed (section 37).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Fingers
     - Weights
     - tt (Mpulse/s)
     - ss_cold (Mpulse/s)
     - ff_hot (Mpulse/s)
   * - 1
     - 10, 17
     - 0.5, 0.85, 1
     - 7.38
     - 7.70
     - 7.53
   * - 2
     - 4, 12
     - 0.2, 0.6, 1
     - 78.0
     - 52.2
     - 100.1
   * - 3
     - 4, 13
     - 0.2, 0.65, 1
     - 
     - 40.1
     - 
   * - 4
     - 4, 11
     - 0.2, 0.55, 1
     - 
     - 37.3
     - 
   * - 5
     - 3, 12
     - 0.15, 0.6, 1
     - 
     - 49.2
     - 
   * - 6
     - 3, 10
     - 0.15, 0.5, 1
     - 
     - 49.9
     - 
   * - 7
     - 2, 11
     - 0.1, 0.55, 1
     - 
     - 71.2
     - 
   * - 8
     - 3, 11
     - 0.15, 0.55, 1
     - 
     - 69.5
     - 
   * - 9
     - 3, 11
     - 0.15, 0.55, 1
     - 30.7
     - 49.2
     - 30.7
   * - 10
     - 4, 12
     - 0.2, 0.6, 1
     - 53.0
     - 37.2
     - 73.0
   * - 11
     - 4, 12
     - 0.2, 0.6, 1
     - 58.9
     - 42.9
     - 80.7
   * - 12
     - 6, 14
     - 0.3, 0.7, 1
     - 22.0
     - 16.7
     - 26.3
   * - 13
     - 4, 14
     - 0.2, 0.7, 1
     - 16.8
     - 14.2
     - 18.1
   * - 14
     - 4, 10
     - 0.2, 0.5, 1
     - 22.1
     - 33.1
     - 21.5
   * - 15
     - 4, 12
     - 0.2, 0.6, 1
     - 95.6
     - 78.4
     - 122.2
   * - 16
     - 4, 12
     - 0.2, 0.6, 1
     - 102.5
     - 79.0
     - 118.0
   * - 17
     - 4, 12
     - 0.2, 0.6, 1
     - 129.8
     - 135.2
     - 137.7

Attempt 17 adds the equal switch-gate loads of section 40 and the trim that
followed them, and its figures are those of the run of .ci/run on a clean
clone of commit ace8bf7. There the content from 0.96 to 1.61 GHz no longer
binds on the nominal chip, since every corner is bound by the top of the
-51.3 dBm/MHz segment at 3099.5 MHz, and the nominal chip holds the
standard's highest mean rate of 62.4 Mpulse/s with about twice its rate in
hand. Over the 30 mismatch
samples of each corner the lowest rates are 22.4, 16.0 and 22.0 Mpulse/s at
tt, ss_cold and ff_hot, so 15.6 Mpulse/s holds in every sample, while 62.4
holds in only 43 of the 90 (16, 11 and 16 at the three corners). At ss_cold the worst sample is bound at 962.5 MHz by its
continuous density, since its lobe areas part by tap timing and leave a net
area of opposite sign in the +1 and -1 pulses. At tt and ff_hot the worst
samples are bound by a line at 1164 MHz in the lower GPS band. There the
+1 and -1 pulses share a common part that follows the dip of the output's
common mode during the pulse, which the mismatch of the two load resistors
turns into a differential one. Load resistors of twice the area, tried on
the worst ss_cold sample of the sign-off run of the tree committed as
6b40668 (its netlist rerun with the larger resistors), cut that common part
by a third and its sum from 1.55 to 1.13 %, but moved its rate only from 13.6
to 13.7 Mpulse/s, since that sample is bound by the continuous part, so the
resistors were left at their size.

Attempt 8 was taken over attempt 7 at ss_cold alone, since it kept 1.7
points more of the energy in band, but attempt 9 showed that the same taper
fills the skirt at tt and ff_hot, so the corners are judged together
from there on. Ten mismatch samples of attempt 8 at ss_cold gave 23.6 to
106.7 Mpulse/s against 69.5 on the nominal chip, so mismatch of the lobe
areas sets the worst chip. A tap that moves in time widens one lobe and
narrows its neighbour of the other sign, which leaves a net area and fills
the spectrum's low-frequency null.

Attempt 11 against attempt 10 shows a second cause. Each tail node rests
near 1.67 V and swings to its operating level at every lobe, and its
capacitance, set by the pair, mirror and switch, shapes the start and the end
of the lobe current. With the pair and switch widths rounded, that shaping
did not scale with the lobe current, so the lobes' areas and edges parted
from the weights. Scaling every device of a lobe cell by whole fingers of one
weight-1 cell makes them scale together, which raised the rate by 10 to 15 %.
The redrawn core then raised it by 50 to 85 % (attempt 15 against 11), for a
reason that was not isolated. Attempt 16 keeps the chosen taper with 8 um
pair fingers, 80 um at weight 1, to lighten the output nodes (section 38).
The model's ranking of the tapers held on the transistors, but its rates
were about twice as high, since it scaled the measured currents of the first
cells, whose edges then follow the weights by construction.

37. Data lines crossed in the drawn core
========================================

The dp and dn buses ran the length of the lobe row beside outp and outn, so dp
coupled 21.5 fF into outp and 5.9 fF into outn and dn the reverse (section
27). With the lobe cells of the taper, the extraction of the core before the
redraw gave 20.3 and 4.7 fF. The buses are now redrawn. outp and outn run just
above the pairs and dp and dn just below them, so the pair row stands between
the two groups. dp and dn swap tracks at the middle of the row, where the gap
between comb2 and comb3 was cut from 58 um to the 2 um that the crossover
needs. The buses are 108 um long against 178 um before. The extracted core now
couples 3.3, 3.2, 3.1 and 2.9 fF from dp to outp, dp to outn, dn to outp and
dn to outn, and the difference between the two data lines is under 0.01 fF. On
the same cells the nominal sum of the pulse bench at tt fell from 7.53 to 0.42
%.

38. Output nodes and swing
==========================

The output-pole run of the model read 855 to 909 fF on each output node of
the extracted core, pad included, against 600 fF, and vpp_diff was 0.552 V at
ff_hot against the 0.6 V stretch row. Three changes were made. The pairs now
scale with the weights, which took 1.0 fF for each micron of pair width off
each node (884 to 716 fF at tt). The out buses were redrawn beside the pairs
and 3 um apart, the crossover shortened them from 178 to 108 um, and each
pair got one drain and one source strap in place of two (716 to 675 fF). The
pair fingers were then narrowed from 12.5 to 8 um, 80 um at weight 1, which
keeps the tail at 0.49 V at ss_cold.

Removing groups of extracted capacitors from the output-pole run, with the
cells of the second step, shows where the capacitance sits. With no wiring at
all each node reads 556 fF, which is the 0.2 pF pad and the six pair drains
with their overlap. Of the wiring, 76 fF is between the pair drains and the
tail, mostly the metal1 and local interconnect between adjacent drain and
source columns inside the kit's generated device, 16 fF is between outp and
outn, 7 fF to dp and dn and 19 fF to vss. Thinning the generator's metal1 on
the columns would add up to 0.2 V of drop along the fingers, so it was left.
Note that Magic extracts no capacitance from the poly bodies of the load
resistors (600 um2 a side), and the kit's resistor model holds none, so the
real nodes carry more than these figures by the bodies' capacitance to the
substrate, which is not estimated here.

The output pole costs the pulse only 5 to 8 % of its swing, since the lobes
are flat for about 80 ps, so the swing was raised by the current. Weight 1
now carries 9 mA, and 2·I·Z rises by 12.5 %. In the run of .ci/run on a
clean clone of commit ace8bf7 the output-pole run read 632, 658 and 614 fF at
tt, ss_cold and ff_hot, still over the 600 fF budget, and vpp_diff was 0.659,
0.686 and 0.639 V, so the stretch row is met at every corner. At ss_cold,
with R_D 10 % high, the tail of a weight-1 lobe falls to 0.49 V against the
0.4 V of the headroom_tail row.

39. Reference at 10 uA
======================

The energy bench gave 37.2 pJ a pulse at tt, of which 9 pJ was the 50 uA
reference drawn from vdd over the 100 ns between pulses. The reference is the
bench's ideal source, so no switch on the chip can save that charge. The
reference is now 10 uA, and the mirror ratio rose from 8 to 45 for each
12/0.25 um mirror finger, which carries 450 uA at 9 mA for weight 1.

A stack of short fingers in series alone drifted by 3 to 7 % over the corners,
and narrow fingers in parallel drifted the other way, so the reference is
eight stages in series of two 1.53/0.25 um fingers each. That mix keeps a
weight-1 lobe at 8.97, 8.97 and 9.00 mA at tt, ss_cold and ff_hot in the run
of .ci/run on a clean clone of commit ace8bf7. In a design-time run of 30
samples of the lobe cell bench at tt, its 6 um2 of gate gave a lobe-current
sigma of 0.74 and 0.80 % for lobes 2 and 3, against 1.6 % for the four
fingers before. The switch
replica now holds 88 fingers of 7.5 um in series at 10 uA, so the reference's
source sits within 1.5 mV of a weight-1 lobe's foot. Fingers under 7 um fall
in another model bin and missed the foot by up to 10 % at ff_hot.

The recovery figures below come from design-time runs of the lobe cell bench
with pulses 100 ns apart. With 144 pF of decoupling, vbias was still 0.7 to
0.9 mV low 100 ns after a pulse, against 0.6 to 0.8 mV with the 50 uA
reference. After a pulse the lobes' feet stay low for microseconds and hold
charge on the mirror gates, which the 10 uA diode returns with a time constant
of about 4 us. The decoupling was doubled to about 290 pF (20 devices of 960/2
um), which brings the offset at the next pulse to 0.36 to 0.47 mV and keeps it
there over a train of ten pulses. The kick during a pulse is 1.15 to 1.58 mV
downward in the CI run of ace8bf7. The noise on vbias, an estimate from .noise
at tt with one weight-1 lobe conducting, fell from 15.1 to 7.3 uV rms between
1 kHz and 10 GHz. From a cold start vbias takes about 63 us to settle within
0.5 mV at tt, against 6.5 us before. The bias cell holds 125 devices against
49, and one energy bench run at tt took 74.8 s of CPU against 67.0 s with the
earlier cell. With the taper of section 36 as well, the energy bench gave 28.5
pJ a pulse at tt in the run of .ci/run on a clean clone of commit ace8bf7,
against 30 pJ in the energy_margin row, and 21.7 and 44.7 pJ at ss_cold and
ff_hot, where no row applies.

40. Equal loads on the pulse buffers
====================================

Scaling the tail switches with the weights left the pulse buffers of lobes
0, 1, 4 and 5 with 16 and 48 um of switch gate against 80 um for lobes 2 and
3. In a sign-off run of the tree committed as 6b40668, the combiner's
mismatch run at ss_cold missed pulse_gap_1 (10.15 ps) and pulse_gap_3
(-10.15 ps) on one and two samples, and pulse_gap_4 on seven (-11.55 ps).
The outer and inner lobe cells now carry a gate-only dummy nfet_01v8 (64 and
32 um, source and drain on vss) on their pulse line, so every buffer drives
80 um. In the run of .ci/run on a
clean clone of commit ace8bf7 the nominal widths at ss_cold lie between
117.8 and 119.7 ps, and every gap row with mismatch is met (-4.9 to 7.6 ps).
The width rows with mismatch keep their spread, since the line's mismatch
sets it, and pulse_width_4 with mismatch, met at 128.4 ps in the last landed
run, now has one of 30 samples below 109.5 ps (108.8 ps).

41. Mask figure of the model and CPU time
=========================================

The model gives fcc_rate_mhz from its own +1 and -1 pulses with the pulse
measurement's code. The table compares it with the pulse bench's nominal
record at each corner, both from the run of .ci/run on a clean clone of
commit ace8bf7.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pulse bench (Mpulse/s)
     - Bound (MHz)
     - Model (Mpulse/s)
     - Bound (MHz)
     - Model, worst of five samples (Mpulse/s)
   * - tt
     - 129.8
     - 3099.5
     - 117.3
     - 3099.5
     - 117.3
   * - ss_cold
     - 135.2
     - 3099.5
     - 127.4
     - 3058.5
     - 48.5
   * - ff_hot
     - 137.7
     - 3099.5
     - 114.2
     - 3084.5
     - 114.2

Both are bound in the 1.99 to 3.1 GHz segment, and the model reads 6 to 17 %
below the pulse bench. The model's trapezoidal lobes hold a little more energy
below 3.1 GHz than the transistor lobes. Its five mismatch samples vary the
combiner and the lobe cells only, while the pulse bench's 30 samples also vary
the line and the loads, so the model's worst sample does not stand in for the
mismatch rows.

The same run took 1580 s on 8 cores, and its child processes used 185.3
minutes of CPU. Half of that plus the longest run (a ringtest run of 569 s)
gives 102 minutes for a machine with 2 cores, 2 % over the 100-minute
budget. The run of .ci/run on a clean clone of commit 0cfe1a9, with the same
benches and figures but for the model's, took 1463 s and 171.6 minutes of
CPU, which gives 95 minutes, and the run of commit 768591b, with the same
figures, took 1638 s and 194.5 minutes, which gives 107 minutes. The budget
is therefore met in one run and missed in two, and the item stands in
signoff/pending. The table gives
the ngspice analysis time of each bench in the run of ace8bf7, with eight
runs at once, and the CPU time that the model bench prints.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Mean (s)
     - Longest (s)
     - Sum (s)
   * - pulse (extracted core)
     - 93
     - 68
     - 96
     - 6306
   * - ringtest (extracted core)
     - 3
     - 534
     - 569
     - 1603
   * - exit (extracted core)
     - 3
     - 220
     - 233
     - 659
   * - combiner (extracted core)
     - 33
     - 14
     - 19
     - 453
   * - energy (extracted core)
     - 3
     - 116
     - 125
     - 348
   * - ring
     - 3
     - 63
     - 72
     - 190
   * - delay_cell
     - 3
     - 37
     - 41
     - 110
   * - lobe_cell
     - 3
     - 8
     - 8
     - 23
   * - model, block runs (command, its own CPU)
     - 3
     - 137
     - 151
     - 410
   * - model, its pulse run
     - 3
     - 65
     - 68
     - 195

The pulse run rose from 52 s a run in the CI run of abb3057 (section 30) to
62 to 68 s, and it holds 57 % of the analysis time. Single
runs at tt on one tree while designing took 39 s with the first cells, 43 s
with the taper and 54 s with the 10 uA bias as well, but runs of one tree
differed by up to 10 % with the load of the machine, so no single change is
named as the cause.

42. Taper fault not caught
==========================

The first fault_taper put back only the mirror fingers of the outer and
inner lobes (10 and 17) and kept the scaled pairs and switches. In the
sign-off run of the tree committed as 6b40668 that copy still gave 22.2 to
29.9 Mpulse/s, over the 15.6 of fcc_mask, so the fault was not caught. The
cells before the taper differ in every device, not in the mirror alone, so
the fault now puts back all three lobe cells as they were before the taper.
That copy gives 6.8 to 7.3 Mpulse/s at the three corners and is caught. The
patch was later left behind by a corrected comment in lobe_centre.sch, and
the run of .ci/run on a clean clone of commit 76551fb failed because it no
longer applied. It was regenerated, and every planted patch is now applied
to a copy of the tree before a commit that touches the files it patches.
