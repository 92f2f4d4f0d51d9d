* ==============================================================================
* core.spice            combiners, lobe cells and output load
* ==============================================================================

.subckt core t0 t1 t2 t3 t4 t5 t6 t7 dp dn vbias outp outn vdd vss

* combiners
xcomb0 t0 t1 p0 vdd vss combiner
xcomb1 t1 t2 p1 vdd vss combiner
xcomb2 t2 t3 p2 vdd vss combiner
xcomb3 t3 t4 p3 vdd vss combiner
xcomb4 t4 t5 p4 vdd vss combiner
xcomb5 t5 t6 p5 vdd vss combiner
* comb6 gives t6 the same load and edge order as t1 to t5
xcomb6 t6 t7 p6 vdd vss combiner

* end loads
* t0 drives no b input and t7 no a input. Each end load ties its other input
* to the level that a real combiner's other input has when the tap falls: a
* is already low when b falls, and b is still high when a falls.
xloadb vss t0 pdb vdd vss combiner
xloada t7 vdd pda vdd vss combiner

* lobe cells
* A pair pulls its dp drain low, so even lobes put that drain on outn to
* give a positive first lobe for data 1. Odd lobes are cross-connected.
xlobe0 p0 dp dn vbias outn outp vss lobe_outer
xlobe1 p1 dp dn vbias outp outn vss lobe_inner
xlobe2 p2 dp dn vbias outn outp vss lobe_centre
xlobe3 p3 dp dn vbias outp outn vss lobe_centre
xlobe4 p4 dp dn vbias outn outp vss lobe_inner
xlobe5 p5 dp dn vbias outp outn vss lobe_outer

* drain loads
xload vdd outp outn out_load

.ends core
