* delay cell noise deck
* ==============================================================================
* delay_noise.sp        noise and edge slope of one half-stage
* ==============================================================================

.include ../../benches/vctrl.inc

.param vdd=1.8 corner_code=0
.param tedge=30p
.csparam half={vdd/2}

* ------------------------------------------------------------------------------
* Supply and delay control
* ------------------------------------------------------------------------------
* The MIM capacitor copies the decoupling of vctrl in stage 0, which filters
* the noise of the bench's 1 kohm source as it does in the line.
vdd   vdd       0 {vdd}
vctl  vctrl_src 0 {vctrl}
rctl  vctrl_src vctrl 1k
xcdec vctrl     0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1

* ------------------------------------------------------------------------------
* Edge: two cells behind the kit's buffer, loaded like e1
* ------------------------------------------------------------------------------
vclk  clk_src 0 pulse(0 {vdd} 200p {tedge} {tedge} 1n 4n)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xdrv  clk   vctrl edge0 vdd 0 delay_cell
xedge edge0 vctrl edge1 vdd 0 delay_cell
xnext edge1 vctrl edge2 vdd 0 delay_cell
xtap  edge1 tap1  vdd 0 tap_buffer
xtapn edge2 tap2  vdd 0 tap_buffer

* ------------------------------------------------------------------------------
* Noise: the same cell held at the trip point of its first half-stage
* ------------------------------------------------------------------------------
* An ideal source sets the operating point, so the noise at mid is that of
* the half-stage, its load and vctrl alone.
vin   hold  0 dc 0.9 ac 1
xcell hold  vctrl quiet1 vdd 0 delay_cell
xqnxt quiet1 vctrl quiet2 vdd 0 delay_cell
xqtap quiet1 qtap1 vdd 0 tap_buffer

.control
set num_threads=1
* The slopes are taken by deriv from the record, so the ceiling is only 2 ps.
tran 1p 2.6n 0 2p
let slope = deriv(v(xedge.mid))
meas tran slope_rise find slope when v(xedge.mid)=$&half rise=1
meas tran slope_fall find slope when v(xedge.mid)=$&half fall=1
echo "slope_rise = $&slope_rise"
echo "slope_fall = $&slope_fall"

* coarse, then fine around the trip point
dc vin 0 2 20m
meas dc coarse when v(xcell.mid)=$&half cross=1
let low = coarse - 0.02
let high = coarse + 0.02
dc vin $&low $&high 0.5m
meas dc trip when v(xcell.mid)=$&half cross=1
echo "trip_v = $&trip"

alter vin dc = $&trip
noise v(xcell.mid) vin dec 20 1e6 1e11
let noise_v = onoise_total
echo "noise_v = $&noise_v"
rusage time accept
.endc

.end
