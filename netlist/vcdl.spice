* ==============================================================================
* vcdl.spice            voltage-controlled delay line with taps
* ==============================================================================

.subckt vcdl clk sel vctrl t0 t1 t2 t3 t4 t5 t6 t7 ring_tap vdd vss

* ------------------------------------------------------------------------------
* Loop: stage 0 and six delay cells, 13 half-stages
* ------------------------------------------------------------------------------
xstage0 clk sel e6 vctrl e0 vdd vss line_input
xdc1    e0 vctrl e1 vdd vss delay_cell
xdc2    e1 vctrl e2 vdd vss delay_cell
xdc3    e2 vctrl e3 vdd vss delay_cell
xdc4    e3 vctrl e4 vdd vss delay_cell
xdc5    e4 vctrl e5 vdd vss delay_cell
xdc6    e5 vctrl e6 vdd vss delay_cell

* ------------------------------------------------------------------------------
* Line end
* ------------------------------------------------------------------------------
* Stage 0's feedback branch is the next half-stage of e6. dc7 takes t6 through
* a tap buffer, so e6 carries one half-stage and one tap input like every edge.
xtapd   t6 u6 vdd vss tap_buffer
xdc7    u6 vctrl e7 vdd vss delay_cell

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
xtap0 e0 t0 vdd vss tap_buffer
xtap1 e1 t1 vdd vss tap_buffer
xtap2 e2 t2 vdd vss tap_buffer
xtap3 e3 t3 vdd vss tap_buffer
xtap4 e4 t4 vdd vss tap_buffer
xtap5 e5 t5 vdd vss tap_buffer
xtap6 e6 t6 vdd vss tap_buffer
xtap7 e7 t7 vdd vss tap_buffer
xring e7 ring_tap vdd vss tap_buffer

.ends vcdl
