* ring test bench
* ==============================================================================
* ringtest.sp           ring-mode stage delay against pulse mode
* ==============================================================================

.include ../netlist/vcdl.spice
.include ../netlist/core.spice
.include ../netlist/pulsegen.spice
.include vctrl.inc

.param vdd=1.8 corner_code=0
.param tedge       = 100p
.param half_stages = 13
.param tau_nominal = 119p
.param periods     = 96
.param tarm        = 45n
.param twindow     = {periods*half_stages*tau_nominal}
.param tclose      = {tarm+twindow}
.param thigh       = 3.2n
.param tlow        = 1.6n
.csparam vdd       = {vdd}
.csparam half_stages = {half_stages}

.include test_logic_cosim.inc

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}
vctl  vctrl_src 0 {vctrl}
rctl  vctrl_src vctrl 1k
iref  vdd iref 10u

* ------------------------------------------------------------------------------
* Pulse mode, then test mode through the sequencer
* ------------------------------------------------------------------------------

* The rising clk edge at 1 ns fires one pulse, on which tau is measured.
* test_en rises at 3 ns and passes the sequencer's synchroniser on the
* falling clk edges of 6 and 16 ns, hold rises at 26 ns and sel, which also
* enables the counter, at 36 ns.
vclk  clk_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {5n-tedge} 10n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vdata data_src 0 {vdd}
xbdat data_src 0 0 vdd vdd data sky130_fd_sc_hd__buf_4
vrstn rstn_src 0 pwl(0 0 0.3n 0 {0.3n+tedge} {vdd})
xbrst rstn_src 0 0 vdd vdd rstn_in sky130_fd_sc_hd__buf_4
vten  ten_src 0 pwl(0 0 3n 0 {3n+tedge} {vdd})
xbten ten_src 0 0 vdd vdd test_en_in sky130_fd_sc_hd__buf_4
xbsel sel_logic  0 0 vdd vdd sel  sky130_fd_sc_hd__buf_4
xbhld hold_logic 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4

* tck arms 9 ns after sel and closes after 96 nominal ring periods. It stays
* high for two ring periods after the closing edge, so that the samplers see
* it, and then runs at 4.8 ns, repeated to the end, to clock valid, which
* rises on the third tck edge after the count is done.
vtck  tck_src 0 pwl(0 0 {tarm} 0 {tarm+tedge} {vdd} {tarm+50n} {vdd} {tarm+50n+tedge} 0
+ {tclose} 0 {tclose+tedge} {vdd} {tclose+thigh} {vdd} {tclose+thigh+tedge} 0
+ {tclose+thigh+tlow} 0) r={tclose}
xbtck tck_src 0 0 vdd vdd tck_in sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Generator and loads
* ------------------------------------------------------------------------------

xdut vdd 0 clk data vctrl iref sel hold outp outn ring_tap pulsegen
rant outp outn 100
cpadp outp 0 0.2p
cpadn outn 0 0.2p
cring ring_tap 0 5f

.control
set num_threads=1
let threshold = vdd/2
let settled = 0.9*vdd
save v(xdut.xline.e1) v(xdut.xline.e6) v(tck_in) v(valid_out) v(saturated_out)
+ v(outp) v(outn)
+ v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5) v(count_6) v(count_7)
+ v(count_8) v(count_9) v(count_10) v(count_11) v(count_12) v(count_13) v(count_14) v(count_15)
stop when v(valid_out) gt $&settled
tran 1p 300n 0 20p

* ------------------------------------------------------------------------------
* Pulse-mode stage delay
* ------------------------------------------------------------------------------

* e1 to e6 on their first falling edge, the pulse-forming edge after rising clk
meas tran fall5 trig v(xdut.xline.e1) val=$&threshold fall=1 targ v(xdut.xline.e6) val=$&threshold fall=1
let tau_pulse_ps = fall5/5*1e12

* ------------------------------------------------------------------------------
* Window and count
* ------------------------------------------------------------------------------

meas tran tck_arm when v(tck_in)=$&threshold rise=1
meas tran tck_close when v(tck_in)=$&threshold rise=2
let window = tck_close - tck_arm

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

* ------------------------------------------------------------------------------
* Output while held
* ------------------------------------------------------------------------------

* The pairs are held off from 26 ns, so the pulse of the 31 ns clk edge and
* the ring itself must leave the output quiet.
let output_diff = v(outp) - v(outn)
meas tran held_pp pp output_diff from=30n to=$&tck_close
let held_mv = 1e3*held_pp

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------

let tau_ring_ps = window/(half_stages*count)*1e12
let delay_error_pct = 100*abs(tau_ring_ps - tau_pulse_ps)/tau_pulse_ps
let window_ns = window*1e9
let valid_ns = time[last]*1e9
echo "count = $&count"
echo "window_ns = $&window_ns"
echo "tau_pulse_ps = $&tau_pulse_ps"
echo "tau_ring_ps = $&tau_ring_ps"
echo "delay_error_pct = $&delay_error_pct"
echo "held_mv = $&held_mv"
echo "valid_ns = $&valid_ns"
rusage time
.endc

.end
