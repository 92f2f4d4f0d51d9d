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
