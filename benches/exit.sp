* test mode exit bench
* ==============================================================================
* exit.sp               stray lobes when test mode is left
* ==============================================================================

.include ../netlist/vcdl.spice
.include ../netlist/core.spice
.include ../netlist/pulsegen.spice
.include vctrl.inc

.param vdd=1.8 corner_code=0
.param period=5n tedge=100p

.include test_logic_cosim.inc

* supplies and bias
vdd   vdd 0 {vdd}
vctl  vctrl_src 0 {vctrl}
rctl  vctrl_src vctrl 1k
iref  vdd iref 10u

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* clk rises at 1 ns and every 5 ns after, and falls 2.5 ns after each rise.
* The sequencer sees test_en two falling edges late, so test mode is entered
* twice: hold at 13.5 ns, sel at 18.5 ns, then test_en falls at 21.5 ns with
* clk high, sel falls at 33.5 ns and hold at 38.5 ns; again hold at 53.5 ns,
* sel at 58.5 ns, test_en falls at 64.5 ns with clk low, sel falls at 78.5 ns
* and hold at 83.5 ns. The pulses of 1, 41 and 86 ns are judged.
vclk  clk_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {period/2-tedge} {period})
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vdata data_src 0 {vdd}
xbdat data_src 0 0 vdd vdd data sky130_fd_sc_hd__buf_4
vrstn rstn_src 0 pwl(0 0 0.3n 0 {0.3n+tedge} {vdd})
xbrst rstn_src 0 0 vdd vdd rstn_in sky130_fd_sc_hd__buf_4
vten  ten_src 0 pwl(0 0 2n 0 {2n+tedge} {vdd} 21.5n {vdd} {21.5n+tedge} 0
+ 43n 0 {43n+tedge} {vdd} 64.5n {vdd} {64.5n+tedge} 0)
xbten ten_src 0 0 vdd vdd test_en_in sky130_fd_sc_hd__buf_4
vtck  tck_src 0 0
xbtck tck_src 0 0 vdd vdd tck_in sky130_fd_sc_hd__buf_4

* sel and hold from the sequencer through the kit's buffer
xbsel sel_logic  0 0 vdd vdd sel  sky130_fd_sc_hd__buf_4
xbhld hold_logic 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Generator and loads
* ------------------------------------------------------------------------------

xdut vdd 0 clk data vctrl iref sel hold outp outn ring_tap pulsegen
rant outp outn 100
cpadp outp 0 0.2p
cpadn outn 0 0.2p
cring ring_tap 0 5f

.save v(clk) v(test_en_in) v(sel) v(hold) v(outp) v(outn)

* ------------------------------------------------------------------------------
* Step control
* ------------------------------------------------------------------------------

* ngspice holds trtol at 1 where XSPICE devices are present unless xtrtol
* lifts that limit. The reference pulse and each exit with the pulse after it
* run at trtol 1, and the spans between them at 7. The direct operating point
* fails on this circuit, so noopiter starts with gmin stepping. KLU is
* faster than the default sparse solver here.
.options xtrtol=7 trtol=1 noopiter klu
.tran 1p 89.5n 0 500p

.control
set num_threads=1
* Each span ends at the first step past its end, since a stop when time
* equals a value can be missed.
stop when time > 3n
run
compose span_end   values 33n 42.5n 78n 89.5n
compose span_trtol values 7   1     7   1
let span = 0
while span < length(span_end)
  delete all
  let tolerance = span_trtol[span]
  let next = span_end[span]
  option trtol=$&tolerance
  stop when time > $&next
  resume
  let span = span + 1
end

set wr_singlescale
set wr_vecnames
wrdata exit.dat v(clk) v(test_en_in) v(sel) v(hold) v(outp) v(outn)
rusage time accept
.endc

.end
