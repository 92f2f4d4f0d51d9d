* lobe cell bench
* ==============================================================================
* lobe_cell.sp        output stage block bench
* ==============================================================================

.include ../build/xschem/lobe_outer.spice
.include ../build/xschem/lobe_inner.spice
.include ../build/xschem/lobe_centre.spice
.include ../build/xschem/out_load.spice

.param vdd=1.8

.include test_logic_cosim.inc

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
.param tw     = 119p
.param te     = 20p
.param ttrain1 = 2n
.param ttrain2 = 5n
.param tdrise = 1n
.param tdfall = 4n

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
VDD   vdd   0     {vdd}
IREF  vdd   iref  10u
XBIAS iref vbias vdd 0 weight_bias

* ------------------------------------------------------------------------------
* Data path
* ------------------------------------------------------------------------------
VDATA  data_in 0 pwl(0 0 {tdrise-25p} 0 {tdrise+25p} {vdd} {tdfall-25p} {vdd} {tdfall+25p} 0)
XBUFD  data_in 0 0 vdd vdd data    sky130_fd_sc_hd__buf_4
XBUFH  hold_logic 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Test logic, pulse mode
* ------------------------------------------------------------------------------
* hold comes from the sequencer, which needs clk and reset; no line is
* present, so ring_tap is tied low.
VCLK   clk_src  0 pulse(0 {vdd} 0.5n {te} {te} 2.5n 6n)
XBUFC  clk_src  0 0 vdd vdd clk        sky130_fd_sc_hd__buf_4
VRSTN  rstn_src 0 pwl(0 0 100p 0 {100p+te} {vdd})
XBUFR  rstn_src 0 0 vdd vdd rstn_in    sky130_fd_sc_hd__buf_4
VTEN   ten_src  0 0
XBUFT  ten_src  0 0 vdd vdd test_en_in sky130_fd_sc_hd__buf_4
VTCK   tck_src  0 0
XBUFK  tck_src  0 0 vdd vdd tck_in     sky130_fd_sc_hd__buf_4
VRING  ring_tap 0 0
XDRV   data hold dp dn vdd 0 data_driver

* ------------------------------------------------------------------------------
* Lobe pulses
* ------------------------------------------------------------------------------
* Each pn is a 20 ps edged pulse behind 50 ohm, one slot of tw per lobe, two trains.
.param s0 = 0
.param s1 = {tw}
.param s2 = {2*tw}
.param s3 = {3*tw}
.param s4 = {4*tw}
.param s5 = {5*tw}
.param s6 = {6*tw}
VP0 pn0_src 0 pwl(0 0 {ttrain1+s0-te/2} 0 {ttrain1+s0+te/2} {vdd} {ttrain1+s1-te/2} {vdd} {ttrain1+s1+te/2} 0
+ {ttrain2+s0-te/2} 0 {ttrain2+s0+te/2} {vdd} {ttrain2+s1-te/2} {vdd} {ttrain2+s1+te/2} 0)
VP1 pn1_src 0 pwl(0 0 {ttrain1+s1-te/2} 0 {ttrain1+s1+te/2} {vdd} {ttrain1+s2-te/2} {vdd} {ttrain1+s2+te/2} 0
+ {ttrain2+s1-te/2} 0 {ttrain2+s1+te/2} {vdd} {ttrain2+s2-te/2} {vdd} {ttrain2+s2+te/2} 0)
VP2 pn2_src 0 pwl(0 0 {ttrain1+s2-te/2} 0 {ttrain1+s2+te/2} {vdd} {ttrain1+s3-te/2} {vdd} {ttrain1+s3+te/2} 0
+ {ttrain2+s2-te/2} 0 {ttrain2+s2+te/2} {vdd} {ttrain2+s3-te/2} {vdd} {ttrain2+s3+te/2} 0)
VP3 pn3_src 0 pwl(0 0 {ttrain1+s3-te/2} 0 {ttrain1+s3+te/2} {vdd} {ttrain1+s4-te/2} {vdd} {ttrain1+s4+te/2} 0
+ {ttrain2+s3-te/2} 0 {ttrain2+s3+te/2} {vdd} {ttrain2+s4-te/2} {vdd} {ttrain2+s4+te/2} 0)
VP4 pn4_src 0 pwl(0 0 {ttrain1+s4-te/2} 0 {ttrain1+s4+te/2} {vdd} {ttrain1+s5-te/2} {vdd} {ttrain1+s5+te/2} 0
+ {ttrain2+s4-te/2} 0 {ttrain2+s4+te/2} {vdd} {ttrain2+s5-te/2} {vdd} {ttrain2+s5+te/2} 0)
VP5 pn5_src 0 pwl(0 0 {ttrain1+s5-te/2} 0 {ttrain1+s5+te/2} {vdd} {ttrain1+s6-te/2} {vdd} {ttrain1+s6+te/2} 0
+ {ttrain2+s5-te/2} 0 {ttrain2+s5+te/2} {vdd} {ttrain2+s6-te/2} {vdd} {ttrain2+s6+te/2} 0)
RP0 pn0_src pn0 50
RP1 pn1_src pn1 50
RP2 pn2_src pn2 50
RP3 pn3_src pn3 50
RP4 pn4_src pn4 50
RP5 pn5_src pn5 50

