* energy bench
* ==============================================================================
* energy.sp             energy per pulse at 10 Mpulse/s
* ==============================================================================

.include ../netlist/vcdl.spice
.include ../netlist/core.spice
.include ../netlist/pulsegen.spice
.include vctrl.inc

.param vdd=1.8 corner_code=0
.param period=100n tedge=100p

.include test_logic_cosim.inc

* supplies and bias
vdd   vdd 0 {vdd}
vbuf  vbuf 0 {vdd}
vctl  vctrl_src 0 {vctrl}
rctl  vctrl_src vctrl 1k
iref  vdd iref 10u

* clk, data 1 0 0 1 1 and the test logic's inputs through the kit's buffer
vclk  clk_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {period/2-tedge} {period})
xbclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_4
vdata data_src 0 pwl(0 {vdd} 51n {vdd} {51n+tedge} 0 251n 0 {251n+tedge} {vdd})
xbdat data_src 0 0 vbuf vbuf data sky130_fd_sc_hd__buf_4
vrstn rstn_src 0 pwl(0 0 0.3n 0 {0.3n+tedge} {vdd})
xbrst rstn_src 0 0 vbuf vbuf rstn_in sky130_fd_sc_hd__buf_4
vten  ten_src 0 0
xbten ten_src 0 0 vbuf vbuf test_en_in sky130_fd_sc_hd__buf_4
vtck  tck_src 0 0
xbtck tck_src 0 0 vbuf vbuf tck_in sky130_fd_sc_hd__buf_4

* sel and hold from the sequencer through the kit's buffer
xbsel sel_logic  0 0 vbuf vbuf sel  sky130_fd_sc_hd__buf_4
xbhld hold_logic 0 0 vbuf vbuf hold sky130_fd_sc_hd__buf_4

* generator and antenna load
xdut vdd 0 clk data vctrl iref sel hold outp outn ring_tap pulsegen
rant outp outn 100
cpadp outp 0 0.2p
cpadn outn 0 0.2p
cring ring_tap 0 5f

* The input buffers are the bench's, so they get their own supply.
.save i(vdd) v(vdd) v(clk) v(outp) v(outn)
* Between pulses the supply current is flat, so the ceiling is 500 ps. trtol
* 0.5 sets the step around each pulse and holds fpeak within 1 MHz of a 5 ps
* run, which the default trtol misses by 2 MHz. The direct operating point
* fails on this circuit, so noopiter starts with gmin stepping. KLU is
* faster than the default sparse solver here.
.options trtol=0.5 noopiter klu
.tran 1p 501n 0 500p

.control
set num_threads=1
run

* last pulse, measured by energy_post.py
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(clk) v(outp) v(outn)

* energy over the last four periods
let supply_power = -i(vdd)*v(vdd)
meas tran supply_energy integ supply_power from=101n to=501n
let pulse_energy = supply_energy/4*1e12
echo "pulse_pj = $&pulse_energy"

* idle current in both clk phases, iref included
* An inverter hung on an A+B output would draw crowbar current only while clk
* is high, so the difference between the phases is judged.
meas tran idle_high avg i(vdd) from=130n to=150n
meas tran idle_low avg i(vdd) from=180n to=200n
let idle_high_ua = -idle_high*1e6
let idle_low_ua = -idle_low*1e6
let idle_phase_ua = abs(idle_high_ua - idle_low_ua)
echo "idle_high_ua = $&idle_high_ua"
echo "idle_low_ua = $&idle_low_ua"
echo "idle_phase_ua = $&idle_phase_ua"
rusage time accept
.endc

.end
