* lobe current deck
* ==============================================================================
* lobe_current.sp       drain currents of the six lobe cells
* ==============================================================================

.include ../../build/xschem/lobe_outer.spice
.include ../../build/xschem/lobe_inner.spice
.include ../../build/xschem/lobe_centre.spice

.param vdd=1.8

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Each pn copies the start, width and whole ramps of its p in the combiner
* run, from the start of its train. The model spaces the trains and sets the
* stop time from the stage delay.
.param train1=2n train2=5n stop=6.5n
.csparam stop={stop}
.param start0=0p width0=119p rampr0=50p rampf0=35p
.param start1=119p width1=119p rampr1=50p rampf1=35p
.param start2=238p width2=119p rampr2=50p rampf2=35p
.param start3=357p width3=119p rampr3=50p rampf3=35p
.param start4=476p width4=119p rampr4=50p rampf4=35p
.param start5=595p width5=119p rampr5=50p rampf5=35p

* Drains held at the common-mode level of a weight-1 lobe, half of 9 mA through R_D
.param vdrop=0.675

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
VDD   vdd   0     {vdd}
IREF  vdd   iref  10u
XBIAS iref vbias vdd 0 weight_bias

* ------------------------------------------------------------------------------
* Data path, data 1 for the first train and 0 for the second
* ------------------------------------------------------------------------------
VDATA  data_in 0 pwl(0 0 {train1-1n-25p} 0 {train1-1n+25p} {vdd} {train2-1n-25p} {vdd} {train2-1n+25p} 0)
VHOLD  hold_in 0 0
XBUFD  data_in 0 0 vdd vdd data sky130_fd_sc_hd__buf_4
XBUFH  hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4
XDRV   data hold dp dn vdd 0 data_driver

* ------------------------------------------------------------------------------
* Lobe pulses behind 50 ohm
* ------------------------------------------------------------------------------
VP0 pn0_src 0 pwl(0 0 {train1+start0-rampr0/2} 0 {train1+start0+rampr0/2} {vdd} {train1+start0+width0-rampf0/2} {vdd} {train1+start0+width0+rampf0/2} 0
+ {train2+start0-rampr0/2} 0 {train2+start0+rampr0/2} {vdd} {train2+start0+width0-rampf0/2} {vdd} {train2+start0+width0+rampf0/2} 0)
VP1 pn1_src 0 pwl(0 0 {train1+start1-rampr1/2} 0 {train1+start1+rampr1/2} {vdd} {train1+start1+width1-rampf1/2} {vdd} {train1+start1+width1+rampf1/2} 0
+ {train2+start1-rampr1/2} 0 {train2+start1+rampr1/2} {vdd} {train2+start1+width1-rampf1/2} {vdd} {train2+start1+width1+rampf1/2} 0)
VP2 pn2_src 0 pwl(0 0 {train1+start2-rampr2/2} 0 {train1+start2+rampr2/2} {vdd} {train1+start2+width2-rampf2/2} {vdd} {train1+start2+width2+rampf2/2} 0
+ {train2+start2-rampr2/2} 0 {train2+start2+rampr2/2} {vdd} {train2+start2+width2-rampf2/2} {vdd} {train2+start2+width2+rampf2/2} 0)
VP3 pn3_src 0 pwl(0 0 {train1+start3-rampr3/2} 0 {train1+start3+rampr3/2} {vdd} {train1+start3+width3-rampf3/2} {vdd} {train1+start3+width3+rampf3/2} 0
+ {train2+start3-rampr3/2} 0 {train2+start3+rampr3/2} {vdd} {train2+start3+width3-rampf3/2} {vdd} {train2+start3+width3+rampf3/2} 0)
VP4 pn4_src 0 pwl(0 0 {train1+start4-rampr4/2} 0 {train1+start4+rampr4/2} {vdd} {train1+start4+width4-rampf4/2} {vdd} {train1+start4+width4+rampf4/2} 0
+ {train2+start4-rampr4/2} 0 {train2+start4+rampr4/2} {vdd} {train2+start4+width4-rampf4/2} {vdd} {train2+start4+width4+rampf4/2} 0)
VP5 pn5_src 0 pwl(0 0 {train1+start5-rampr5/2} 0 {train1+start5+rampr5/2} {vdd} {train1+start5+width5-rampf5/2} {vdd} {train1+start5+width5+rampf5/2} 0
+ {train2+start5-rampr5/2} 0 {train2+start5+rampr5/2} {vdd} {train2+start5+width5-rampf5/2} {vdd} {train2+start5+width5+rampf5/2} 0)
RP0 pn0_src pn0 50
RP1 pn1_src pn1 50
RP2 pn2_src pn2 50
RP3 pn3_src pn3 50
RP4 pn4_src pn4 50
RP5 pn5_src pn5 50

* ------------------------------------------------------------------------------
* Lobes, wired as in the core
* ------------------------------------------------------------------------------
* The dp drain of an even lobe sits on outn and that of an odd lobe on outp.
* Every drain reaches its output through its own 0 V sense source.
X0 pn0 dp dn vbias d0 e0 0 lobe_outer
X1 pn1 dp dn vbias d1 e1 0 lobe_inner
X2 pn2 dp dn vbias d2 e2 0 lobe_centre
X3 pn3 dp dn vbias d3 e3 0 lobe_centre
X4 pn4 dp dn vbias d4 e4 0 lobe_inner
X5 pn5 dp dn vbias d5 e5 0 lobe_outer
VD0 outn d0 0
VE0 outp e0 0
VD1 outp d1 0
VE1 outn e1 0
VD2 outn d2 0
VE2 outp e2 0
VD3 outp d3 0
VE3 outn e3 0
VD4 outn d4 0
VE4 outp e4 0
VD5 outp d5 0
VE5 outn e5 0

* The outputs are held, so the sense currents carry no charge of the output
* nodes. The model puts the output pole back from the output pole deck.
VOUTP outp 0 {vdd-vdrop}
VOUTN outn 0 {vdd-vdrop}

.save v(pn0) v(pn1) v(pn2) v(pn3) v(pn4) v(pn5)
+ i(vd0) i(vd1) i(vd2) i(vd3) i(vd4) i(vd5) i(ve0) i(ve1) i(ve2) i(ve3) i(ve4) i(ve5)

.control
set num_threads=1
* The model reads the lobe edges from this record by linear interpolation,
* so the ceiling is only 2 ps, which holds them within 0.5 ps of a 1 ps run.
tran 1p $&stop 0 2p
set wr_singlescale
set wr_vecnames
wrdata lobe_current.dat v(pn0) v(pn1) v(pn2) v(pn3) v(pn4) v(pn5)
+ i(vd0) i(vd1) i(vd2) i(vd3) i(vd4) i(vd5) i(ve0) i(ve1) i(ve2) i(ve3) i(ve4) i(ve5)
rusage time accept
.endc

.end
