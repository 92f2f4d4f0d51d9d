* ring test bench
* ==============================================================================
* ringtest.sp           ring-mode stage delay against pulse mode
* ==============================================================================

.include ../netlist/vcdl.spice
.include ../netlist/core.spice
.include ../netlist/pulsegen.spice
.include vctrl.inc

.param vdd=1.8 corner_code=0
.param tedge=100p
.param tau_nominal=119p
.param tarm=25n
.param twindow={256*14*tau_nominal}
.param tclose={tarm+twindow}
.param tshort=3n
.csparam vdd={vdd}

.include ringcount_cosim.inc

* supplies and bias
vdd   vdd 0 {vdd}
vctl  vctrl_src 0 {vctrl}
rctl  vctrl_src vctrl 1k
iref  vdd iref 50u

* one clk edge in pulse mode, then test mode from 15 ns
vclk  clk_src 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 11n {vdd} {11n+tedge} 0)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vdata data_src 0 {vdd}
xbdat data_src 0 0 vdd vdd data sky130_fd_sc_hd__buf_4
vten  ten_src 0 pwl(0 0 15n 0 {15n+tedge} {vdd})
xbten ten_src 0 0 vdd vdd test_en sky130_fd_sc_hd__buf_4
vrstn rstn_src 0 pwl(0 0 5n 0 {5n+tedge} {vdd})
xbrst rstn_src 0 0 vdd vdd rstn_in sky130_fd_sc_hd__buf_4

* tck arms, closes after 256 nominal ring periods, then clocks valid with
* eight 6 ns periods, so the transient can stop soon after the window.
vtck  tck_src 0 pwl(0 0 {tarm} 0 {tarm+tedge} {vdd} {tarm+100n} {vdd} {tarm+100n+tedge} 0
+ {tclose} 0 {tclose+tedge} {vdd} {tclose+1*tshort} {vdd} {tclose+1*tshort+tedge} 0
+ {tclose+2*tshort} 0 {tclose+2*tshort+tedge} {vdd} {tclose+3*tshort} {vdd} {tclose+3*tshort+tedge} 0
+ {tclose+4*tshort} 0 {tclose+4*tshort+tedge} {vdd} {tclose+5*tshort} {vdd} {tclose+5*tshort+tedge} 0
+ {tclose+6*tshort} 0 {tclose+6*tshort+tedge} {vdd} {tclose+7*tshort} {vdd} {tclose+7*tshort+tedge} 0
+ {tclose+8*tshort} 0 {tclose+8*tshort+tedge} {vdd} {tclose+9*tshort} {vdd} {tclose+9*tshort+tedge} 0
+ {tclose+10*tshort} 0 {tclose+10*tshort+tedge} {vdd} {tclose+11*tshort} {vdd} {tclose+11*tshort+tedge} 0
+ {tclose+12*tshort} 0 {tclose+12*tshort+tedge} {vdd} {tclose+13*tshort} {vdd} {tclose+13*tshort+tedge} 0
+ {tclose+14*tshort} 0 {tclose+14*tshort+tedge} {vdd} {tclose+15*tshort} {vdd} {tclose+15*tshort+tedge} 0
+ {tclose+16*tshort} 0 {tclose+16*tshort+tedge} {vdd})
xbtck tck_src 0 0 vdd vdd tck_in sky130_fd_sc_hd__buf_4
vtenl test_en test_en_in 0

* generator and antenna load
xdut vdd 0 clk data vctrl iref test_en outp outn ring_tap pulsegen
rant outp outn 100
cpadp outp 0 0.2p
cpadn outn 0 0.2p

.control
set num_threads=1
let threshold = vdd/2
let settled = 0.9*vdd
save v(xdut.xline.e1) v(xdut.xline.e6) v(tck_in) v(valid_out) v(saturated_out)
+ v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5) v(count_6) v(count_7)
+ v(count_8) v(count_9) v(count_10) v(count_11) v(count_12) v(count_13) v(count_14) v(count_15)
stop when v(valid_out) gt $&settled
tran 1p 560n 0 20p

* pulse-mode stage delay, mean rising delay from e1 to e6
meas tran rise5 trig v(xdut.xline.e1) val=$&threshold rise=1 targ v(xdut.xline.e6) val=$&threshold rise=1
let tau_pulse_ps = rise5/5*1e12

* window between the arming and closing tck edges at the logic
meas tran tck_arm when v(tck_in)=$&threshold rise=1
meas tran tck_close when v(tck_in)=$&threshold rise=2
let window = tck_close - tck_arm

* count at valid
let last = length(time) - 1
let valid_level = v(valid_out)
let saturated_level = v(saturated_out)
let count = 0
let undefined = 0
let bit = 0
while bit lt 16
  let level = v(count_{$&bit})
  if abs(level[last] - threshold) lt vdd/4
    let undefined = 1
  end
  if level[last] gt threshold
    let count = count + 2^bit
  end
  let bit = bit + 1
end
if valid_level[last] lt threshold
  echo "ERROR: valid did not rise"
  quit 1
end
if undefined ne 0
  echo "ERROR: count is undefined"
  quit 1
end
if saturated_level[last] gt threshold
  echo "ERROR: saturated is set"
  quit 1
end

let tau_ring_ps = window/(14*count)*1e12
let delay_error_pct = 100*abs(tau_ring_ps - tau_pulse_ps)/tau_pulse_ps
let valid_ns = time[last]*1e9
echo "count = $&count"
echo "tau_pulse_ps = $&tau_pulse_ps"
echo "tau_ring_ps = $&tau_ring_ps"
echo "delay_error_pct = $&delay_error_pct"
echo "valid_ns = $&valid_ns"
rusage time
.endc

.end
