v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} -400 40 0 0 {name=p2 lab=y}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=y1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2 um, the same tap input that every edge carries} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=y1}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1 um, the same tap input that every edge carries} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP2 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=y1}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=y2}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {fanout 3} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2 W=3.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {0.6 of the PMOS, so rise and fall match at ss_cold} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MP3 W=18 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=y2}
C {lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=y3}
C {lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {fanout 3; also evens the idle leakage of the two clk phases at ff_hot} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MN3 W=10.8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l21 sig_type=std_logic lab=y3}
C {lab_pin.sym} 380 240 0 0 {name=l22 sig_type=std_logic lab=y2}
C {lab_pin.sym} 420 270 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 240 0 1 {name=l24 sig_type=std_logic lab=vss}
T {0.6 of the PMOS, so rise and fall match at ss_cold} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 240 0 0 {name=MP4 W=28 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=l26 sig_type=std_logic lab=y3}
C {lab_pin.sym} 820 270 0 1 {name=l27 sig_type=std_logic lab=y}
C {lab_pin.sym} 820 240 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {edges under 30 ps at ss_cold into one a and one b input} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=MN4 W=16.8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 240 0 0 {name=l30 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1220 270 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 240 0 1 {name=l32 sig_type=std_logic lab=vss}
T {0.6 of the PMOS: a larger share only slows the rise at ss_cold} 1260 280 0 0 0.2 0.2 {}
C {capa.sym} 0 480 0 0 {name=Cwy value=5f m=1}
C {lab_pin.sym} 0 450 0 0 {name=l33 sig_type=std_logic lab=y}
C {lab_pin.sym} 0 510 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire estimate to two combiners} 60 520 0 0 0.2 0.2 {}
T {Unstarved buffer from a line edge to its combiner taps.} -400 -80 0 0 0.4 0.4 {}
