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
* Against a 1 ps run, a 20 ps ceiling with trtol 0.5 moves the latency of
* both pulses by 0.5 ps and vpp_diff by 0.03 %, and keeps the nominal sum at
* 0.02 %, at a seventh of the reference's CPU time.
.options trtol=0.5
.tran 1p 81.5n 0 20p

.control
set num_threads=1
run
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
rusage time
.endc

.end
