* combiner bench
* ==============================================================================
* combiner.sp           pulse widths and gaps of p0 to p5, tail switch loads
* ==============================================================================

.include ../netlist/vcdl.spice
.include ../netlist/core.spice
.include vctrl.inc

.param vdd=1.8 corner_code=0
.param tedge=30p

.include test_logic_cosim.inc

* ------------------------------------------------------------------------------
* Supplies and drive
* ------------------------------------------------------------------------------
vdd   vdd      0 {vdd}
vctl  vctrl_src 0 {vctrl}
rctl  vctrl_src vctrl 1k
iref  vdd      iref 10u

* clk rises at 0.2 ns and falls at 2.2 ns, when the taps rise again
vclk  clk_src  0 pulse(0 {vdd} 200p {tedge} {tedge} 2n 8n)
xbclk clk_src  0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* test logic inputs, test_en low
vrstn rstn_src 0 pwl(0 0 100p 0 {100p+tedge} {vdd})
xbrst rstn_src 0 0 vdd vdd rstn_in sky130_fd_sc_hd__buf_4
vten  ten_src  0 0
xbten ten_src  0 0 vdd vdd test_en_in sky130_fd_sc_hd__buf_4
vtck  tck_src  0 0
xbtck tck_src  0 0 vdd vdd tck_in sky130_fd_sc_hd__buf_4
xbsel sel_logic 0 0 vdd vdd sel sky130_fd_sc_hd__buf_4

* data 1 held static
vdp   dp_src   0 {vdd}
xbdp  dp_src   0 0 vdd vdd dp sky130_fd_sc_hd__buf_4
vdn   dn_src   0 0
xbdn  dn_src   0 0 vdd vdd dn sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Line, core and loads
* ------------------------------------------------------------------------------
xline clk sel vctrl t0 t1 t2 t3 t4 t5 t6 t7 ring_tap vdd 0 vcdl
xcore t0 t1 t2 t3 t4 t5 t6 t7 dp dn vbias outp outn vdd 0 core
xbias iref vbias vdd 0 weight_bias
cring ring_tap 0 5f
cpadp outp 0 0.2p
cpadn outn 0 0.2p
rant  outp outn 100

.save v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5)
+ v(xline.e1) v(xline.e6)
* KLU is faster than the default sparse solver here.
.options klu
.tran 1p 4.2n 0 5p

* ------------------------------------------------------------------------------
* Widths and gaps at half supply
* ------------------------------------------------------------------------------
.meas tran w0 trig v(xcore.p0) val='vdd/2' rise=1 targ v(xcore.p0) val='vdd/2' fall=1
.meas tran w1 trig v(xcore.p1) val='vdd/2' rise=1 targ v(xcore.p1) val='vdd/2' fall=1
.meas tran w2 trig v(xcore.p2) val='vdd/2' rise=1 targ v(xcore.p2) val='vdd/2' fall=1
.meas tran w3 trig v(xcore.p3) val='vdd/2' rise=1 targ v(xcore.p3) val='vdd/2' fall=1
.meas tran w4 trig v(xcore.p4) val='vdd/2' rise=1 targ v(xcore.p4) val='vdd/2' fall=1
.meas tran w5 trig v(xcore.p5) val='vdd/2' rise=1 targ v(xcore.p5) val='vdd/2' fall=1
.meas tran width0_ps param='w0*1e12'
.meas tran width1_ps param='w1*1e12'
.meas tran width2_ps param='w2*1e12'
.meas tran width3_ps param='w3*1e12'
.meas tran width4_ps param='w4*1e12'
.meas tran width5_ps param='w5*1e12'

* gap is the next rise minus this fall, negative for overlap
.meas tran g0 trig v(xcore.p0) val='vdd/2' fall=1 targ v(xcore.p1) val='vdd/2' rise=1
.meas tran g1 trig v(xcore.p1) val='vdd/2' fall=1 targ v(xcore.p2) val='vdd/2' rise=1
.meas tran g2 trig v(xcore.p2) val='vdd/2' fall=1 targ v(xcore.p3) val='vdd/2' rise=1
.meas tran g3 trig v(xcore.p3) val='vdd/2' fall=1 targ v(xcore.p4) val='vdd/2' rise=1
.meas tran g4 trig v(xcore.p4) val='vdd/2' fall=1 targ v(xcore.p5) val='vdd/2' rise=1
.meas tran gap0_ps param='g0*1e12'
.meas tran gap1_ps param='g1*1e12'
.meas tran gap2_ps param='g2*1e12'
.meas tran gap3_ps param='g3*1e12'
.meas tran gap4_ps param='g4*1e12'

* ------------------------------------------------------------------------------
* Pulse heights and rising taps
* ------------------------------------------------------------------------------
.meas tran p0_peak_v max v(xcore.p0) from=0.2n to=2n
.meas tran p2_peak_v max v(xcore.p2) from=0.2n to=2n
.meas tran p5_peak_v max v(xcore.p5) from=0.2n to=2n

* The taps rise from 2.2 ns on, and no pulse may appear on any p
.meas tran rise_glitch_v max par('max(max(max(v(xcore.p0),v(xcore.p1)),max(v(xcore.p2),v(xcore.p3))),max(v(xcore.p4),v(xcore.p5)))') from=2.2n to=4.2n

* stage delay on the falling edge, which forms the pulses
.meas tran fall5 trig v(xline.e1) val='vdd/2' fall=1 targ v(xline.e6) val='vdd/2' fall=1
.meas tran tau_ps param='fall5/5*1e12'

.end
