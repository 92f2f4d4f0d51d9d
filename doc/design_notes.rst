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

The first ring test with 1128 lobe devices did not finish in 20 minutes.
With fingered lobe devices, a shorter arming delay and eight 6 ns tck periods
after the window, it takes 29 to 38 minutes of analysis a corner (1752 s at
ss_cold, 2269 s at tt), against the plan's 8 minutes. At ff_hot it did not finish within
the 40-minute time-out, which is now 60 minutes. The ring test is listed first
in the configuration, but the tool starts it after the pulse bench, so CI
takes more than an hour.
