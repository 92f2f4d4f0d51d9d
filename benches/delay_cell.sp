* delay cell bench
* ==============================================================================
* delay_cell.sp         stage delay against vctrl, real tap loads
* ==============================================================================

.include ../netlist/vcdl.spice
.include ../netlist/core.spice
.include vctrl.inc

.param vdd=1.8 corner_code=0
.param tedge=30p

.include test_logic_cosim.inc

* ------------------------------------------------------------------------------
* Supplies and drive
* ------------------------------------------------------------------------------
vdd   vdd      0 {vdd}
vctl  vctrl_src 0 {vctrl}
rctl  vctrl_src vctrl 1k
rctlf vdd      vctrl_full 1k
iref  vdd      iref 10u
ireff vdd      ireff 10u

* clk rises at 0.2 ns, so the edges fall, and falls at 2.2 ns
vclk  clk_src  0 pulse(0 {vdd} 200p {tedge} {tedge} 2n 8n)
xbclk clk_src  0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* test logic inputs, test_en low
vrstn rstn_src 0 pwl(0 0 100p 0 {100p+tedge} {vdd})
xbrst rstn_src 0 0 vdd vdd rstn_in sky130_fd_sc_hd__buf_4
vten  ten_src  0 0
xbten ten_src  0 0 vdd vdd test_en_in sky130_fd_sc_hd__buf_4
vtck  tck_src  0 0
xbtck tck_src  0 0 vdd vdd tck_in sky130_fd_sc_hd__buf_4
xbsel sel_logic 0 0 vdd vdd sel sky130_fd_sc_hd__buf_4

vdp   dp_src   0 {vdd}
xbdp  dp_src   0 0 vdd vdd dp sky130_fd_sc_hd__buf_4
vdn   dn_src   0 0
xbdn  dn_src   0 0 vdd vdd dn sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Line with its real tap loads
* ------------------------------------------------------------------------------
xline clk sel vctrl t0 t1 t2 t3 t4 t5 t6 t7 ring_tap vdd 0 vcdl
xcore t0 t1 t2 t3 t4 t5 t6 t7 dp dn vbias outp outn vdd 0 core
xbias iref vbias vdd 0 weight_bias
cring ring_tap 0 5f
cpadp outp 0 0.2p
cpadn outn 0 0.2p
rant  outp outn 100

* A second line with its own loads runs unstarved, vctrl at vdd, in the same
* transient.
xlinef clk sel vctrl_full u0 u1 u2 u3 u4 u5 u6 u7 ring_tapf vdd 0 vcdl
xcoref u0 u1 u2 u3 u4 u5 u6 u7 dp dn vbiasf outpf outnf vdd 0 core
xbiasf ireff vbiasf vdd 0 weight_bias
cringf ring_tapf 0 5f
cpadpf outpf 0 0.2p
cpadnf outnf 0 0.2p
rantf  outpf outnf 100

.save v(xline.e1) v(xline.e6) v(xlinef.e1) v(xlinef.e6) v(t3) v(vdd)
* At the default trtol the tap edges read up to 0.6 ps long against a 1 ps
* run. trtol 0.5 holds them within 0.3 ps. The direct operating point fails
* on the two lines, so noopiter starts with gmin stepping. KLU is faster than
* the default sparse solver here.
.options trtol=0.5 noopiter klu
.tran 1p 4.2n 0 5p

.control
set num_threads=1
run
let half = v(vdd)[0]/2
let low  = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9

* ------------------------------------------------------------------------------
* Stage delay, e1 to e6, at the corner's vctrl
* ------------------------------------------------------------------------------
meas tran fall5 trig v(xline.e1) val=$&half fall=1 targ v(xline.e6) val=$&half fall=1
meas tran rise5 trig v(xline.e1) val=$&half rise=1 targ v(xline.e6) val=$&half rise=1
let tau_fall_ps   = fall5/5*1e12
let tau_rise_ps   = rise5/5*1e12
let rise_fall_pct = 200*abs(rise5-fall5)/(rise5+fall5)
echo "tau_fall_ps = $&tau_fall_ps"
echo "tau_rise_ps = $&tau_rise_ps"
echo "rise_fall_pct = $&rise_fall_pct"

* ------------------------------------------------------------------------------
* Tap edges, 10 to 90 percent
* ------------------------------------------------------------------------------
meas tran tap_rise trig v(t3) val=$&low rise=1 targ v(t3) val=$&high rise=1
meas tran tap_fall trig v(t3) val=$&high fall=1 targ v(t3) val=$&low fall=1
let tap_rise_ps = tap_rise*1e12
let tap_fall_ps = tap_fall*1e12
echo "tap_rise_ps = $&tap_rise_ps"
echo "tap_fall_ps = $&tap_fall_ps"

* ------------------------------------------------------------------------------
* Unstarved stage, vctrl at vdd
* ------------------------------------------------------------------------------
meas tran fall5_full trig v(xlinef.e1) val=$&half fall=1 targ v(xlinef.e6) val=$&half fall=1
let tau_unstarved_ps = fall5_full/5*1e12
echo "tau_unstarved_ps = $&tau_unstarved_ps"
rusage time accept
.endc

.end
