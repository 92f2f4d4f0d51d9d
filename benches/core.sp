* core bench
* ==============================================================================
* core.sp             drawn core alone, one +1 pulse into the antenna load
* ==============================================================================

.include ../build/xschem/weight_bias.spice
.include ../build/xschem/tap_buffer.spice

.param vdd=1.8

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param tau    = 119p
.param te     = 40p
.param tfall  = 1n
.param trise  = 3n

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
VDD   vdd   0     {vdd}
IREF  vdd   iref  10u
XBIAS iref vbias vdd 0 weight_bias

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
* Tap k falls at tfall + k*tau and every tap rises again at trise. Each tap
* is driven by the line's own tap buffer, since the pass devices dump the
* charge of z into the tap and the PDK's buffer alone is too weak at ss_cold.
.param f0 = {tfall}
.param f1 = {tfall + tau}
.param f2 = {tfall + 2*tau}
.param f3 = {tfall + 3*tau}
.param f4 = {tfall + 4*tau}
.param f5 = {tfall + 5*tau}
.param f6 = {tfall + 6*tau}
.param f7 = {tfall + 7*tau}
VT0 t0_in 0 pwl(0 {vdd} {f0-te/2} {vdd} {f0+te/2} 0 {trise-te/2} 0 {trise+te/2} {vdd})
VT1 t1_in 0 pwl(0 {vdd} {f1-te/2} {vdd} {f1+te/2} 0 {trise-te/2} 0 {trise+te/2} {vdd})
VT2 t2_in 0 pwl(0 {vdd} {f2-te/2} {vdd} {f2+te/2} 0 {trise-te/2} 0 {trise+te/2} {vdd})
VT3 t3_in 0 pwl(0 {vdd} {f3-te/2} {vdd} {f3+te/2} 0 {trise-te/2} 0 {trise+te/2} {vdd})
VT4 t4_in 0 pwl(0 {vdd} {f4-te/2} {vdd} {f4+te/2} 0 {trise-te/2} 0 {trise+te/2} {vdd})
VT5 t5_in 0 pwl(0 {vdd} {f5-te/2} {vdd} {f5+te/2} 0 {trise-te/2} 0 {trise+te/2} {vdd})
VT6 t6_in 0 pwl(0 {vdd} {f6-te/2} {vdd} {f6+te/2} 0 {trise-te/2} 0 {trise+te/2} {vdd})
VT7 t7_in 0 pwl(0 {vdd} {f7-te/2} {vdd} {f7+te/2} 0 {trise-te/2} 0 {trise+te/2} {vdd})
XBT0 t0_in 0 0 vdd vdd t0_buf sky130_fd_sc_hd__buf_4
XTB0 t0_buf t0 vdd 0 tap_buffer
XBT1 t1_in 0 0 vdd vdd t1_buf sky130_fd_sc_hd__buf_4
XTB1 t1_buf t1 vdd 0 tap_buffer
XBT2 t2_in 0 0 vdd vdd t2_buf sky130_fd_sc_hd__buf_4
XTB2 t2_buf t2 vdd 0 tap_buffer
XBT3 t3_in 0 0 vdd vdd t3_buf sky130_fd_sc_hd__buf_4
XTB3 t3_buf t3 vdd 0 tap_buffer
XBT4 t4_in 0 0 vdd vdd t4_buf sky130_fd_sc_hd__buf_4
XTB4 t4_buf t4 vdd 0 tap_buffer
XBT5 t5_in 0 0 vdd vdd t5_buf sky130_fd_sc_hd__buf_4
XTB5 t5_buf t5 vdd 0 tap_buffer
XBT6 t6_in 0 0 vdd vdd t6_buf sky130_fd_sc_hd__buf_4
XTB6 t6_buf t6 vdd 0 tap_buffer
XBT7 t7_in 0 0 vdd vdd t7_buf sky130_fd_sc_hd__buf_4
XTB7 t7_buf t7 vdd 0 tap_buffer

* ------------------------------------------------------------------------------
* Data, held at +1
* ------------------------------------------------------------------------------
VDP  dp_in 0 {vdd}
VDN  dn_in 0 0
XBDP dp_in 0 0 vdd vdd dp sky130_fd_sc_hd__buf_4
XBDN dn_in 0 0 vdd vdd dn sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Core and antenna
* ------------------------------------------------------------------------------
XCORE t0 t1 t2 t3 t4 t5 t6 t7 dp dn vbias outp outn vdd 0 core
RANT  outp outn 100
CPADP outp 0    0.2p
CPADN outn 0    0.2p

.save v(outp) v(outn)

.control
set num_threads=1
tran 1p 2.4n 0 5p
let vdiff = v(outp) - v(outn)
meas tran vmax max vdiff from=0.9n to=2.2n
meas tran vmin min vdiff from=0.9n to=2.2n
let vpp = vmax - vmin
echo "vpp_core = $&vpp"
rusage time
.endc

.end