* ------------------------------------------------------------------------------
* Lobes
* ------------------------------------------------------------------------------
* Odd lobes swap outp and outn. Each vss goes through its own 0 V sense source.
X0 pn0 dp dn vbias outp outn vss0 lobe_outer
X1 pn1 dp dn vbias outn outp vss1 lobe_inner
X2 pn2 dp dn vbias outp outn vss2 lobe_centre
X3 pn3 dp dn vbias outn outp vss3 lobe_centre
X4 pn4 dp dn vbias outp outn vss4 lobe_inner
X5 pn5 dp dn vbias outn outp vss5 lobe_outer
VS0 vss0 0 0
VS1 vss1 0 0
VS2 vss2 0 0
VS3 vss3 0 0
VS4 vss4 0 0
VS5 vss5 0 0

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
XLOAD vdd outp outn out_load
RANT  outp outn 100
CPADP outp 0    0.2p
CPADN outn 0    0.2p

.save v(vdd) v(outp) v(outn) v(vbias) v(dp) v(dn) v(x0.tail) v(x1.tail) v(x2.tail) v(x3.tail) v(x4.tail) v(x5.tail)
+ i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5)

* KLU is faster than the default sparse solver here.
.options trtol=0.5 klu

.control
set num_threads=1
* No figure reads the second train, so the run stops where it starts. The
* falling data edge reaches dp and dn only 0.56 ns after its source at ss_cold.
tran 1p 5n 0 5p

* ------------------------------------------------------------------------------
* Lobe windows
* ------------------------------------------------------------------------------
* Each window runs from 30 ps after the rising pn edge to 12 ps before the falling one,
* so the gate charge of the tail switch stays out of the current reading.
meas tran i0a max i(vs0)       from=2.030n to=2.107n
meas tran t0a min v(x0.tail)   from=2.030n to=2.107n
meas tran i1a max i(vs1)       from=2.149n to=2.226n
meas tran t1a min v(x1.tail)   from=2.149n to=2.226n
meas tran i2a max i(vs2)       from=2.268n to=2.345n
meas tran t2a min v(x2.tail)   from=2.268n to=2.345n
meas tran i3a max i(vs3)       from=2.387n to=2.464n
meas tran t3a min v(x3.tail)   from=2.387n to=2.464n
meas tran i4a max i(vs4)       from=2.506n to=2.583n
meas tran t4a min v(x4.tail)   from=2.506n to=2.583n
meas tran i5a max i(vs5)       from=2.625n to=2.702n
meas tran t5a min v(x5.tail)   from=2.625n to=2.702n

* ------------------------------------------------------------------------------
* Drains and bias
* ------------------------------------------------------------------------------
meas tran pa min v(outp)  from=2n to=2.9n
meas tran na min v(outn)  from=2n to=2.9n
meas tran vba  find v(vbias) at=1.95n
meas tran vbla min v(vbias) from=2n to=2.9n
meas tran vbha max v(vbias) from=2n to=2.9n

* ------------------------------------------------------------------------------
* Data edges
* ------------------------------------------------------------------------------
meas tran vsup find v(vdd) at=0.5n
let half = vsup/2
meas tran dpr when v(dp)=$&half rise=1
meas tran dnf when v(dn)=$&half fall=1
meas tran dpf when v(dp)=$&half fall=1
meas tran dnr when v(dn)=$&half rise=1

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------
* Each figure is printed on its own and judged on its own.
let ipeak_lobe0_ma = 1e3*i0a
let ipeak_lobe1_ma = 1e3*i1a
let ipeak_lobe2_ma = 1e3*i2a
let ipeak_lobe3_ma = 1e3*i3a
let ipeak_lobe4_ma = 1e3*i4a
let ipeak_lobe5_ma = 1e3*i5a
let vtail_lobe2 = t2a
let vdrain_outp = pa
let vdrain_outn = na
let kick_up_mv = 1e3*(vbha - vba)
let kick_down_mv = 1e3*(vba - vbla)
let skew_rise_ps = 1e12*abs(dpr - dnf)
let skew_fall_ps = 1e12*abs(dpf - dnr)
echo "ipeak_lobe0_ma = $&ipeak_lobe0_ma"
echo "ipeak_lobe1_ma = $&ipeak_lobe1_ma"
echo "ipeak_lobe2_ma = $&ipeak_lobe2_ma"
echo "ipeak_lobe3_ma = $&ipeak_lobe3_ma"
echo "ipeak_lobe4_ma = $&ipeak_lobe4_ma"
echo "ipeak_lobe5_ma = $&ipeak_lobe5_ma"
echo "vtail_lobe2 = $&vtail_lobe2"
echo "vdrain_outp = $&vdrain_outp"
echo "vdrain_outn = $&vdrain_outn"
echo "kick_up_mv = $&kick_up_mv"
echo "kick_down_mv = $&kick_down_mv"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
rusage time accept
.endc

.end
