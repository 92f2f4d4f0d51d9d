* output pole deck
* ==============================================================================
* output_pole.sp        differential output impedance during lobe 2
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd  0    {vdd}
iref  vdd  iref 10u
xbias iref vbias vdd 0 weight_bias

* ------------------------------------------------------------------------------
* Taps held as during lobe 2, data 1
* ------------------------------------------------------------------------------
* t0 to t2 have fallen and t3 has not, so p2 alone is high.
vlow  low_src  0 0
vhigh high_src 0 {vdd}
xbt0  low_src  0 0 vdd vdd t0 sky130_fd_sc_hd__buf_4
xbt1  low_src  0 0 vdd vdd t1 sky130_fd_sc_hd__buf_4
xbt2  low_src  0 0 vdd vdd t2 sky130_fd_sc_hd__buf_4
xbt3  high_src 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_4
xbt4  high_src 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_4
xbt5  high_src 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_4
xbt6  high_src 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_4
xbt7  high_src 0 0 vdd vdd t7 sky130_fd_sc_hd__buf_4
xbdp  high_src 0 0 vdd vdd dp sky130_fd_sc_hd__buf_4
xbdn  low_src  0 0 vdd vdd dn sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* Core and antenna load
* ------------------------------------------------------------------------------
xcore t0 t1 t2 t3 t4 t5 t6 t7 dp dn vbias outp outn vdd 0 core
rant  outp outn 100
cpadp outp 0 0.2p
cpadn outn 0 0.2p

* half an amp into outp and half out of outn, so v(outp, outn) reads Z_d
iinp  0    outp dc 0 ac 0.5
iinn  outn 0    dc 0 ac 0.5

.control
set num_threads=1
ac dec 40 1e7 2e10
let zd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata output_pole.dat zd
rusage time
.endc

.end
