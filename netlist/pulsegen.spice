* ==============================================================================
* pulsegen.spice        BPSK pulse generator, top level
* ==============================================================================

.subckt pulsegen vdd vss clk data vctrl iref sel hold outp outn ring_tap

xline clk sel vctrl t0 t1 t2 t3 t4 t5 t6 t7 ring_tap vdd vss vcdl
xcore t0 t1 t2 t3 t4 t5 t6 t7 dp dn vbias outp outn vdd vss core
xbias iref vbias vdd vss weight_bias
xdata data hold dp dn vdd vss data_driver

.ends pulsegen
