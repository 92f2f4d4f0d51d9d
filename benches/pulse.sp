* pulse bench
* ==============================================================================
* pulse.sp              BPSK pulses 1, 0, 1, 0 into 100 ohm
* ==============================================================================

.include ../netlist/vcdl.spice
.include ../netlist/core.spice
.include ../netlist/pulsegen.spice
.include vctrl.inc

.param vdd=1.8 corner_code=0
.param period=20n tedge=100p
.csparam vdd={vdd}

.include test_logic_cosim.inc

* supplies and bias
vdd   vdd 0 {vdd}
vctl  vctrl_src 0 {vctrl}
rctl  vctrl_src vctrl 1k
iref  vdd iref 10u

* clk, data and the test logic's inputs through the kit's buffer
vclk  clk_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {period/2-tedge} {period})
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vdata data_src 0 pwl(0 {vdd} 11n {vdd} {11n+tedge} 0 31n 0 {31n+tedge} {vdd} 51n {vdd} {51n+tedge} 0)
xbdat data_src 0 0 vdd vdd data sky130_fd_sc_hd__buf_4
vrstn rstn_src 0 pwl(0 0 0.3n 0 {0.3n+tedge} {vdd})
xbrst rstn_src 0 0 vdd vdd rstn_in sky130_fd_sc_hd__buf_4
vten  ten_src 0 0
xbten ten_src 0 0 vdd vdd test_en_in sky130_fd_sc_hd__buf_4
vtck  tck_src 0 0
xbtck tck_src 0 0 vdd vdd tck_in sky130_fd_sc_hd__buf_4

* sel and hold from the sequencer through the kit's buffer
xbsel sel_logic  0 0 vdd vdd sel  sky130_fd_sc_hd__buf_4
xbhld hold_logic 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4

* generator and antenna load
xdut vdd 0 clk data vctrl iref sel hold outp outn ring_tap pulsegen
rant outp outn 100
cpadp outp 0 0.2p
cpadn outn 0 0.2p
cring ring_tap 0 5f

* The drawn core is extracted flat, so its inner nets read xlobe2_tail.
.save v(clk) v(outp) v(outn) v(xdut.xcore.xlobe2_tail) v(sel) v(hold)

* ------------------------------------------------------------------------------
* Step control
* ------------------------------------------------------------------------------

* ngspice holds trtol at 1 where XSPICE devices are present unless xtrtol
* lifts that limit, so the idle spans run at 7 and the spans below are
* tightened from the control block. The direct operating point fails on this
* circuit and leaves dynamic gmin stepping to fail after it, so noopiter
* starts with gmin stepping, which reaches the same point in a sixth of the
* iterations. KLU takes a fifth less time than the default sparse solver here
* for the same figures.
.options xtrtol=7 trtol=7 noopiter klu
.tran 1p 81.5n 0 2n

.control
set num_threads=1

* The judged pulses at 41 and 61 ns run at trtol 0.15, and the pulse at 21 ns
* and the data edges at 31 and 51 ns at 1, so that the +1 and -1 pulses carry
* the same numerical history. A stop when time equals a value can be missed
* once a step lands just off it, so each span ends at the first step past its
* end, which the clk and data sources' corners keep ahead of the next edge.
stop when time > 20.5n
run
compose span_end   values 23.5n 30.5n 33.5n 40.5n 43.5n 50.5n 53.5n 60.5n 63.5n 81.5n
compose span_trtol values 1     7     1     7     0.15  7     1     7     0.15  7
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
wrdata pulse.dat v(clk) v(outp) v(outn)
meas tran vdrain_low_pos min v(outp) from=41n to=43n
meas tran vdrain_low_neg min v(outn) from=61n to=63n
echo "vdrain_min_pos = $&vdrain_low_pos"
echo "vdrain_min_neg = $&vdrain_low_neg"
meas tran vtail_low min v(xdut.xcore.xlobe2_tail) from=41n to=43n
echo "vtail_min = $&vtail_low"
meas tran sel_max max v(sel)
meas tran hold_max max v(hold)
echo "sel_max = $&sel_max"
echo "hold_max = $&hold_max"
rusage time accept
.endc

.end
