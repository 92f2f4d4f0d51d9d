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
.param period      = 5n
.param half_stages = 13
.param tau_nominal = 119p
.param periods     = 68
.param tarm        = 29n
.param twindow     = {periods*half_stages*tau_nominal}
.param tclose      = {tarm+twindow}
.param thigh       = 5n
.param tcycle      = 4.5n
.param tclock      = {tclose+thigh+tcycle/2}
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
* test_en rises at 2 ns and passes the sequencer's synchroniser on the
* falling clk edges of 3.5 and 8.5 ns, hold rises at 13.5 ns and sel, which
* also releases the counter, at 18.5 ns.
vclk  clk_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {period/2-tedge} {period})
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vdata data_src 0 {vdd}
xbdat data_src 0 0 vdd vdd data sky130_fd_sc_hd__buf_4
vrstn rstn_src 0 pwl(0 0 0.3n 0 {0.3n+tedge} {vdd})
xbrst rstn_src 0 0 vdd vdd rstn_in sky130_fd_sc_hd__buf_4
vten  ten_src 0 pwl(0 0 2n 0 {2n+tedge} {vdd})
xbten ten_src 0 0 vdd vdd test_en_in sky130_fd_sc_hd__buf_4
xbsel sel_logic  0 0 vdd vdd sel  sky130_fd_sc_hd__buf_4
xbhld hold_logic 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4

* The counter takes its first tck sample on the fourth ring_tap rise after
* sel, at 25.0 ns at tt and 27.9 ns at tau = 177 ps, the slowest point of
* the ring count curve, and a rise counts only after a low sample. tck
* therefore arms at 29 ns and closes after 68 nominal ring periods, which
* hold 64.7 real ones at tau = 125 ps. It stays high for 5 ns after the
* closing edge, two ring periods up to tau = 192 ps, so that the samplers
* see it. It then runs at 4.5 ns, the shortest tck period of the production
* test mode (datasheet, section 5), to clock valid, which rises on the third
* tck edge after the count is closed. The count ignores these later rises.
vtck  tck_src 0 pwl(0 0 {tarm} 0 {tarm+tedge} {vdd} {tarm+twindow/2} {vdd}
+ {tarm+twindow/2+tedge} 0
+ {tclose} 0 {tclose+tedge} {vdd} {tclose+thigh} {vdd} {tclose+thigh+tedge} 0
+ {tclock} 0 {tclock+tedge} {vdd} {tclock+tcycle/2} {vdd}
+ {tclock+tcycle/2+tedge} 0 {tclock+tcycle} 0) r={tclock}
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
save v(xdut.xline.e1) v(xdut.xline.e6) v(ring_tap) v(tck_in) v(valid_out)
+ v(saturated_out) v(outp) v(outn)
+ v(count_0) v(count_1) v(count_2) v(count_3) v(count_4) v(count_5) v(count_6) v(count_7)
+ v(count_8) v(count_9) v(count_10) v(count_11) v(count_12) v(count_13) v(count_14) v(count_15)
stop when v(valid_out) gt $&settled

* Solver settings
* XSPICE lowers trtol to 1 in a deck with code models, which rejects about
* one ring-mode step in three. xtrtol restores 7, so the 8 ps ceiling sets
* the step and the ring period stays within 0.1% of a 20 ps, trtol 1 run.
* abstol and vntol are raised only to end the Newton iterations sooner on
* currents and nodes near zero.
option klu abstol=1e-8 vntol=1e-3
set xtrtol=7
tran 1p 200n 0 8p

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
* Ring period from ring_tap
* ------------------------------------------------------------------------------

* Rising vdd/2 crossings of ring_tap inside the window, interpolated
let tap = v(ring_tap)
let before = tap[0,last-1]
let after = tap[1,last]
let time_before = time[0,last-1]
let time_after = time[1,last]
let rising = (before lt threshold) * (after ge threshold)
let inside = rising * (time_after gt tck_arm) * (time_after lt tck_close)
let slope = inside*(after - before) + (1 - inside)
let crossing = time_before + (threshold - before)*(time_after - time_before)/slope
let crossings = mean(inside)*length(inside)
let first_crossing = vecmin(inside*crossing + (1 - inside)*time[last])
let last_crossing = vecmax(inside*crossing)
let ring_period = (last_crossing - first_crossing)/(crossings - 1)

* ------------------------------------------------------------------------------
* Output while held
* ------------------------------------------------------------------------------

* The pairs are held off from 13.5 ns, so the pulse of the 16 ns clk edge and
* the ring itself must leave the output quiet.
let output_diff = v(outp) - v(outn)
meas tran held_pp pp output_diff from=15n to=$&tck_close
let held_mv = 1e3*held_pp

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------

let tau_ring_ps = window/(half_stages*count)*1e12
let delay_error_pct = 100*abs(tau_ring_ps - tau_pulse_ps)/tau_pulse_ps
let window_ns = window*1e9
let ring_period_ps = ring_period*1e12
let valid_ns = time[last]*1e9
echo "count = $&count"
echo "window_ns = $&window_ns"
echo "tau_pulse_ps = $&tau_pulse_ps"
echo "tau_ring_ps = $&tau_ring_ps"
echo "ring_period_ps = $&ring_period_ps"
echo "delay_error_pct = $&delay_error_pct"
echo "held_mv = $&held_mv"
echo "valid_ns = $&valid_ns"
rusage time accept
.endc

.end
