* delay cell bench
* ==============================================================================
* delay_cell.sp         stage delay against vctrl, real tap loads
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

.save v(xline.e1) v(xline.e6) v(t3) v(vdd)
.tran 1p 4.4n 0 5p

.control
set num_threads=1
run
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9

* rise and fall delay, e1 to e6, at the corner's vctrl
meas tran rise5 trig v(xline.e1) val=$&half rise=1 targ v(xline.e6) val=$&half rise=1
meas tran fall5 trig v(xline.e1) val=$&half fall=1 targ v(xline.e6) val=$&half fall=1
let tau_rise_ps = rise5/5*1e12
let tau_fall_ps = fall5/5*1e12
let rise_fall_pct = 200*abs(rise5-fall5)/(rise5+fall5)
echo "tau_rise_ps = $&tau_rise_ps"
echo "tau_fall_ps = $&tau_fall_ps"
echo "rise_fall_pct = $&rise_fall_pct"

* tap edge, 10 to 90 percent
meas tran tap_rise trig v(t3) val=$&low rise=1 targ v(t3) val=$&high rise=1
meas tran tap_fall trig v(t3) val=$&high fall=1 targ v(t3) val=$&low fall=1
let tap_rise_ps = tap_rise*1e12
let tap_fall_ps = tap_fall*1e12
echo "tap_rise_ps = $&tap_rise_ps"
echo "tap_fall_ps = $&tap_fall_ps"

* unstarved stage, vctrl at vdd
* A new run starts a new plot, so the thresholds are set again.
let vsupply = v(vdd)[0]
alter vctl dc = $&vsupply
run
let half = v(vdd)[0]/2
meas tran rise5_full trig v(xline.e1) val=$&half rise=1 targ v(xline.e6) val=$&half rise=1
let tau_unstarved_ps = rise5_full/5*1e12
echo "tau_unstarved_ps = $&tau_unstarved_ps"
.endc

.end
