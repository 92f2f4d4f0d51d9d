v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=test_en}
C {ipin.sym} -400 80 0 0 {name=p3 lab=fb}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vctrl}
C {opin.sym} -400 160 0 0 {name=p5 lab=y}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPF W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=fbb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {same input as a tap buffer, so e6 carries the load of every other edge} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNF W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=fb}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {same input as a tap buffer} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPS W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=selb}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=test_en}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {select inverter, static in each mode} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNS W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=test_en}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {select inverter} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNC W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=selb}
C {lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=vss}
T {clock pass gate} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=MPC W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 240 0 0 {name=l22 sig_type=std_logic lab=test_en}
C {lab_pin.sym} 420 210 0 1 {name=l23 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 240 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {clock pass gate} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=MNR W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 240 0 0 {name=l26 sig_type=std_logic lab=test_en}
C {lab_pin.sym} 820 270 0 1 {name=l27 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 820 240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {ring pass gate, same as clock side} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MPR W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 240 0 0 {name=l30 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1220 210 0 1 {name=l31 sig_type=std_logic lab=fbb}
C {lab_pin.sym} 1220 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {ring pass gate} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP1 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l33 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 480 0 0 {name=l34 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 450 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {as in the delay cell} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 480 0 0 {name=MN1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l37 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 480 0 0 {name=l38 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 510 0 1 {name=l39 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 480 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as in the delay cell} 460 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 480 0 0 {name=MS1 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l41 sig_type=std_logic lab=s1}
C {lab_pin.sym} 780 480 0 0 {name=l42 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 820 510 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 480 0 1 {name=l44 sig_type=std_logic lab=vss}
T {as in the delay cell} 860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MP2 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 510 0 1 {name=l45 sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 480 0 0 {name=l46 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 450 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 480 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {as in the delay cell} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=MN2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 720 0 0 {name=l50 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 750 0 1 {name=l51 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 720 0 1 {name=l52 sig_type=std_logic lab=vss}
T {as in the delay cell} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 720 0 0 {name=MS2 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l53 sig_type=std_logic lab=s2}
C {lab_pin.sym} 380 720 0 0 {name=l54 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 750 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 720 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as in the delay cell} 460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 720 0 0 {name=MPDm W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l57 sig_type=std_logic lab=dumm}
C {lab_pin.sym} 780 720 0 0 {name=l58 sig_type=std_logic lab=mid}
C {lab_pin.sym} 820 690 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 720 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {replica of a tap buffer input} 860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MNDm W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l61 sig_type=std_logic lab=dumm}
C {lab_pin.sym} 1180 720 0 0 {name=l62 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 750 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 720 0 1 {name=l64 sig_type=std_logic lab=vss}
T {replica of a tap buffer input} 1260 760 0 0 0.2 0.2 {}
C {capa.sym} 0 960 0 0 {name=Cwm value=3f m=1}
C {lab_pin.sym} 0 930 0 0 {name=l65 sig_type=std_logic lab=mid}
C {lab_pin.sym} 0 990 0 0 {name=l66 sig_type=std_logic lab=vss}
T {wire estimate} 60 1000 0 0 0.2 0.2 {}
C {capa.sym} 400 960 0 0 {name=Cwy value=3f m=1}
C {lab_pin.sym} 400 930 0 0 {name=l67 sig_type=std_logic lab=y}
C {lab_pin.sym} 400 990 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wire estimate} 460 1000 0 0 0.2 0.2 {}
T {Stage 0. The ring path adds an inverter and a pass gate, so mid carries one tap-input replica less than in the delay cell.} -400 -80 0 0 0.4 0.4 {}
