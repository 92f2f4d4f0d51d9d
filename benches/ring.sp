* ring bench
* ==============================================================================
* ring.sp               ring period against the pulse-mode stage delay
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
iref  vdd      iref 10u

* The first clk pulse, from 0.2 to 1.4 ns, gives the pulse-mode edges. The
* sequencer takes test_en through two falling clk edges, raises hold on the
* third and sel on the fourth, at 8.9 ns, after which clk stays low.
vclk  clk_src  0 pwl(0 0 200p 0 {200p+tedge} {vdd} 1.4n {vdd} {1.4n+tedge} 0
+ 2.7n 0 {2.7n+tedge} {vdd} 3.9n {vdd} {3.9n+tedge} 0
+ 5.2n 0 {5.2n+tedge} {vdd} 6.4n {vdd} {6.4n+tedge} 0
+ 7.7n 0 {7.7n+tedge} {vdd} 8.9n {vdd} {8.9n+tedge} 0)
xbclk clk_src  0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
vrstn rstn_src 0 pwl(0 0 50p 0 {50p+tedge} {vdd})
xbrst rstn_src 0 0 vdd vdd rstn_in sky130_fd_sc_hd__buf_4
vten  ten_src  0 pwl(0 0 100p 0 {100p+tedge} {vdd})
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

.save v(xline.e0) v(xline.e1) v(xline.e6) v(vdd) v(sel)
* The direct operating point fails on the line, so noopiter starts with gmin
* stepping. Ring mode steps as in the ringtest bench. trtol goes back to 7
* from the limit of 1 that the XSPICE devices set, so the 7 ps ceiling sets
* every step through the edges, and abstol and vntol are raised.
.options noopiter xtrtol=7 klu abstol=1e-8 vntol=1e-3
.tran 1p 28n 0 7p

.control
set num_threads=1
run
let half = v(vdd)[0]/2

* ------------------------------------------------------------------------------
* Pulse-mode stage delay, falling edge, e1 to e6
* ------------------------------------------------------------------------------
meas tran fall5 trig v(xline.e1) val=$&half fall=1 targ v(xline.e6) val=$&half fall=1
let tau_ps = fall5/5*1e12
echo "tau_ps = $&tau_ps"

* ------------------------------------------------------------------------------
* Ring period
* ------------------------------------------------------------------------------
* The on-chip decoupling of vctrl settles within about 10 ns of ring, so the
* first seven periods after sel are skipped and the next three averaged.
meas tran tsel   when v(sel)=$&half rise=1
meas tran tstart when v(xline.e1)=$&half fall=8 td=$&tsel
meas tran tstop  when v(xline.e1)=$&half fall=11 td=$&tsel
let ring_period_ps = (tstop-tstart)/3*1e12
let ring_error_pct = 100*abs(ring_period_ps-13*tau_ps)/(13*tau_ps)
echo "ring_period_ps = $&ring_period_ps"
echo "ring_error_pct = $&ring_error_pct"
rusage time accept
.endc

.end
