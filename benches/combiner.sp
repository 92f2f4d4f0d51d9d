* combiner bench
* ==============================================================================
* combiner.sp           pulse widths and gaps of p0 to p5
* ==============================================================================

.include ../netlist/vcdl.spice
.include vctrl.inc

.param vdd=1.8 corner_code=0
.param tedge=30p

* supplies and drive
vdd   vdd 0 {vdd}
vctl  vctrl_src 0 {vctrl}
rctl  vctrl_src vctrl 1k
vclk  clk_src 0 pulse(0 {vdd} 200p {tedge} {tedge} 2n 4n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vten  ten_src 0 0
xbten ten_src 0 0 vdd vdd test_en sky130_fd_sc_hd__buf_4

* line with its combiners as tap loads
xline clk test_en vctrl t0 t1 t2 t3 t4 t5 t6 t7 ring_tap vdd 0 vcdl
xc0 t0 t1 p0 vdd 0 combiner
xc1 t1 t2 p1 vdd 0 combiner
xc2 t2 t3 p2 vdd 0 combiner
xc3 t3 t4 p3 vdd 0 combiner
xc4 t4 t5 p4 vdd 0 combiner
xc5 t5 t6 p5 vdd 0 combiner
xc6 t6 t7 p6 vdd 0 combiner
xlb 0 t0 pb vdd 0 combiner
xla t7 vdd pa vdd 0 combiner
cring ring_tap 0 5f

* tail switch gate estimate, 40 x 2 um at L 0.15
ct0 p0 0 160f
ct1 p1 0 160f
ct2 p2 0 160f
ct3 p3 0 160f
ct4 p4 0 160f
ct5 p5 0 160f

.tran 1p 3.2n 0 5p

* widths at half supply, rising edge of clk
.meas tran w0 trig v(p0) val='vdd/2' rise=1 targ v(p0) val='vdd/2' fall=1
.meas tran width0_ps param='w0*1e12'
.meas tran w1 trig v(p1) val='vdd/2' rise=1 targ v(p1) val='vdd/2' fall=1
.meas tran width1_ps param='w1*1e12'
.meas tran w2 trig v(p2) val='vdd/2' rise=1 targ v(p2) val='vdd/2' fall=1
.meas tran width2_ps param='w2*1e12'
.meas tran w3 trig v(p3) val='vdd/2' rise=1 targ v(p3) val='vdd/2' fall=1
.meas tran width3_ps param='w3*1e12'
.meas tran w4 trig v(p4) val='vdd/2' rise=1 targ v(p4) val='vdd/2' fall=1
.meas tran width4_ps param='w4*1e12'
.meas tran w5 trig v(p5) val='vdd/2' rise=1 targ v(p5) val='vdd/2' fall=1
.meas tran width5_ps param='w5*1e12'

* gap or overlap between neighbours
.meas tran g0 trig v(p0) val='vdd/2' fall=1 targ v(p1) val='vdd/2' rise=1
.meas tran gap0_ps param='g0*1e12'
.meas tran g1 trig v(p1) val='vdd/2' fall=1 targ v(p2) val='vdd/2' rise=1
.meas tran gap1_ps param='g1*1e12'
.meas tran g2 trig v(p2) val='vdd/2' fall=1 targ v(p3) val='vdd/2' rise=1
.meas tran gap2_ps param='g2*1e12'
.meas tran g3 trig v(p3) val='vdd/2' fall=1 targ v(p4) val='vdd/2' rise=1
.meas tran gap3_ps param='g3*1e12'
.meas tran g4 trig v(p4) val='vdd/2' fall=1 targ v(p5) val='vdd/2' rise=1
.meas tran gap4_ps param='g4*1e12'

* pulse heights
.meas tran p0_peak_v max v(p0) from=0.2n to=2n
.meas tran p1_peak_v max v(p1) from=0.2n to=2n
.meas tran p2_peak_v max v(p2) from=0.2n to=2n
.meas tran p3_peak_v max v(p3) from=0.2n to=2n
.meas tran p4_peak_v max v(p4) from=0.2n to=2n
.meas tran p5_peak_v max v(p5) from=0.2n to=2n

* mean stage delay
.meas tran rise5 trig v(xline.e1) val='vdd/2' rise=1 targ v(xline.e6) val='vdd/2' rise=1
.meas tran tau_ps param='rise5/5*1e12'

.end
