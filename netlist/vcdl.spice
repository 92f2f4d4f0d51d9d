* ==============================================================================
* vcdl.spice            voltage-controlled delay line with taps
* ==============================================================================

.subckt vcdl clk test_en vctrl t0 t1 t2 t3 t4 t5 t6 t7 ring_tap vdd vss

* stage 0 and line
xstage0 clk test_en e6 vctrl e0 vdd vss line_input
xdc1    e0 vctrl e1 vdd vss delay_cell
xdc2    e1 vctrl e2 vdd vss delay_cell
xdc3    e2 vctrl e3 vdd vss delay_cell
xdc4    e3 vctrl e4 vdd vss delay_cell
xdc5    e4 vctrl e5 vdd vss delay_cell
xdc6    e5 vctrl e6 vdd vss delay_cell
* dc7 only loads e6 like every other edge and makes t7
xdc7    e6 vctrl e7 vdd vss delay_cell

* taps
xtap0 e0 t0 vdd vss tap_buffer
xtap1 e1 t1 vdd vss tap_buffer
xtap2 e2 t2 vdd vss tap_buffer
xtap3 e3 t3 vdd vss tap_buffer
xtap4 e4 t4 vdd vss tap_buffer
xtap5 e5 t5 vdd vss tap_buffer
xtap6 e6 t6 vdd vss tap_buffer
xtap7 e7 t7 vdd vss tap_buffer
xring e7 ring_tap vdd vss tap_buffer

* dummy loads
* Stage 0's feedback input loads e6, so e0 to e5 each carry one tap buffer as a
* dummy. Its output is left unloaded.
xdum0 e0 dum0 vdd vss tap_buffer
xdum1 e1 dum1 vdd vss tap_buffer
xdum2 e2 dum2 vdd vss tap_buffer
xdum3 e3 dum3 vdd vss tap_buffer
xdum4 e4 dum4 vdd vss tap_buffer
xdum5 e5 dum5 vdd vss tap_buffer

.ends vcdl
